v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=ck}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=ckb}
T {true phase: two inverters} 140 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=ck_early}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 140 0 0 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 110 0 1 {name=l6 sig_type=std_logic lab=ck_early}
C {devices/lab_pin.sym} 220 170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 280 0 0 {name=l9 sig_type=std_logic lab=ck_early}
C {devices/lab_pin.sym} 220 250 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 310 0 1 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 280 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 420 0 0 {name=l13 sig_type=std_logic lab=ck_early}
C {devices/lab_pin.sym} 220 390 0 1 {name=l14 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {complement phase: three inverters} 460 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 30 0 1 {name=l19 sig_type=std_logic lab=ckb_early}
C {devices/lab_pin.sym} 540 0 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 140 0 0 {name=M6 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 140 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 540 110 0 1 {name=l22 sig_type=std_logic lab=ckb_early}
C {devices/lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 280 0 0 {name=M7 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 280 0 0 {name=l25 sig_type=std_logic lab=ckb_early}
C {devices/lab_pin.sym} 540 250 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 310 0 1 {name=l27 sig_type=std_logic lab=ckb_mid}
C {devices/lab_pin.sym} 540 280 0 1 {name=l28 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 420 0 0 {name=M8 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l29 sig_type=std_logic lab=ckb_early}
C {devices/lab_pin.sym} 540 390 0 1 {name=l30 sig_type=std_logic lab=ckb_mid}
C {devices/lab_pin.sym} 540 450 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 420 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 560 0 0 {name=M9 L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 560 0 0 {name=l33 sig_type=std_logic lab=ckb_mid}
C {devices/lab_pin.sym} 540 530 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 590 0 1 {name=l35 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 540 560 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=M10 L=0.15 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 700 0 0 {name=l37 sig_type=std_logic lab=ckb_mid}
C {devices/lab_pin.sym} 540 670 0 1 {name=l38 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 540 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Each phase drives 19 latches and about 50 fF of clock spine. The inputs total 5 um of gate,} 140 760 0 0 0.2 0.2 {}
T {because the clk pin's own edge slows with its load; a pass gate in place of the first} 140 780 0 0 0.2 0.2 {}
T {complement stage had to drive a final stage from the pin. Widths set so that ck rises} 140 800 0 0 0.2 0.2 {}
T {and ckb falls within 10 ps of each other at ss, -20 C and 1.62 V.} 140 820 0 0 0.2 0.2 {}

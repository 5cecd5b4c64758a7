v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=clr}
T {input inverter on avdd} 140 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=clr_early}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {rst_n sits at most 0.36 V under avdd, below the PMOS threshold, so an avdd inverter
reads it. L=1 keeps the leakage there at nA. With dvdd down, rst_n is at 0 V and clears.} 260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 140 0 0 {name=l5 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 220 110 0 1 {name=l6 sig_type=std_logic lab=clr_early}
C {devices/lab_pin.sym} 220 170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 140 0 1 {name=l8 sig_type=std_logic lab=vss}
T {clear driver} 460 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=clr_early}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 140 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 140 0 0 {name=l13 sig_type=std_logic lab=clr_early}
C {devices/lab_pin.sym} 540 110 0 1 {name=l14 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 540 170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 280 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 280 0 0 {name=l17 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 540 250 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 310 0 1 {name=l19 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 540 280 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 420 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l21 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 540 390 0 1 {name=l22 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 540 450 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 420 0 1 {name=l24 sig_type=std_logic lab=vss}

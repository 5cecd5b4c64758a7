v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vl}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=ck}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=ckb}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=d}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=on}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=onb}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=clr}
T {master input} 140 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {gate input keeps d lightly loaded} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 140 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 220 110 0 1 {name=l6 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 220 170 0 1 {name=l7 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 220 140 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 280 0 0 {name=l9 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 250 0 1 {name=l10 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 220 310 0 1 {name=l11 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 220 280 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 420 0 0 {name=l13 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 390 0 1 {name=l14 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 220 450 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {master inverter and hold} 460 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l17 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 30 0 1 {name=l19 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 540 0 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 140 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 140 0 0 {name=l21 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 540 110 0 1 {name=l22 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 280 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 280 0 0 {name=l25 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 540 250 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 540 310 0 1 {name=l27 sig_type=std_logic lab=mh_p}
C {devices/lab_pin.sym} 540 280 0 1 {name=l28 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l29 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 390 0 1 {name=l30 sig_type=std_logic lab=mh_p}
C {devices/lab_pin.sym} 540 450 0 1 {name=l31 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 540 420 0 1 {name=l32 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 560 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 560 0 0 {name=l33 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 540 530 0 1 {name=l34 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 540 590 0 1 {name=l35 sig_type=std_logic lab=mh_n}
C {devices/lab_pin.sym} 540 560 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 700 0 0 {name=l37 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 540 670 0 1 {name=l38 sig_type=std_logic lab=mh_n}
C {devices/lab_pin.sym} 540 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {slave write} 780 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 0 {name=l41 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l42 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 860 30 0 1 {name=l43 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 860 0 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {Widths doubled with the drivers, whose gates load s and sb. At the old widths the
write stacks' mismatch set most of the skew between cells.} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 140 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 140 0 0 {name=l45 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 110 0 1 {name=l46 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 860 170 0 1 {name=l47 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 860 140 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 280 0 0 {name=l49 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 860 250 0 1 {name=l50 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 860 310 0 1 {name=l51 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 860 280 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l53 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 860 390 0 1 {name=l54 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 860 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 560 0 0 {name=M15 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 560 0 0 {name=l57 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 860 530 0 1 {name=l58 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 860 590 0 1 {name=l59 sig_type=std_logic lab=sb_p}
C {devices/lab_pin.sym} 860 560 0 1 {name=l60 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 700 0 0 {name=M16 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 700 0 0 {name=l61 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 670 0 1 {name=l62 sig_type=std_logic lab=sb_p}
C {devices/lab_pin.sym} 860 730 0 1 {name=l63 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 860 700 0 1 {name=l64 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 840 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 840 0 0 {name=l65 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 860 810 0 1 {name=l66 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 860 870 0 1 {name=l67 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 860 840 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 980 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 980 0 0 {name=l69 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 860 950 0 1 {name=l70 sig_type=std_logic lab=sb_n}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 980 0 1 {name=l72 sig_type=std_logic lab=vss}
T {slave keeper} 1100 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l73 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l74 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l75 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l76 sig_type=std_logic lab=avdd}
T {long L, weak keeper} 1220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 140 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 140 0 0 {name=l77 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l78 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 140 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 280 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l81 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l82 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1180 310 0 1 {name=l83 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1180 280 0 1 {name=l84 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 420 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l85 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1180 390 0 1 {name=l86 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 420 0 1 {name=l88 sig_type=std_logic lab=vss}
T {switch drivers} 1420 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 0 0 0 {name=M23 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l89 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l90 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l91 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l92 sig_type=std_logic lab=avdd}
T {W=0.84 for the 6 fF route beside the switch gate; L=0.25 sets the rise} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 140 0 0 {name=M24 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l93 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l94 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l95 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 1500 140 0 1 {name=l96 sig_type=std_logic lab=vss}
T {L=1 slows the fall so gates cross high; W=0.84 as the pull-up keeps the rise to fall ratio} 1540 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 280 0 0 {name=M25 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l97 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1500 250 0 1 {name=l98 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1500 310 0 1 {name=l99 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1500 280 0 1 {name=l100 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 420 0 0 {name=M26 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l101 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1500 390 0 1 {name=l102 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 1500 450 0 1 {name=l103 sig_type=std_logic lab=vl}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l104 sig_type=std_logic lab=vss}
T {clear} 1740 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l105 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l106 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l108 sig_type=std_logic lab=vss}
T {Pulls sb down against the weak keeper while the slave is closed. Minimum width,
because it loads sb.} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l109 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l110 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l112 sig_type=std_logic lab=vss}
T {Clears the master as well, so that the slave shows code 0 when it opens after rst_n
rises with the clock stopped. While the master holds, the clear wins through its own
feedback. While it is open to a 1, mb only falls to 0.1 to 0.5 V, which is harmless because
the slave is closed then. Loads mb alone, so it costs setup time only.} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l114 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l116 sig_type=std_logic lab=vss}
T {dummy of M27 on s, held off, so that s and sb carry the same load} 1860 410 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input leg, 97 units of W 0.5 L 2 (103 nA each): 10 uA} 20 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M1 L=2 W=48.5 nf=1 mult=1
ad=14.065 as=14.065 pd=97.58 ps=97.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l3 lab=pin}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l4 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M2 L=0.5 W=48.5 nf=1 mult=1
ad=14.065 as=14.065 pd=97.58 ps=97.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l5 lab=pin}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l6 lab=vcp}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l7 lab=iin}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l8 lab=avdd}
T {gate-line buffer: the PMOS Vsg (1.2 V at ss_cold)} 20 -100 0 0 0.2 0.2 {}
T {would leave no room for the follower, so the diode is closed through it} 20 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M3 L=0.5 W=10 nf=1 mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l9 lab=avdd}
C {devices/lab_pin.sym} 80 0 0 1 {name=l10 lab=iin}
C {devices/lab_pin.sym} 120 30 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 120 0 0 0 {name=l12 lab=vss}
T {0.3 of the gate line: about 0.25 V across every source device} 20 80 0 0 0.2 0.2 {}
T {50 kOhm: 14 uA in the buffer keeps the gate-line pole near 25 MHz} 20 100 0 0 0.2 0.2 {}
T {5 pF at iin makes the diode loop's input pole dominant (70 deg); it rang at 16 MHz without} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=10 W=20 nf=1 mult=3
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 380 100 0 1 {name=l91 lab=iin}
C {devices/lab_pin.sym} 420 130 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 150 0 0 {name=R1 L=16.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 120 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 100 180 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} 80 150 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 250 0 0 {name=R2 L=38.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 220 0 0 {name=l16 lab=vcp}
C {devices/lab_pin.sym} 100 280 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 80 250 0 1 {name=l18 lab=vss}
T {fixed leg, 62 units: trim ratio 0.8 at code 0} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M4 L=2 W=31 nf=1 mult=1
ad=8.99 as=8.99 pd=62.58 ps=62.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l20 lab=a}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l21 lab=pf}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l22 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.5 W=31 nf=1 mult=1
ad=8.99 as=8.99 pd=62.58 ps=62.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l23 lab=pf}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l24 lab=vcp}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l25 lab=iout}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l26 lab=avdd}
T {binary legs 1, 2, 4, 8, 16 units, switched in the drain: 1/77.5 of nominal a step} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M10 L=2 W=0.5 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l27 lab=avdd}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l28 lab=a}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l29 lab=p0}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l30 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M20 L=0.5 W=0.5 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l31 lab=p0}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l32 lab=vcp}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l33 lab=q0}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l34 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l35 lab=q0}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l36 lab=trim0}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l37 lab=iout}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M11 L=2 W=1.0 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l39 lab=avdd}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l40 lab=a}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l41 lab=p1}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l42 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M21 L=0.5 W=1.0 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l43 lab=p1}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l44 lab=vcp}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l45 lab=q1}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l46 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l47 lab=q1}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l48 lab=trim1}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l49 lab=iout}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M12 L=2 W=2.0 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l51 lab=avdd}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l52 lab=a}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l53 lab=p2}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l54 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M22 L=0.5 W=2.0 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l55 lab=p2}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l56 lab=vcp}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l57 lab=q2}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l58 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l59 lab=q2}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l60 lab=trim2}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l61 lab=iout}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M13 L=2 W=4.0 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l63 lab=avdd}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l64 lab=a}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l65 lab=p3}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l66 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M23 L=0.5 W=4.0 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l67 lab=p3}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l68 lab=vcp}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l69 lab=q3}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l70 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l71 lab=q3}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l72 lab=trim3}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l73 lab=iout}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M14 L=2 W=8.0 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l75 lab=avdd}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l76 lab=a}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l77 lab=p4}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l78 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M24 L=0.5 W=8.0 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l79 lab=p4}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l80 lab=vcp}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l81 lab=q4}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l82 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l83 lab=q4}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l84 lab=trim4}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l85 lab=iout}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l86 lab=vss}
T {switch gate at avdd against a drain near VBN: 0.9 V of drive at ss_cold} 800 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=iin}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=trim4}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -200 -90 0 0 {name=p8 lab=trim0}
C {devices/opin.sym} -200 -60 0 0 {name=p9 lab=iout}

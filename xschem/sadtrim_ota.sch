v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
T {avdd} -380 -210 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
T {vss} -380 -170 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=inp}
T {inp} -380 -130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=inn}
T {inn} -380 -90 0 0 0.2 0.2 {}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=out}
T {out} -380 -50 0 0 0.2 0.2 {}
T {bias diode} -60 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -50 {lab=avdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=avdd}
N 20 30 20 50 {lab=vbp}
C {devices/lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=vbp}
N -20 0 -40 0 {lab=vbp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
N 20 0 40 0 {lab=avdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {unit 1 uA} 45 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 -30 220 -50 {lab=avdd}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l5 sig_type=std_logic lab=avdd}
N 220 30 220 50 {lab=vbp}
C {devices/lab_pin.sym} 220 50 0 1 {name=l6 sig_type=std_logic lab=vbp}
N 180 0 160 0 {lab=vbp}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=vbp}
N 220 0 240 0 {lab=avdd}
C {devices/lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MB3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -30 420 -50 {lab=avdd}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l9 sig_type=std_logic lab=avdd}
N 420 30 420 50 {lab=vbp}
C {devices/lab_pin.sym} 420 50 0 1 {name=l10 sig_type=std_logic lab=vbp}
N 380 0 360 0 {lab=vbp}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=vbp}
N 420 0 440 0 {lab=avdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MB4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -30 620 -50 {lab=avdd}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l13 sig_type=std_logic lab=avdd}
N 620 30 620 50 {lab=vbp}
C {devices/lab_pin.sym} 620 50 0 1 {name=l14 sig_type=std_logic lab=vbp}
N 580 0 560 0 {lab=vbp}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 sig_type=std_logic lab=vbp}
N 620 0 640 0 {lab=avdd}
C {devices/lab_pin.sym} 640 0 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {bias resistor} -60 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 180 0 0 {name=RB1 L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
N 0 150 0 130 {lab=vbp}
C {devices/lab_pin.sym} 0 130 0 1 {name=l17 sig_type=std_logic lab=vbp}
N 0 210 0 230 {lab=rb1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l18 sig_type=std_logic lab=rb1}
N -20 180 -40 180 {lab=vss}
C {devices/lab_pin.sym} -40 180 0 0 {name=l19 sig_type=std_logic lab=vss}
T {6 x 46 kOhm, 4 uA at tt} 45 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 180 0 0 {name=RB2 L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
N 200 150 200 130 {lab=rb1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l20 sig_type=std_logic lab=rb1}
N 200 210 200 230 {lab=rb2}
C {devices/lab_pin.sym} 200 230 0 1 {name=l21 sig_type=std_logic lab=rb2}
N 180 180 160 180 {lab=vss}
C {devices/lab_pin.sym} 160 180 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 180 0 0 {name=RB3 L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
N 400 150 400 130 {lab=rb2}
C {devices/lab_pin.sym} 400 130 0 1 {name=l23 sig_type=std_logic lab=rb2}
N 400 210 400 230 {lab=rb3}
C {devices/lab_pin.sym} 400 230 0 1 {name=l24 sig_type=std_logic lab=rb3}
N 380 180 360 180 {lab=vss}
C {devices/lab_pin.sym} 360 180 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 180 0 0 {name=RB4 L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
N 600 150 600 130 {lab=rb3}
C {devices/lab_pin.sym} 600 130 0 1 {name=l26 sig_type=std_logic lab=rb3}
N 600 210 600 230 {lab=rb4}
C {devices/lab_pin.sym} 600 230 0 1 {name=l27 sig_type=std_logic lab=rb4}
N 580 180 560 180 {lab=vss}
C {devices/lab_pin.sym} 560 180 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 180 0 0 {name=RB5 L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
N 800 150 800 130 {lab=rb4}
C {devices/lab_pin.sym} 800 130 0 1 {name=l29 sig_type=std_logic lab=rb4}
N 800 210 800 230 {lab=rb5}
C {devices/lab_pin.sym} 800 230 0 1 {name=l30 sig_type=std_logic lab=rb5}
N 780 180 760 180 {lab=vss}
C {devices/lab_pin.sym} 760 180 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 180 0 0 {name=RB6 L=200 model=res_high_po_1p41 spiceprefix=X mult=1}
N 1000 150 1000 130 {lab=rb5}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l32 sig_type=std_logic lab=rb5}
N 1000 210 1000 230 {lab=vss}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l33 sig_type=std_logic lab=vss}
N 980 180 960 180 {lab=vss}
C {devices/lab_pin.sym} 960 180 0 0 {name=l34 sig_type=std_logic lab=vss}
T {tail} -60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 360 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 330 20 310 {lab=avdd}
C {devices/lab_pin.sym} 20 310 0 1 {name=l35 sig_type=std_logic lab=avdd}
N 20 390 20 410 {lab=tail}
C {devices/lab_pin.sym} 20 410 0 1 {name=l36 sig_type=std_logic lab=tail}
N -20 360 -40 360 {lab=vbp}
C {devices/lab_pin.sym} -40 360 0 0 {name=l37 sig_type=std_logic lab=vbp}
N 20 360 40 360 {lab=avdd}
C {devices/lab_pin.sym} 40 360 0 1 {name=l38 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 360 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 330 220 310 {lab=avdd}
C {devices/lab_pin.sym} 220 310 0 1 {name=l39 sig_type=std_logic lab=avdd}
N 220 390 220 410 {lab=tail}
C {devices/lab_pin.sym} 220 410 0 1 {name=l40 sig_type=std_logic lab=tail}
N 180 360 160 360 {lab=vbp}
C {devices/lab_pin.sym} 160 360 0 0 {name=l41 sig_type=std_logic lab=vbp}
N 220 360 240 360 {lab=avdd}
C {devices/lab_pin.sym} 240 360 0 1 {name=l42 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 360 0 0 {name=MT3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 330 420 310 {lab=avdd}
C {devices/lab_pin.sym} 420 310 0 1 {name=l43 sig_type=std_logic lab=avdd}
N 420 390 420 410 {lab=tail}
C {devices/lab_pin.sym} 420 410 0 1 {name=l44 sig_type=std_logic lab=tail}
N 380 360 360 360 {lab=vbp}
C {devices/lab_pin.sym} 360 360 0 0 {name=l45 sig_type=std_logic lab=vbp}
N 420 360 440 360 {lab=avdd}
C {devices/lab_pin.sym} 440 360 0 1 {name=l46 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 360 0 0 {name=MT4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 330 620 310 {lab=avdd}
C {devices/lab_pin.sym} 620 310 0 1 {name=l47 sig_type=std_logic lab=avdd}
N 620 390 620 410 {lab=tail}
C {devices/lab_pin.sym} 620 410 0 1 {name=l48 sig_type=std_logic lab=tail}
N 580 360 560 360 {lab=vbp}
C {devices/lab_pin.sym} 560 360 0 0 {name=l49 sig_type=std_logic lab=vbp}
N 620 360 640 360 {lab=avdd}
C {devices/lab_pin.sym} 640 360 0 1 {name=l50 sig_type=std_logic lab=avdd}
T {input pair, body tied to tail} -60 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 540 0 0 {name=M1 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 510 20 490 {lab=tail}
C {devices/lab_pin.sym} 20 490 0 1 {name=l51 sig_type=std_logic lab=tail}
N 20 570 20 590 {lab=folda}
C {devices/lab_pin.sym} 20 590 0 1 {name=l52 sig_type=std_logic lab=folda}
N -20 540 -40 540 {lab=inp}
C {devices/lab_pin.sym} -40 540 0 0 {name=l53 sig_type=std_logic lab=inp}
N 20 540 40 540 {lab=tail}
C {devices/lab_pin.sym} 40 540 0 1 {name=l54 sig_type=std_logic lab=tail}
T {lvt, 0.5 V input at ss cold} 45 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 540 0 0 {name=M2 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 220 510 220 490 {lab=tail}
C {devices/lab_pin.sym} 220 490 0 1 {name=l55 sig_type=std_logic lab=tail}
N 220 570 220 590 {lab=foldb}
C {devices/lab_pin.sym} 220 590 0 1 {name=l56 sig_type=std_logic lab=foldb}
N 180 540 160 540 {lab=inn}
C {devices/lab_pin.sym} 160 540 0 0 {name=l57 sig_type=std_logic lab=inn}
N 220 540 240 540 {lab=tail}
C {devices/lab_pin.sym} 240 540 0 1 {name=l58 sig_type=std_logic lab=tail}
T {vbn, vcn and vcp bias} -60 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MB10 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 690 20 670 {lab=avdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l59 sig_type=std_logic lab=avdd}
N 20 750 20 770 {lab=vbn}
C {devices/lab_pin.sym} 20 770 0 1 {name=l60 sig_type=std_logic lab=vbn}
N -20 720 -40 720 {lab=vbp}
C {devices/lab_pin.sym} -40 720 0 0 {name=l61 sig_type=std_logic lab=vbp}
N 20 720 40 720 {lab=avdd}
C {devices/lab_pin.sym} 40 720 0 1 {name=l62 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MB11 L=6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 690 220 670 {lab=vbn}
C {devices/lab_pin.sym} 220 670 0 1 {name=l63 sig_type=std_logic lab=vbn}
N 220 750 220 770 {lab=vss}
C {devices/lab_pin.sym} 220 770 0 1 {name=l64 sig_type=std_logic lab=vss}
N 180 720 160 720 {lab=vbn}
C {devices/lab_pin.sym} 160 720 0 0 {name=l65 sig_type=std_logic lab=vbn}
N 220 720 240 720 {lab=vss}
C {devices/lab_pin.sym} 240 720 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 720 0 0 {name=MB12 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 690 420 670 {lab=avdd}
C {devices/lab_pin.sym} 420 670 0 1 {name=l67 sig_type=std_logic lab=avdd}
N 420 750 420 770 {lab=vcn}
C {devices/lab_pin.sym} 420 770 0 1 {name=l68 sig_type=std_logic lab=vcn}
N 380 720 360 720 {lab=vbp}
C {devices/lab_pin.sym} 360 720 0 0 {name=l69 sig_type=std_logic lab=vbp}
N 420 720 440 720 {lab=avdd}
C {devices/lab_pin.sym} 440 720 0 1 {name=l70 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=MB13 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 690 620 670 {lab=vcn}
C {devices/lab_pin.sym} 620 670 0 1 {name=l71 sig_type=std_logic lab=vcn}
N 620 750 620 770 {lab=vss}
C {devices/lab_pin.sym} 620 770 0 1 {name=l72 sig_type=std_logic lab=vss}
N 580 720 560 720 {lab=vcn}
C {devices/lab_pin.sym} 560 720 0 0 {name=l73 sig_type=std_logic lab=vcn}
N 620 720 640 720 {lab=vss}
C {devices/lab_pin.sym} 640 720 0 1 {name=l74 sig_type=std_logic lab=vss}
T {long, fold node near 0.35 V} 645 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MB14 L=6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 690 820 670 {lab=vcp}
C {devices/lab_pin.sym} 820 670 0 1 {name=l75 sig_type=std_logic lab=vcp}
N 820 750 820 770 {lab=vss}
C {devices/lab_pin.sym} 820 770 0 1 {name=l76 sig_type=std_logic lab=vss}
N 780 720 760 720 {lab=vbn}
C {devices/lab_pin.sym} 760 720 0 0 {name=l77 sig_type=std_logic lab=vbn}
N 820 720 840 720 {lab=vss}
C {devices/lab_pin.sym} 840 720 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 720 0 0 {name=MB15 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 690 1020 670 {lab=avdd}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l79 sig_type=std_logic lab=avdd}
N 1020 750 1020 770 {lab=vcp}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l80 sig_type=std_logic lab=vcp}
N 980 720 960 720 {lab=vcp}
C {devices/lab_pin.sym} 960 720 0 0 {name=l81 sig_type=std_logic lab=vcp}
N 1020 720 1040 720 {lab=avdd}
C {devices/lab_pin.sym} 1040 720 0 1 {name=l82 sig_type=std_logic lab=avdd}
T {leaves 0.28 V on loads} 1045 730 0 0 0.2 0.2 {}
T {fold sinks} -60 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M3A1 L=6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 870 20 850 {lab=folda}
C {devices/lab_pin.sym} 20 850 0 1 {name=l83 sig_type=std_logic lab=folda}
N 20 930 20 950 {lab=vss}
C {devices/lab_pin.sym} 20 950 0 1 {name=l84 sig_type=std_logic lab=vss}
N -20 900 -40 900 {lab=vbn}
C {devices/lab_pin.sym} -40 900 0 0 {name=l85 sig_type=std_logic lab=vbn}
N 20 900 40 900 {lab=vss}
C {devices/lab_pin.sym} 40 900 0 1 {name=l86 sig_type=std_logic lab=vss}
T {unit 1 uA, long for matching} 45 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M3A2 L=6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 870 220 850 {lab=folda}
C {devices/lab_pin.sym} 220 850 0 1 {name=l87 sig_type=std_logic lab=folda}
N 220 930 220 950 {lab=vss}
C {devices/lab_pin.sym} 220 950 0 1 {name=l88 sig_type=std_logic lab=vss}
N 180 900 160 900 {lab=vbn}
C {devices/lab_pin.sym} 160 900 0 0 {name=l89 sig_type=std_logic lab=vbn}
N 220 900 240 900 {lab=vss}
C {devices/lab_pin.sym} 240 900 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M3A3 L=6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 870 420 850 {lab=folda}
C {devices/lab_pin.sym} 420 850 0 1 {name=l91 sig_type=std_logic lab=folda}
N 420 930 420 950 {lab=vss}
C {devices/lab_pin.sym} 420 950 0 1 {name=l92 sig_type=std_logic lab=vss}
N 380 900 360 900 {lab=vbn}
C {devices/lab_pin.sym} 360 900 0 0 {name=l93 sig_type=std_logic lab=vbn}
N 420 900 440 900 {lab=vss}
C {devices/lab_pin.sym} 440 900 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M3B1 L=6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 870 620 850 {lab=foldb}
C {devices/lab_pin.sym} 620 850 0 1 {name=l95 sig_type=std_logic lab=foldb}
N 620 930 620 950 {lab=vss}
C {devices/lab_pin.sym} 620 950 0 1 {name=l96 sig_type=std_logic lab=vss}
N 580 900 560 900 {lab=vbn}
C {devices/lab_pin.sym} 560 900 0 0 {name=l97 sig_type=std_logic lab=vbn}
N 620 900 640 900 {lab=vss}
C {devices/lab_pin.sym} 640 900 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M3B2 L=6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 870 820 850 {lab=foldb}
C {devices/lab_pin.sym} 820 850 0 1 {name=l99 sig_type=std_logic lab=foldb}
N 820 930 820 950 {lab=vss}
C {devices/lab_pin.sym} 820 950 0 1 {name=l100 sig_type=std_logic lab=vss}
N 780 900 760 900 {lab=vbn}
C {devices/lab_pin.sym} 760 900 0 0 {name=l101 sig_type=std_logic lab=vbn}
N 820 900 840 900 {lab=vss}
C {devices/lab_pin.sym} 840 900 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M3B3 L=6 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 870 1020 850 {lab=foldb}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l103 sig_type=std_logic lab=foldb}
N 1020 930 1020 950 {lab=vss}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l104 sig_type=std_logic lab=vss}
N 980 900 960 900 {lab=vbn}
C {devices/lab_pin.sym} 960 900 0 0 {name=l105 sig_type=std_logic lab=vbn}
N 1020 900 1040 900 {lab=vss}
C {devices/lab_pin.sym} 1040 900 0 1 {name=l106 sig_type=std_logic lab=vss}
T {cascodes and load mirror} -60 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1050 20 1030 {lab=mirror}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l107 sig_type=std_logic lab=mirror}
N 20 1110 20 1130 {lab=folda}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l108 sig_type=std_logic lab=folda}
N -20 1080 -40 1080 {lab=vcn}
C {devices/lab_pin.sym} -40 1080 0 0 {name=l109 sig_type=std_logic lab=vcn}
N 20 1080 40 1080 {lab=vss}
C {devices/lab_pin.sym} 40 1080 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 1050 220 1030 {lab=out}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l111 sig_type=std_logic lab=out}
N 220 1110 220 1130 {lab=foldb}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l112 sig_type=std_logic lab=foldb}
N 180 1080 160 1080 {lab=vcn}
C {devices/lab_pin.sym} 160 1080 0 0 {name=l113 sig_type=std_logic lab=vcn}
N 220 1080 240 1080 {lab=vss}
C {devices/lab_pin.sym} 240 1080 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1080 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 1050 420 1030 {lab=avdd}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l115 sig_type=std_logic lab=avdd}
N 420 1110 420 1130 {lab=loada}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l116 sig_type=std_logic lab=loada}
N 380 1080 360 1080 {lab=mirror}
C {devices/lab_pin.sym} 360 1080 0 0 {name=l117 sig_type=std_logic lab=mirror}
N 420 1080 440 1080 {lab=avdd}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l118 sig_type=std_logic lab=avdd}
T {lvt, diode side 1.2 V} 445 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1080 0 0 {name=M8 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 1050 620 1030 {lab=avdd}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l119 sig_type=std_logic lab=avdd}
N 620 1110 620 1130 {lab=loadb}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l120 sig_type=std_logic lab=loadb}
N 580 1080 560 1080 {lab=mirror}
C {devices/lab_pin.sym} 560 1080 0 0 {name=l121 sig_type=std_logic lab=mirror}
N 620 1080 640 1080 {lab=avdd}
C {devices/lab_pin.sym} 640 1080 0 1 {name=l122 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1080 0 0 {name=M9 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 1050 820 1030 {lab=loada}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l123 sig_type=std_logic lab=loada}
N 820 1110 820 1130 {lab=mirror}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l124 sig_type=std_logic lab=mirror}
N 780 1080 760 1080 {lab=vcp}
C {devices/lab_pin.sym} 760 1080 0 0 {name=l125 sig_type=std_logic lab=vcp}
N 820 1080 840 1080 {lab=avdd}
C {devices/lab_pin.sym} 840 1080 0 1 {name=l126 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1080 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1020 1050 1020 1030 {lab=loadb}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l127 sig_type=std_logic lab=loadb}
N 1020 1110 1020 1130 {lab=out}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l128 sig_type=std_logic lab=out}
N 980 1080 960 1080 {lab=vcp}
C {devices/lab_pin.sym} 960 1080 0 0 {name=l129 sig_type=std_logic lab=vcp}
N 1020 1080 1040 1080 {lab=avdd}
C {devices/lab_pin.sym} 1040 1080 0 1 {name=l130 sig_type=std_logic lab=avdd}
T {compensation} -60 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MC1 L=8 W=10 nf=1 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1230 20 1210 {lab=vss}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l131 sig_type=std_logic lab=vss}
N 20 1290 20 1310 {lab=vss}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l132 sig_type=std_logic lab=vss}
N -20 1260 -40 1260 {lab=out}
C {devices/lab_pin.sym} -40 1260 0 0 {name=l133 sig_type=std_logic lab=out}
N 20 1260 40 1260 {lab=vss}
C {devices/lab_pin.sym} 40 1260 0 1 {name=l134 sig_type=std_logic lab=vss}
T {about 2 pF, PM 84 deg at ff 85 C} 45 1270 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VBN diode: one unary cell (16 series-pair units) and its cascode, fed the trimmed 8 uA at vbn} 20 -420 0 0 0.2 0.2 {}
T {repeated unit devices, not fingers: the kit bins by total width, and nf=16 ran 15% off the unit} 20 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l2 lab=vbc}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l3 lab=rs}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M2_0 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 0 {name=l100 lab=rs}
C {devices/lab_pin.sym} 80 600 0 1 {name=l101 lab=vbn}
C {devices/lab_pin.sym} 120 630 0 0 {name=l102 lab=m2_0}
C {devices/lab_pin.sym} 120 600 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M2_0b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l900 lab=m2_0}
C {devices/lab_pin.sym} 80 700 0 1 {name=l901 lab=vbn}
C {devices/lab_pin.sym} 120 730 0 0 {name=l902 lab=vss}
C {devices/lab_pin.sym} 120 700 0 0 {name=l903 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=M2_1 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 570 0 0 {name=l104 lab=rs}
C {devices/lab_pin.sym} 140 600 0 1 {name=l105 lab=vbn}
C {devices/lab_pin.sym} 180 630 0 0 {name=l106 lab=m2_1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 700 0 0 {name=M2_1b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 670 0 0 {name=l904 lab=m2_1}
C {devices/lab_pin.sym} 140 700 0 1 {name=l905 lab=vbn}
C {devices/lab_pin.sym} 180 730 0 0 {name=l906 lab=vss}
C {devices/lab_pin.sym} 180 700 0 0 {name=l907 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 600 0 0 {name=M2_2 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 0 {name=l108 lab=rs}
C {devices/lab_pin.sym} 200 600 0 1 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 240 630 0 0 {name=l110 lab=m2_2}
C {devices/lab_pin.sym} 240 600 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 700 0 0 {name=M2_2b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 670 0 0 {name=l908 lab=m2_2}
C {devices/lab_pin.sym} 200 700 0 1 {name=l909 lab=vbn}
C {devices/lab_pin.sym} 240 730 0 0 {name=l910 lab=vss}
C {devices/lab_pin.sym} 240 700 0 0 {name=l911 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 600 0 0 {name=M2_3 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l112 lab=rs}
C {devices/lab_pin.sym} 260 600 0 1 {name=l113 lab=vbn}
C {devices/lab_pin.sym} 300 630 0 0 {name=l114 lab=m2_3}
C {devices/lab_pin.sym} 300 600 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 700 0 0 {name=M2_3b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 0 {name=l912 lab=m2_3}
C {devices/lab_pin.sym} 260 700 0 1 {name=l913 lab=vbn}
C {devices/lab_pin.sym} 300 730 0 0 {name=l914 lab=vss}
C {devices/lab_pin.sym} 300 700 0 0 {name=l915 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 600 0 0 {name=M2_4 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 570 0 0 {name=l116 lab=rs}
C {devices/lab_pin.sym} 320 600 0 1 {name=l117 lab=vbn}
C {devices/lab_pin.sym} 360 630 0 0 {name=l118 lab=m2_4}
C {devices/lab_pin.sym} 360 600 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 700 0 0 {name=M2_4b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 670 0 0 {name=l916 lab=m2_4}
C {devices/lab_pin.sym} 320 700 0 1 {name=l917 lab=vbn}
C {devices/lab_pin.sym} 360 730 0 0 {name=l918 lab=vss}
C {devices/lab_pin.sym} 360 700 0 0 {name=l919 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M2_5 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l120 lab=rs}
C {devices/lab_pin.sym} 380 600 0 1 {name=l121 lab=vbn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l122 lab=m2_5}
C {devices/lab_pin.sym} 420 600 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M2_5b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l920 lab=m2_5}
C {devices/lab_pin.sym} 380 700 0 1 {name=l921 lab=vbn}
C {devices/lab_pin.sym} 420 730 0 0 {name=l922 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l923 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M2_6 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l124 lab=rs}
C {devices/lab_pin.sym} 440 600 0 1 {name=l125 lab=vbn}
C {devices/lab_pin.sym} 480 630 0 0 {name=l126 lab=m2_6}
C {devices/lab_pin.sym} 480 600 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=M2_6b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l924 lab=m2_6}
C {devices/lab_pin.sym} 440 700 0 1 {name=l925 lab=vbn}
C {devices/lab_pin.sym} 480 730 0 0 {name=l926 lab=vss}
C {devices/lab_pin.sym} 480 700 0 0 {name=l927 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M2_7 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l128 lab=rs}
C {devices/lab_pin.sym} 500 600 0 1 {name=l129 lab=vbn}
C {devices/lab_pin.sym} 540 630 0 0 {name=l130 lab=m2_7}
C {devices/lab_pin.sym} 540 600 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=M2_7b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 0 {name=l928 lab=m2_7}
C {devices/lab_pin.sym} 500 700 0 1 {name=l929 lab=vbn}
C {devices/lab_pin.sym} 540 730 0 0 {name=l930 lab=vss}
C {devices/lab_pin.sym} 540 700 0 0 {name=l931 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 600 0 0 {name=M2_8 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l132 lab=rs}
C {devices/lab_pin.sym} 560 600 0 1 {name=l133 lab=vbn}
C {devices/lab_pin.sym} 600 630 0 0 {name=l134 lab=m2_8}
C {devices/lab_pin.sym} 600 600 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 700 0 0 {name=M2_8b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 0 {name=l932 lab=m2_8}
C {devices/lab_pin.sym} 560 700 0 1 {name=l933 lab=vbn}
C {devices/lab_pin.sym} 600 730 0 0 {name=l934 lab=vss}
C {devices/lab_pin.sym} 600 700 0 0 {name=l935 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M2_9 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 0 {name=l136 lab=rs}
C {devices/lab_pin.sym} 620 600 0 1 {name=l137 lab=vbn}
C {devices/lab_pin.sym} 660 630 0 0 {name=l138 lab=m2_9}
C {devices/lab_pin.sym} 660 600 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 700 0 0 {name=M2_9b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 670 0 0 {name=l936 lab=m2_9}
C {devices/lab_pin.sym} 620 700 0 1 {name=l937 lab=vbn}
C {devices/lab_pin.sym} 660 730 0 0 {name=l938 lab=vss}
C {devices/lab_pin.sym} 660 700 0 0 {name=l939 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M2_10 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l140 lab=rs}
C {devices/lab_pin.sym} 680 600 0 1 {name=l141 lab=vbn}
C {devices/lab_pin.sym} 720 630 0 0 {name=l142 lab=m2_10}
C {devices/lab_pin.sym} 720 600 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=M2_10b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l940 lab=m2_10}
C {devices/lab_pin.sym} 680 700 0 1 {name=l941 lab=vbn}
C {devices/lab_pin.sym} 720 730 0 0 {name=l942 lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l943 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=M2_11 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 0 {name=l144 lab=rs}
C {devices/lab_pin.sym} 740 600 0 1 {name=l145 lab=vbn}
C {devices/lab_pin.sym} 780 630 0 0 {name=l146 lab=m2_11}
C {devices/lab_pin.sym} 780 600 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 700 0 0 {name=M2_11b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 670 0 0 {name=l944 lab=m2_11}
C {devices/lab_pin.sym} 740 700 0 1 {name=l945 lab=vbn}
C {devices/lab_pin.sym} 780 730 0 0 {name=l946 lab=vss}
C {devices/lab_pin.sym} 780 700 0 0 {name=l947 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 600 0 0 {name=M2_12 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l148 lab=rs}
C {devices/lab_pin.sym} 800 600 0 1 {name=l149 lab=vbn}
C {devices/lab_pin.sym} 840 630 0 0 {name=l150 lab=m2_12}
C {devices/lab_pin.sym} 840 600 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 700 0 0 {name=M2_12b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 670 0 0 {name=l948 lab=m2_12}
C {devices/lab_pin.sym} 800 700 0 1 {name=l949 lab=vbn}
C {devices/lab_pin.sym} 840 730 0 0 {name=l950 lab=vss}
C {devices/lab_pin.sym} 840 700 0 0 {name=l951 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 600 0 0 {name=M2_13 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l152 lab=rs}
C {devices/lab_pin.sym} 860 600 0 1 {name=l153 lab=vbn}
C {devices/lab_pin.sym} 900 630 0 0 {name=l154 lab=m2_13}
C {devices/lab_pin.sym} 900 600 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 700 0 0 {name=M2_13b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 0 {name=l952 lab=m2_13}
C {devices/lab_pin.sym} 860 700 0 1 {name=l953 lab=vbn}
C {devices/lab_pin.sym} 900 730 0 0 {name=l954 lab=vss}
C {devices/lab_pin.sym} 900 700 0 0 {name=l955 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 600 0 0 {name=M2_14 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l156 lab=rs}
C {devices/lab_pin.sym} 920 600 0 1 {name=l157 lab=vbn}
C {devices/lab_pin.sym} 960 630 0 0 {name=l158 lab=m2_14}
C {devices/lab_pin.sym} 960 600 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=M2_14b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 670 0 0 {name=l956 lab=m2_14}
C {devices/lab_pin.sym} 920 700 0 1 {name=l957 lab=vbn}
C {devices/lab_pin.sym} 960 730 0 0 {name=l958 lab=vss}
C {devices/lab_pin.sym} 960 700 0 0 {name=l959 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M2_15 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l160 lab=rs}
C {devices/lab_pin.sym} 980 600 0 1 {name=l161 lab=vbn}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l162 lab=m2_15}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M2_15b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l960 lab=m2_15}
C {devices/lab_pin.sym} 980 700 0 1 {name=l961 lab=vbn}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l962 lab=vss}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l963 lab=vss}
T {VBC: a 4-unit copy of the trimmed current, so the margin follows the trim code} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M3_0 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 0 {name=l200 lab=pc}
C {devices/lab_pin.sym} 80 800 0 1 {name=l201 lab=vbn}
C {devices/lab_pin.sym} 120 830 0 0 {name=l202 lab=m3_0}
C {devices/lab_pin.sym} 120 800 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M3_0b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 870 0 0 {name=l964 lab=m3_0}
C {devices/lab_pin.sym} 80 900 0 1 {name=l965 lab=vbn}
C {devices/lab_pin.sym} 120 930 0 0 {name=l966 lab=vss}
C {devices/lab_pin.sym} 120 900 0 0 {name=l967 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 800 0 0 {name=M3_1 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 770 0 0 {name=l204 lab=pc}
C {devices/lab_pin.sym} 140 800 0 1 {name=l205 lab=vbn}
C {devices/lab_pin.sym} 180 830 0 0 {name=l206 lab=m3_1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 900 0 0 {name=M3_1b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 870 0 0 {name=l968 lab=m3_1}
C {devices/lab_pin.sym} 140 900 0 1 {name=l969 lab=vbn}
C {devices/lab_pin.sym} 180 930 0 0 {name=l970 lab=vss}
C {devices/lab_pin.sym} 180 900 0 0 {name=l971 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=M3_2 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l208 lab=pc}
C {devices/lab_pin.sym} 200 800 0 1 {name=l209 lab=vbn}
C {devices/lab_pin.sym} 240 830 0 0 {name=l210 lab=m3_2}
C {devices/lab_pin.sym} 240 800 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 900 0 0 {name=M3_2b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 870 0 0 {name=l972 lab=m3_2}
C {devices/lab_pin.sym} 200 900 0 1 {name=l973 lab=vbn}
C {devices/lab_pin.sym} 240 930 0 0 {name=l974 lab=vss}
C {devices/lab_pin.sym} 240 900 0 0 {name=l975 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 800 0 0 {name=M3_3 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l212 lab=pc}
C {devices/lab_pin.sym} 260 800 0 1 {name=l213 lab=vbn}
C {devices/lab_pin.sym} 300 830 0 0 {name=l214 lab=m3_3}
C {devices/lab_pin.sym} 300 800 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 900 0 0 {name=M3_3b L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l976 lab=m3_3}
C {devices/lab_pin.sym} 260 900 0 1 {name=l977 lab=vbn}
C {devices/lab_pin.sym} 300 930 0 0 {name=l978 lab=vss}
C {devices/lab_pin.sym} 300 900 0 0 {name=l979 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M4 L=2 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l13 lab=avdd}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l14 lab=pc}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l15 lab=pc}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l16 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M5 L=2 W=2 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l17 lab=avdd}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l18 lab=pc}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l19 lab=vbc}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l20 lab=avdd}
T {weak diode, Vov near 0.45 V: the unit source keeps 0.36 V or more (ss_cold, trim 0)} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M6 L=8 W=0.42 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l21 lab=vbc}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l22 lab=vbc}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l24 lab=vss}
T {VBC decoupling, 12 pF of gate in inversion} 880 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M9 L=20 W=20 nf=1 mult=3
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l26 lab=vbc}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l28 lab=vss}
T {driver low rail VL: follower from VBC, sink of 10 single unit devices (about 10 uA)} 1080 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l29 lab=avdd}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l30 lab=vbc}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l31 lab=vl}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=M8_0 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l300 lab=vl}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l301 lab=vbn}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 1000 0 0 {name=M8_1 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 970 0 0 {name=l304 lab=vl}
C {devices/lab_pin.sym} 140 1000 0 1 {name=l305 lab=vbn}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 1000 0 0 {name=M8_2 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 970 0 0 {name=l308 lab=vl}
C {devices/lab_pin.sym} 200 1000 0 1 {name=l309 lab=vbn}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 1000 0 0 {name=M8_3 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l312 lab=vl}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l313 lab=vbn}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l315 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1000 0 0 {name=M8_4 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 970 0 0 {name=l316 lab=vl}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l317 lab=vbn}
C {devices/lab_pin.sym} 360 1030 0 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} 360 1000 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M8_5 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l320 lab=vl}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l321 lab=vbn}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1000 0 0 {name=M8_6 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 0 {name=l324 lab=vl}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l325 lab=vbn}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l327 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=M8_7 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 0 {name=l328 lab=vl}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l329 lab=vbn}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 1000 0 0 {name=M8_8 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=l332 lab=vl}
C {devices/lab_pin.sym} 560 1000 0 1 {name=l333 lab=vbn}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l335 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=M8_9 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 0 {name=l336 lab=vl}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l337 lab=vbn}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l338 lab=vss}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l339 lab=vss}
T {VL decoupling, 10 pF of MIM: VL sits below the nfet threshold at ss_cold} 1280 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l37 lab=vl}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -200 0 0 {name=C2 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l39 lab=vl}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -200 0 0 {name=C3 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -230 0 0 {name=l41 lab=vl}
C {devices/lab_pin.sym} 1540 -170 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -200 0 0 {name=C4 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -230 0 0 {name=l43 lab=vl}
C {devices/lab_pin.sym} 1660 -170 0 0 {name=l44 lab=vss}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -200 -210 0 0 {name=p4 lab=vbc}
C {devices/opin.sym} -200 -180 0 0 {name=p5 lab=vl}

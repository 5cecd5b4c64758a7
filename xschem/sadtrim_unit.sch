v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=15 W=1.4 nf=1 mult=1
ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 180 100 0 1 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 220 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
C {devices/iopin.sym} 40 -60 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 40 -30 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} 40 0 0 0 {name=p3 lab=vss}
T {two 1.4/15 devices in series: 42 um2 and L 30, past the 20 um bin of the kit, for 0.6% at ss_cold, trim 0} 260 -20 0 0 0.2 0.2 {}

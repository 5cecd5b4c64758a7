v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 L=0.15 W='0.5*weight' nf=1 mult=1
ad='0.145*weight' as='0.145*weight' pd='2*(0.5*weight+0.29)' ps='2*(0.5*weight+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l2 lab=onb}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M1 L=0.15 W='0.5*weight' nf=1 mult=1
ad='0.145*weight' as='0.145*weight' pd='2*(0.5*weight+0.29)' ps='2*(0.5*weight+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l6 lab=on}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 50 0 0 {name=M3 L=0.5 W='0.5*weight' nf=1 mult=1
ad='0.145*weight' as='0.145*weight' pd='2*(0.5*weight+0.29)' ps='2*(0.5*weight+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 20 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 330 50 0 1 {name=l10 lab=vbc}
C {devices/lab_pin.sym} 370 80 0 0 {name=l11 lab=src}
C {devices/lab_pin.sym} 370 50 0 0 {name=l12 lab=vss}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 40 -170 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=on}
C {devices/ipin.sym} 40 -110 0 0 {name=p4 lab=onb}
C {devices/ipin.sym} 40 -80 0 0 {name=p5 lab=vbc}
C {devices/iopin.sym} 40 -50 0 0 {name=p6 lab=src}
C {devices/iopin.sym} 40 -20 0 0 {name=p7 lab=vss}
T {switch pair, 0.5 um a unit: low gate load, 0.1 V drop} 200 -170 0 0 0.2 0.2 {}
T {cascode, W/L 1 a unit: weak inversion, Vds margin for the source} 400 40 0 0 0.2 0.2 {}
T {sized with the cell weight at constant current density} 400 70 0 0 0.2 0.2 {}

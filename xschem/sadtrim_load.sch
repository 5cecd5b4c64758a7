v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -60 0 0 {name=R1 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l2 lab=midp}
C {devices/lab_pin.sym} 180 -60 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 40 0 0 {name=R2 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 10 0 0 {name=l4 lab=midp}
C {devices/lab_pin.sym} 200 70 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 180 40 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -60 0 0 {name=R3 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l7 lab=avdd}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l8 lab=midn}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 40 0 0 {name=R4 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 10 0 0 {name=l10 lab=midn}
C {devices/lab_pin.sym} 400 70 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 380 40 0 1 {name=l12 lab=vss}
C {devices/iopin.sym} 40 -90 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} 40 -60 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -30 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 40 0 0 0 {name=p4 lab=outn}
T {two 2 kOhm unit segments a side, the reference resistor's segment} 460 -60 0 0 0.2 0.2 {}
T {so the load tracks Iref's resistor at every corner} 460 -40 0 0 0.2 0.2 {}

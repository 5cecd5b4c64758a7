v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input leg, 97 units of W 16 L 0.5 (103 nA each): 10 uA, short L keeps the gate line near 13 pF} 20 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M1 L=0.5 W=16 nf=1 mult=97
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l1 lab=avdd}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l3 lab=pin}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l4 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M2 L=0.5 W=4 nf=1 mult=97
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l5 lab=pin}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l6 lab=vcp}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l7 lab=iin}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l8 lab=avdd}
T {gate-line buffer: the PMOS Vsg (1.2 V at ss_cold)} 20 -100 0 0 0.2 0.2 {}
T {would leave no room for the follower, so the diode is closed through it} 20 -80 0 0 0.2 0.2 {}
T {native device: a small Vgs keeps iin below the input cascode's source} 20 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 0 0 0 {name=M3 L=0.5 W=20 nf=1 mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l9 lab=avdd}
C {devices/lab_pin.sym} 80 0 0 1 {name=l10 lab=iin}
C {devices/lab_pin.sym} 120 30 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 120 0 0 0 {name=l12 lab=vss}
T {0.3 of the gate line: about 0.25 V across every source device} 20 80 0 0 0.2 0.2 {}
T {18 kOhm: 40 uA in the buffer puts the gate-line pole near 14 MHz} 20 100 0 0 0.2 0.2 {}
T {15 pF at iin makes the diode loop's input pole dominant; the loop rang at 16 MHz without it} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=10 W=20 nf=1 mult=9
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 380 100 0 1 {name=l91 lab=iin}
C {devices/lab_pin.sym} 420 130 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 150 0 0 {name=R1 L=5.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 120 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 100 180 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} 80 150 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 250 0 0 {name=R2 L=13.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 220 0 0 {name=l16 lab=vcp}
C {devices/lab_pin.sym} 100 280 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 80 250 0 1 {name=l18 lab=vss}
T {fixed leg, 62 units: trim ratio 0.8 at code 0} 400 -420 0 0 0.2 0.2 {}
T {16 um units: the kit's narrow-width shift is 4% there, 3x at 0.5 um} 400 -400 0 0 0.2 0.2 {}
T {input and fixed leg as m copies of the unit: one mismatch draw each, a pessimistic spread} 400 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M4 L=0.5 W=16 nf=1 mult=62
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l19 lab=avdd}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l20 lab=a}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l21 lab=pf}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l22 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.5 W=4 nf=1 mult=62
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l23 lab=pf}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l24 lab=vcp}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l25 lab=iout}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l26 lab=avdd}
T {binary legs of 1, 2, 4, 8, 16 repeated units, switched in the drain: 1/77.5 of nominal a step} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M10_0 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l200 lab=avdd}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l201 lab=a}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l202 lab=p0}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l203 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l204 lab=p0}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l205 lab=vcp}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l206 lab=q0}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l207 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M30 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l208 lab=q0}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l209 lab=trimb0}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l210 lab=iout}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l211 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11_0 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l212 lab=avdd}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l213 lab=a}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l214 lab=p1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l215 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=M11_1 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l216 lab=avdd}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l217 lab=a}
C {devices/lab_pin.sym} 1280 -270 0 0 {name=l218 lab=p1}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l219 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M21 L=0.5 W=8 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l220 lab=p1}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l221 lab=vcp}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l222 lab=q1}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l223 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l224 lab=q1}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l225 lab=trimb1}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l226 lab=iout}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l227 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M12_0 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l228 lab=avdd}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l229 lab=a}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l230 lab=p2}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l231 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -300 0 0 {name=M12_1 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -330 0 0 {name=l232 lab=avdd}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l233 lab=a}
C {devices/lab_pin.sym} 1680 -270 0 0 {name=l234 lab=p2}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l235 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -300 0 0 {name=M12_2 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -330 0 0 {name=l236 lab=avdd}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l237 lab=a}
C {devices/lab_pin.sym} 1740 -270 0 0 {name=l238 lab=p2}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l239 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -300 0 0 {name=M12_3 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l240 lab=avdd}
C {devices/lab_pin.sym} 1760 -300 0 1 {name=l241 lab=a}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l242 lab=p2}
C {devices/lab_pin.sym} 1800 -300 0 0 {name=l243 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M22 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l244 lab=p2}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l245 lab=vcp}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l246 lab=q2}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l247 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M32 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l248 lab=q2}
C {devices/lab_pin.sym} 1580 -100 0 1 {name=l249 lab=trimb2}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l250 lab=iout}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l251 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M13_0 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l252 lab=avdd}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l253 lab=a}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l254 lab=p3}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l255 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -300 0 0 {name=M13_1 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -330 0 0 {name=l256 lab=avdd}
C {devices/lab_pin.sym} 2040 -300 0 1 {name=l257 lab=a}
C {devices/lab_pin.sym} 2080 -270 0 0 {name=l258 lab=p3}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l259 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -300 0 0 {name=M13_2 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -330 0 0 {name=l260 lab=avdd}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l261 lab=a}
C {devices/lab_pin.sym} 2140 -270 0 0 {name=l262 lab=p3}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l263 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -300 0 0 {name=M13_3 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -330 0 0 {name=l264 lab=avdd}
C {devices/lab_pin.sym} 2160 -300 0 1 {name=l265 lab=a}
C {devices/lab_pin.sym} 2200 -270 0 0 {name=l266 lab=p3}
C {devices/lab_pin.sym} 2200 -300 0 0 {name=l267 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -380 0 0 {name=M13_4 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -410 0 0 {name=l268 lab=avdd}
C {devices/lab_pin.sym} 1980 -380 0 1 {name=l269 lab=a}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l270 lab=p3}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l271 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -380 0 0 {name=M13_5 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -410 0 0 {name=l272 lab=avdd}
C {devices/lab_pin.sym} 2040 -380 0 1 {name=l273 lab=a}
C {devices/lab_pin.sym} 2080 -350 0 0 {name=l274 lab=p3}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l275 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -380 0 0 {name=M13_6 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -410 0 0 {name=l276 lab=avdd}
C {devices/lab_pin.sym} 2100 -380 0 1 {name=l277 lab=a}
C {devices/lab_pin.sym} 2140 -350 0 0 {name=l278 lab=p3}
C {devices/lab_pin.sym} 2140 -380 0 0 {name=l279 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -380 0 0 {name=M13_7 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -410 0 0 {name=l280 lab=avdd}
C {devices/lab_pin.sym} 2160 -380 0 1 {name=l281 lab=a}
C {devices/lab_pin.sym} 2200 -350 0 0 {name=l282 lab=p3}
C {devices/lab_pin.sym} 2200 -380 0 0 {name=l283 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M23 L=0.5 W=32 nf=1 mult=1
ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l284 lab=p3}
C {devices/lab_pin.sym} 1980 -200 0 1 {name=l285 lab=vcp}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l286 lab=q3}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l287 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M33 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l288 lab=q3}
C {devices/lab_pin.sym} 1980 -100 0 1 {name=l289 lab=trimb3}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l290 lab=iout}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l291 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=M14_0 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l292 lab=avdd}
C {devices/lab_pin.sym} 2380 -300 0 1 {name=l293 lab=a}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l294 lab=p4}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l295 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -300 0 0 {name=M14_1 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -330 0 0 {name=l296 lab=avdd}
C {devices/lab_pin.sym} 2440 -300 0 1 {name=l297 lab=a}
C {devices/lab_pin.sym} 2480 -270 0 0 {name=l298 lab=p4}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l299 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -300 0 0 {name=M14_2 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -330 0 0 {name=l300 lab=avdd}
C {devices/lab_pin.sym} 2500 -300 0 1 {name=l301 lab=a}
C {devices/lab_pin.sym} 2540 -270 0 0 {name=l302 lab=p4}
C {devices/lab_pin.sym} 2540 -300 0 0 {name=l303 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -300 0 0 {name=M14_3 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l304 lab=avdd}
C {devices/lab_pin.sym} 2560 -300 0 1 {name=l305 lab=a}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l306 lab=p4}
C {devices/lab_pin.sym} 2600 -300 0 0 {name=l307 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -380 0 0 {name=M14_4 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -410 0 0 {name=l308 lab=avdd}
C {devices/lab_pin.sym} 2380 -380 0 1 {name=l309 lab=a}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l310 lab=p4}
C {devices/lab_pin.sym} 2420 -380 0 0 {name=l311 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -380 0 0 {name=M14_5 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -410 0 0 {name=l312 lab=avdd}
C {devices/lab_pin.sym} 2440 -380 0 1 {name=l313 lab=a}
C {devices/lab_pin.sym} 2480 -350 0 0 {name=l314 lab=p4}
C {devices/lab_pin.sym} 2480 -380 0 0 {name=l315 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -380 0 0 {name=M14_6 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -410 0 0 {name=l316 lab=avdd}
C {devices/lab_pin.sym} 2500 -380 0 1 {name=l317 lab=a}
C {devices/lab_pin.sym} 2540 -350 0 0 {name=l318 lab=p4}
C {devices/lab_pin.sym} 2540 -380 0 0 {name=l319 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -380 0 0 {name=M14_7 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -410 0 0 {name=l320 lab=avdd}
C {devices/lab_pin.sym} 2560 -380 0 1 {name=l321 lab=a}
C {devices/lab_pin.sym} 2600 -350 0 0 {name=l322 lab=p4}
C {devices/lab_pin.sym} 2600 -380 0 0 {name=l323 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -460 0 0 {name=M14_8 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -490 0 0 {name=l324 lab=avdd}
C {devices/lab_pin.sym} 2380 -460 0 1 {name=l325 lab=a}
C {devices/lab_pin.sym} 2420 -430 0 0 {name=l326 lab=p4}
C {devices/lab_pin.sym} 2420 -460 0 0 {name=l327 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -460 0 0 {name=M14_9 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -490 0 0 {name=l328 lab=avdd}
C {devices/lab_pin.sym} 2440 -460 0 1 {name=l329 lab=a}
C {devices/lab_pin.sym} 2480 -430 0 0 {name=l330 lab=p4}
C {devices/lab_pin.sym} 2480 -460 0 0 {name=l331 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -460 0 0 {name=M14_10 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -490 0 0 {name=l332 lab=avdd}
C {devices/lab_pin.sym} 2500 -460 0 1 {name=l333 lab=a}
C {devices/lab_pin.sym} 2540 -430 0 0 {name=l334 lab=p4}
C {devices/lab_pin.sym} 2540 -460 0 0 {name=l335 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -460 0 0 {name=M14_11 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -490 0 0 {name=l336 lab=avdd}
C {devices/lab_pin.sym} 2560 -460 0 1 {name=l337 lab=a}
C {devices/lab_pin.sym} 2600 -430 0 0 {name=l338 lab=p4}
C {devices/lab_pin.sym} 2600 -460 0 0 {name=l339 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -540 0 0 {name=M14_12 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l340 lab=avdd}
C {devices/lab_pin.sym} 2380 -540 0 1 {name=l341 lab=a}
C {devices/lab_pin.sym} 2420 -510 0 0 {name=l342 lab=p4}
C {devices/lab_pin.sym} 2420 -540 0 0 {name=l343 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -540 0 0 {name=M14_13 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -570 0 0 {name=l344 lab=avdd}
C {devices/lab_pin.sym} 2440 -540 0 1 {name=l345 lab=a}
C {devices/lab_pin.sym} 2480 -510 0 0 {name=l346 lab=p4}
C {devices/lab_pin.sym} 2480 -540 0 0 {name=l347 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -540 0 0 {name=M14_14 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -570 0 0 {name=l348 lab=avdd}
C {devices/lab_pin.sym} 2500 -540 0 1 {name=l349 lab=a}
C {devices/lab_pin.sym} 2540 -510 0 0 {name=l350 lab=p4}
C {devices/lab_pin.sym} 2540 -540 0 0 {name=l351 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -540 0 0 {name=M14_15 L=0.5 W=16 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=l352 lab=avdd}
C {devices/lab_pin.sym} 2560 -540 0 1 {name=l353 lab=a}
C {devices/lab_pin.sym} 2600 -510 0 0 {name=l354 lab=p4}
C {devices/lab_pin.sym} 2600 -540 0 0 {name=l355 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M24 L=0.5 W=64 nf=1 mult=1
ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l356 lab=p4}
C {devices/lab_pin.sym} 2380 -200 0 1 {name=l357 lab=vcp}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l358 lab=q4}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l359 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M34 L=0.5 W=4 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l360 lab=q4}
C {devices/lab_pin.sym} 2380 -100 0 1 {name=l361 lab=trimb4}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l362 lab=iout}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l363 lab=avdd}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=iin}
C {devices/ipin.sym} -200 -210 0 0 {name=p4 lab=trim4}
C {devices/ipin.sym} -200 -180 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -200 -150 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -200 -120 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -200 -90 0 0 {name=p8 lab=trim0}
C {devices/opin.sym} -200 -60 0 0 {name=p9 lab=iout}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1
ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l500 lab=avdd}
C {devices/lab_pin.sym} 780 50 0 1 {name=l501 lab=trim0}
C {devices/lab_pin.sym} 820 80 0 0 {name=l502 lab=trimb0}
C {devices/lab_pin.sym} 820 50 0 0 {name=l503 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1
ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l504 lab=trimb0}
C {devices/lab_pin.sym} 780 150 0 1 {name=l505 lab=trim0}
C {devices/lab_pin.sym} 820 180 0 0 {name=l506 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l507 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 50 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1
ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l508 lab=avdd}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l509 lab=trim1}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l510 lab=trimb1}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l511 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1
ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l512 lab=trimb1}
C {devices/lab_pin.sym} 1180 150 0 1 {name=l513 lab=trim1}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l514 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l515 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 50 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1
ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l516 lab=avdd}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l517 lab=trim2}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l518 lab=trimb2}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l519 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1
ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l520 lab=trimb2}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l521 lab=trim2}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l522 lab=vss}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l523 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 50 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1
ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 20 0 0 {name=l524 lab=avdd}
C {devices/lab_pin.sym} 1980 50 0 1 {name=l525 lab=trim3}
C {devices/lab_pin.sym} 2020 80 0 0 {name=l526 lab=trimb3}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l527 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1
ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l528 lab=trimb3}
C {devices/lab_pin.sym} 1980 150 0 1 {name=l529 lab=trim3}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l530 lab=vss}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l531 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 50 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1
ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 20 0 0 {name=l532 lab=avdd}
C {devices/lab_pin.sym} 2380 50 0 1 {name=l533 lab=trim4}
C {devices/lab_pin.sym} 2420 80 0 0 {name=l534 lab=trimb4}
C {devices/lab_pin.sym} 2420 50 0 0 {name=l535 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1
ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l536 lab=trimb4}
C {devices/lab_pin.sym} 2380 150 0 1 {name=l537 lab=trim4}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l538 lab=vss}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l539 lab=vss}
T {PMOS switches from inverted bits: an NMOS pass at VBN (about 0.8 V) stops conducting at 1.62 V, slow and cold} 800 -40 0 0 0.2 0.2 {}
T {L 0.5: at L 0.15 an off switch leaked about 15 nA, 0.13 of a unit leg, at ff and 85 C} 800 -20 0 0 0.2 0.2 {}
T {bit inverters at minimum size: static levels on avdd, no load but the switch gate} 800 200 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=iref}
T {iref} -380 -210 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=gate}
T {gate} -380 -170 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=fb}
T {fb} -380 -130 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {vss} -380 -90 0 0 0.2 0.2 {}
T {follower} -60 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MF L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -50 {lab=iref}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l135 sig_type=std_logic lab=iref}
N 20 30 20 50 {lab=fb}
C {devices/lab_pin.sym} 20 50 0 1 {name=l136 sig_type=std_logic lab=fb}
N -20 0 -40 0 {lab=gate}
C {devices/lab_pin.sym} -40 0 0 0 {name=l137 sig_type=std_logic lab=gate}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wide for low overdrive} 45 10 0 0 0.2 0.2 {}
T {reference resistor} -60 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 180 0 0 {name=R1 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 0 150 0 130 {lab=fb}
C {devices/lab_pin.sym} 0 130 0 1 {name=l139 sig_type=std_logic lab=fb}
N 0 210 0 230 {lab=r1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l140 sig_type=std_logic lab=r1}
N -20 180 -40 180 {lab=vss}
C {devices/lab_pin.sym} -40 180 0 0 {name=l141 sig_type=std_logic lab=vss}
T {unit segment, 25 x 2 kOhm} 45 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 180 0 0 {name=R2 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 200 150 200 130 {lab=r1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l142 sig_type=std_logic lab=r1}
N 200 210 200 230 {lab=r2}
C {devices/lab_pin.sym} 200 230 0 1 {name=l143 sig_type=std_logic lab=r2}
N 180 180 160 180 {lab=vss}
C {devices/lab_pin.sym} 160 180 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 180 0 0 {name=R3 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 400 150 400 130 {lab=r2}
C {devices/lab_pin.sym} 400 130 0 1 {name=l145 sig_type=std_logic lab=r2}
N 400 210 400 230 {lab=r3}
C {devices/lab_pin.sym} 400 230 0 1 {name=l146 sig_type=std_logic lab=r3}
N 380 180 360 180 {lab=vss}
C {devices/lab_pin.sym} 360 180 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 180 0 0 {name=R4 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 600 150 600 130 {lab=r3}
C {devices/lab_pin.sym} 600 130 0 1 {name=l148 sig_type=std_logic lab=r3}
N 600 210 600 230 {lab=r4}
C {devices/lab_pin.sym} 600 230 0 1 {name=l149 sig_type=std_logic lab=r4}
N 580 180 560 180 {lab=vss}
C {devices/lab_pin.sym} 560 180 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 180 0 0 {name=R5 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 800 150 800 130 {lab=r4}
C {devices/lab_pin.sym} 800 130 0 1 {name=l151 sig_type=std_logic lab=r4}
N 800 210 800 230 {lab=r5}
C {devices/lab_pin.sym} 800 230 0 1 {name=l152 sig_type=std_logic lab=r5}
N 780 180 760 180 {lab=vss}
C {devices/lab_pin.sym} 760 180 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 360 0 0 {name=R6 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 0 330 0 310 {lab=r5}
C {devices/lab_pin.sym} 0 310 0 1 {name=l154 sig_type=std_logic lab=r5}
N 0 390 0 410 {lab=r6}
C {devices/lab_pin.sym} 0 410 0 1 {name=l155 sig_type=std_logic lab=r6}
N -20 360 -40 360 {lab=vss}
C {devices/lab_pin.sym} -40 360 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 360 0 0 {name=R7 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 200 330 200 310 {lab=r6}
C {devices/lab_pin.sym} 200 310 0 1 {name=l157 sig_type=std_logic lab=r6}
N 200 390 200 410 {lab=r7}
C {devices/lab_pin.sym} 200 410 0 1 {name=l158 sig_type=std_logic lab=r7}
N 180 360 160 360 {lab=vss}
C {devices/lab_pin.sym} 160 360 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 360 0 0 {name=R8 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 400 330 400 310 {lab=r7}
C {devices/lab_pin.sym} 400 310 0 1 {name=l160 sig_type=std_logic lab=r7}
N 400 390 400 410 {lab=r8}
C {devices/lab_pin.sym} 400 410 0 1 {name=l161 sig_type=std_logic lab=r8}
N 380 360 360 360 {lab=vss}
C {devices/lab_pin.sym} 360 360 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 360 0 0 {name=R9 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 600 330 600 310 {lab=r8}
C {devices/lab_pin.sym} 600 310 0 1 {name=l163 sig_type=std_logic lab=r8}
N 600 390 600 410 {lab=r9}
C {devices/lab_pin.sym} 600 410 0 1 {name=l164 sig_type=std_logic lab=r9}
N 580 360 560 360 {lab=vss}
C {devices/lab_pin.sym} 560 360 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 360 0 0 {name=R10 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 800 330 800 310 {lab=r9}
C {devices/lab_pin.sym} 800 310 0 1 {name=l166 sig_type=std_logic lab=r9}
N 800 390 800 410 {lab=r10}
C {devices/lab_pin.sym} 800 410 0 1 {name=l167 sig_type=std_logic lab=r10}
N 780 360 760 360 {lab=vss}
C {devices/lab_pin.sym} 760 360 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 540 0 0 {name=R11 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 0 510 0 490 {lab=r10}
C {devices/lab_pin.sym} 0 490 0 1 {name=l169 sig_type=std_logic lab=r10}
N 0 570 0 590 {lab=r11}
C {devices/lab_pin.sym} 0 590 0 1 {name=l170 sig_type=std_logic lab=r11}
N -20 540 -40 540 {lab=vss}
C {devices/lab_pin.sym} -40 540 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 540 0 0 {name=R12 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 200 510 200 490 {lab=r11}
C {devices/lab_pin.sym} 200 490 0 1 {name=l172 sig_type=std_logic lab=r11}
N 200 570 200 590 {lab=r12}
C {devices/lab_pin.sym} 200 590 0 1 {name=l173 sig_type=std_logic lab=r12}
N 180 540 160 540 {lab=vss}
C {devices/lab_pin.sym} 160 540 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 540 0 0 {name=R13 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 400 510 400 490 {lab=r12}
C {devices/lab_pin.sym} 400 490 0 1 {name=l175 sig_type=std_logic lab=r12}
N 400 570 400 590 {lab=r13}
C {devices/lab_pin.sym} 400 590 0 1 {name=l176 sig_type=std_logic lab=r13}
N 380 540 360 540 {lab=vss}
C {devices/lab_pin.sym} 360 540 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 540 0 0 {name=R14 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 600 510 600 490 {lab=r13}
C {devices/lab_pin.sym} 600 490 0 1 {name=l178 sig_type=std_logic lab=r13}
N 600 570 600 590 {lab=r14}
C {devices/lab_pin.sym} 600 590 0 1 {name=l179 sig_type=std_logic lab=r14}
N 580 540 560 540 {lab=vss}
C {devices/lab_pin.sym} 560 540 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 540 0 0 {name=R15 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 800 510 800 490 {lab=r14}
C {devices/lab_pin.sym} 800 490 0 1 {name=l181 sig_type=std_logic lab=r14}
N 800 570 800 590 {lab=r15}
C {devices/lab_pin.sym} 800 590 0 1 {name=l182 sig_type=std_logic lab=r15}
N 780 540 760 540 {lab=vss}
C {devices/lab_pin.sym} 760 540 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 720 0 0 {name=R16 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 0 690 0 670 {lab=r15}
C {devices/lab_pin.sym} 0 670 0 1 {name=l184 sig_type=std_logic lab=r15}
N 0 750 0 770 {lab=r16}
C {devices/lab_pin.sym} 0 770 0 1 {name=l185 sig_type=std_logic lab=r16}
N -20 720 -40 720 {lab=vss}
C {devices/lab_pin.sym} -40 720 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 720 0 0 {name=R17 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 200 690 200 670 {lab=r16}
C {devices/lab_pin.sym} 200 670 0 1 {name=l187 sig_type=std_logic lab=r16}
N 200 750 200 770 {lab=r17}
C {devices/lab_pin.sym} 200 770 0 1 {name=l188 sig_type=std_logic lab=r17}
N 180 720 160 720 {lab=vss}
C {devices/lab_pin.sym} 160 720 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 720 0 0 {name=R18 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 400 690 400 670 {lab=r17}
C {devices/lab_pin.sym} 400 670 0 1 {name=l190 sig_type=std_logic lab=r17}
N 400 750 400 770 {lab=r18}
C {devices/lab_pin.sym} 400 770 0 1 {name=l191 sig_type=std_logic lab=r18}
N 380 720 360 720 {lab=vss}
C {devices/lab_pin.sym} 360 720 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 720 0 0 {name=R19 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 600 690 600 670 {lab=r18}
C {devices/lab_pin.sym} 600 670 0 1 {name=l193 sig_type=std_logic lab=r18}
N 600 750 600 770 {lab=r19}
C {devices/lab_pin.sym} 600 770 0 1 {name=l194 sig_type=std_logic lab=r19}
N 580 720 560 720 {lab=vss}
C {devices/lab_pin.sym} 560 720 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 720 0 0 {name=R20 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 800 690 800 670 {lab=r19}
C {devices/lab_pin.sym} 800 670 0 1 {name=l196 sig_type=std_logic lab=r19}
N 800 750 800 770 {lab=r20}
C {devices/lab_pin.sym} 800 770 0 1 {name=l197 sig_type=std_logic lab=r20}
N 780 720 760 720 {lab=vss}
C {devices/lab_pin.sym} 760 720 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 900 0 0 {name=R21 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 0 870 0 850 {lab=r20}
C {devices/lab_pin.sym} 0 850 0 1 {name=l199 sig_type=std_logic lab=r20}
N 0 930 0 950 {lab=r21}
C {devices/lab_pin.sym} 0 950 0 1 {name=l200 sig_type=std_logic lab=r21}
N -20 900 -40 900 {lab=vss}
C {devices/lab_pin.sym} -40 900 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 900 0 0 {name=R22 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 200 870 200 850 {lab=r21}
C {devices/lab_pin.sym} 200 850 0 1 {name=l202 sig_type=std_logic lab=r21}
N 200 930 200 950 {lab=r22}
C {devices/lab_pin.sym} 200 950 0 1 {name=l203 sig_type=std_logic lab=r22}
N 180 900 160 900 {lab=vss}
C {devices/lab_pin.sym} 160 900 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 900 0 0 {name=R23 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 400 870 400 850 {lab=r22}
C {devices/lab_pin.sym} 400 850 0 1 {name=l205 sig_type=std_logic lab=r22}
N 400 930 400 950 {lab=r23}
C {devices/lab_pin.sym} 400 950 0 1 {name=l206 sig_type=std_logic lab=r23}
N 380 900 360 900 {lab=vss}
C {devices/lab_pin.sym} 360 900 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 900 0 0 {name=R24 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 600 870 600 850 {lab=r23}
C {devices/lab_pin.sym} 600 850 0 1 {name=l208 sig_type=std_logic lab=r23}
N 600 930 600 950 {lab=r24}
C {devices/lab_pin.sym} 600 950 0 1 {name=l209 sig_type=std_logic lab=r24}
N 580 900 560 900 {lab=vss}
C {devices/lab_pin.sym} 560 900 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 900 0 0 {name=R25 L=7.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 800 870 800 850 {lab=r24}
C {devices/lab_pin.sym} 800 850 0 1 {name=l211 sig_type=std_logic lab=r24}
N 800 930 800 950 {lab=vss}
C {devices/lab_pin.sym} 800 950 0 1 {name=l212 sig_type=std_logic lab=vss}
N 780 900 760 900 {lab=vss}
C {devices/lab_pin.sym} 760 900 0 0 {name=l213 sig_type=std_logic lab=vss}

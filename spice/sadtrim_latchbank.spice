* sadtrim latch bank: one clock buffer and 19 master-slave latches with drivers
* Latch n drives cell n of the array: b0 to b3 into the binary cells 0 to 3, t0 to t14 into the unary cells 4 to 18.
.subckt sadtrim_latchbank avdd vss vl clk rst_n b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18
xclk avdd vss clk ck ckb sadtrim_clkbuf
* estimated wire loads of the clock spine along the latch row
cck ck vss 50f
cckb ckb vss 50f

* While rst_n is low every latch is cleared to code 0 (on at VL, onb at avdd), whatever ck and d do.
xrst avdd vss rst_n clr sadtrim_rstshift
* estimated wire load of the clear line along the latch row
cclr clr vss 40f

* binary cells
xl0 avdd vss vl ck ckb b0 clr on0 onb0 sadtrim_latch
xl1 avdd vss vl ck ckb b1 clr on1 onb1 sadtrim_latch
xl2 avdd vss vl ck ckb b2 clr on2 onb2 sadtrim_latch
xl3 avdd vss vl ck ckb b3 clr on3 onb3 sadtrim_latch

* unary cells
xl4 avdd vss vl ck ckb t0 clr on4 onb4 sadtrim_latch
xl5 avdd vss vl ck ckb t1 clr on5 onb5 sadtrim_latch
xl6 avdd vss vl ck ckb t2 clr on6 onb6 sadtrim_latch
xl7 avdd vss vl ck ckb t3 clr on7 onb7 sadtrim_latch
xl8 avdd vss vl ck ckb t4 clr on8 onb8 sadtrim_latch
xl9 avdd vss vl ck ckb t5 clr on9 onb9 sadtrim_latch
xl10 avdd vss vl ck ckb t6 clr on10 onb10 sadtrim_latch
xl11 avdd vss vl ck ckb t7 clr on11 onb11 sadtrim_latch
xl12 avdd vss vl ck ckb t8 clr on12 onb12 sadtrim_latch
xl13 avdd vss vl ck ckb t9 clr on13 onb13 sadtrim_latch
xl14 avdd vss vl ck ckb t10 clr on14 onb14 sadtrim_latch
xl15 avdd vss vl ck ckb t11 clr on15 onb15 sadtrim_latch
xl16 avdd vss vl ck ckb t12 clr on16 onb16 sadtrim_latch
xl17 avdd vss vl ck ckb t13 clr on17 onb17 sadtrim_latch
xl18 avdd vss vl ck ckb t14 clr on18 onb18 sadtrim_latch

* dummy gates, topping each binary line up to a unary switch's W of 8
* Drain and source sit on avdd, so the channel never inverts. A real switch hardly inverts either,
* because its source (mid) follows one threshold below the high gate, and the two gate charges
* over the VL to avdd swing agree within 6% at tt, ss_cold and ff_hot.
xdummy0 avdd on0 avdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdummy0b avdd onb0 avdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdummy1 avdd on1 avdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdummy1b avdd onb1 avdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdummy2 avdd on2 avdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdummy2b avdd onb2 avdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdummy3 avdd on3 avdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdummy3b avdd onb3 avdd vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends sadtrim_latchbank

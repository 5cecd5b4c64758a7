* sadtrim latch bank: one clock buffer and 19 master-slave latches with drivers
* Latch n drives cell n of the array: b0 to b3 into the binary cells 0 to 3, t0 to t14 into the unary cells 4 to 18.
.subckt sadtrim_latchbank avdd vss vl clk b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18
xclk avdd vss clk ck ckb sadtrim_clkbuf

* binary cells
xl0 avdd vss vl ck ckb b0 on0 onb0 sadtrim_latch
xl1 avdd vss vl ck ckb b1 on1 onb1 sadtrim_latch
xl2 avdd vss vl ck ckb b2 on2 onb2 sadtrim_latch
xl3 avdd vss vl ck ckb b3 on3 onb3 sadtrim_latch

* unary cells
xl4 avdd vss vl ck ckb t0 on4 onb4 sadtrim_latch
xl5 avdd vss vl ck ckb t1 on5 onb5 sadtrim_latch
xl6 avdd vss vl ck ckb t2 on6 onb6 sadtrim_latch
xl7 avdd vss vl ck ckb t3 on7 onb7 sadtrim_latch
xl8 avdd vss vl ck ckb t4 on8 onb8 sadtrim_latch
xl9 avdd vss vl ck ckb t5 on9 onb9 sadtrim_latch
xl10 avdd vss vl ck ckb t6 on10 onb10 sadtrim_latch
xl11 avdd vss vl ck ckb t7 on11 onb11 sadtrim_latch
xl12 avdd vss vl ck ckb t8 on12 onb12 sadtrim_latch
xl13 avdd vss vl ck ckb t9 on13 onb13 sadtrim_latch
xl14 avdd vss vl ck ckb t10 on14 onb14 sadtrim_latch
xl15 avdd vss vl ck ckb t11 on15 onb15 sadtrim_latch
xl16 avdd vss vl ck ckb t12 on16 onb16 sadtrim_latch
xl17 avdd vss vl ck ckb t13 on17 onb17 sadtrim_latch
xl18 avdd vss vl ck ckb t14 on18 onb18 sadtrim_latch
.ends sadtrim_latchbank

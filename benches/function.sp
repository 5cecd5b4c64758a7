sadtrim function: code sequence at 10 MS/s through register, decoder, latches and array
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 vref=0.5 trim=16 period=100n
.model codesource d_source(input_file="$ROOT/build/stimulus/function.vec")
.include macro_bench.spice
.include code_vectors.spice
* Trapezoidal steps take about 30% off a run against the configuration's gear steps, which ran past
* 15 minutes at the fast cold split. Pure trapezoidal steps (xmu=0.5) let the register's outputs fall in
* one 0.11 ns step as the clock source began to rise, 0.5 ns before the clk pin moved, and read a hold
* margin of -0.65 ns there. xmu=0.4 damps that ringing at the same cost (doc/failures.md). trtol moved
* no time point in these runs.
.option method=trap trtol=1 xmu=0.4

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.vbn) v(xdut.vbc)
* latch clocks and inputs, for the hold margin
save v(xdut.xlatches.ck) v(xdut.xlatches.ckb)
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14)
* switch gates and VL, for the levels that the ramp bench drives
save v(xdut.vl)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15) v(xdut.on16) v(xdut.on17) v(xdut.on18)
+ v(xdut.onb0) v(xdut.onb1) v(xdut.onb2) v(xdut.onb3) v(xdut.onb4) v(xdut.onb5) v(xdut.onb6) v(xdut.onb7) v(xdut.onb8) v(xdut.onb9) v(xdut.onb10) v(xdut.onb11) v(xdut.onb12) v(xdut.onb13) v(xdut.onb14) v(xdut.onb15) v(xdut.onb16) v(xdut.onb17) v(xdut.onb18)
* A 10 ns step limit in place of the 2 ns that tstep would set takes an eighth off the run. At tt the
* settled samples moved by 0.0006 LSB and the hold margin by under 1 ps.
* The run ends 5 ns after the last code's settled sample. tran solves its own operating point, so the
* deck asks for no op of its own.
tran 2n 4.9u 0 10n
let vdiff = v(outp) - v(outn)
let clk = v(clk)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let d7 = v(d7)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
let ck = v(xdut.xlatches.ck)
let ckb = v(xdut.xlatches.ckb)
let latch_b0 = v(xdut.b0)
let latch_b1 = v(xdut.b1)
let latch_b2 = v(xdut.b2)
let latch_b3 = v(xdut.b3)
let latch_t0 = v(xdut.t0)
let latch_t1 = v(xdut.t1)
let latch_t2 = v(xdut.t2)
let latch_t3 = v(xdut.t3)
let latch_t4 = v(xdut.t4)
let latch_t5 = v(xdut.t5)
let latch_t6 = v(xdut.t6)
let latch_t7 = v(xdut.t7)
let latch_t8 = v(xdut.t8)
let latch_t9 = v(xdut.t9)
let latch_t10 = v(xdut.t10)
let latch_t11 = v(xdut.t11)
let latch_t12 = v(xdut.t12)
let latch_t13 = v(xdut.t13)
let latch_t14 = v(xdut.t14)
set wr_singlescale
set wr_vecnames
wrdata function.txt vdiff clk d0 d1 d2 d3 d4 d5 d6 d7 vbn vbc ck ckb
+ latch_b0 latch_b1 latch_b2 latch_b3 latch_t0 latch_t1 latch_t2 latch_t3 latch_t4 latch_t5 latch_t6 latch_t7 latch_t8 latch_t9 latch_t10 latch_t11 latch_t12 latch_t13 latch_t14
+ v(xdut.vl)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15) v(xdut.on16) v(xdut.on17) v(xdut.on18)
+ v(xdut.onb0) v(xdut.onb1) v(xdut.onb2) v(xdut.onb3) v(xdut.onb4) v(xdut.onb5) v(xdut.onb6) v(xdut.onb7) v(xdut.onb8) v(xdut.onb9) v(xdut.onb10) v(xdut.onb11) v(xdut.onb12) v(xdut.onb13) v(xdut.onb14) v(xdut.onb15) v(xdut.onb16) v(xdut.onb17) v(xdut.onb18)
.endc
.end

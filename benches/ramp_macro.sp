sadtrim ramp through the whole macro: settled output at every code 0 to 255 at 10 MS/s, untrimmed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 vref=0.5 trim=16 period=100n
.model codesource d_source(input_file="$ROOT/build/stimulus/ramp.vec")

* The same codes as benches/ramp.sp, through the register, decoder, clock buffer and latch bank on
* transistors, which that bench leaves out. Not a sign-off bench: `make ramp-compare` runs both ramps on
* the same die and prints their difference. The settled sample of each code is 95 ns after the falling clk
* edge that follows the rising edge that captured it.
.include macro_bench.spice
.include code_vectors.spice

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.vbn) v(xdut.vbc)
op
* the simulator options and time steps of benches/ramp.sp, so that the two ramps differ only in the circuit
tran 2n 25.95u 0 10n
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
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vdiff clk d0 d1 d2 d3 d4 d5 d6 d7 vbn vbc
.endc
.end

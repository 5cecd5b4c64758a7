sadtrim step: rising and falling full-scale steps into 4 kOhm and 1 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 vref=0.5 trim=16 period=100n
.model codesource d_source(input_file="$ROOT/build/stimulus/step.vec")
.include macro_bench.spice
.include code_vectors.spice

* A charge tolerance of 1e-13 in place of 1e-14 takes a quarter off the run. At ss_cold and 85 C the
* settling time moved by 25 ps.
.option chgtol=1e-13

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdut.vbn) v(xdut.vbc)
* The step limit stays at 0.5 ns, because 1 ns steps read the settling time 0.4 ns short. The run
* ends 5 ns after the falling step's settled sample, since the codes after it are never read.
tran 0.25n 0.8u 0 0.5n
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
wrdata step.txt vdiff clk d0 d1 d2 d3 d4 d5 d6 d7 vbn vbc
.endc
.end

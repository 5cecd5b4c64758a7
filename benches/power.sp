sadtrim power: 32 periods of a full-scale sine near Nyquist at 10 MS/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 vref=0.5 trim=16 period=100n
.model codesource d_source(input_file="$ROOT/build/stimulus/power.vec")
.include macro_bench.spice
.include code_vectors.spice
* trapezoidal steps under a 10 ns limit, as in the function deck
.option method=trap trtol=1

.control
set num_threads=1
save v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(outp) v(outn) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xdut.vbn) v(xdut.vbc)
* the sine's 32 periods end 3.3 us in
tran 2n 3.305u 0 10n
let avdd_power = -v(avdd)*i(vavdd)
let dvdd_power = -v(dvdd)*i(vdvdd)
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
wrdata power.txt vdiff clk d0 d1 d2 d3 d4 d5 d6 d7 vbn vbc avdd_power dvdd_power
.endc
.end

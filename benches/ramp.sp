sadtrim ramp: settled output at every code 0 to 255 at 10 MS/s, untrimmed, one mismatch sample, array as configured
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 vref=0.5 trim=16
.model codesource d_source(input_file="$ROOT/build/stimulus/ramp.vec")

* Waiver: the register, decoder, clock buffer and latch bank are left out, and behavioural sources in
* switch_gates.spice decode the pins and hold each switch gate at avdd or VL through 1 kOhm. The sign-off
* check of the specification allows no ideal source in place of or between the macro's blocks, so this
* is a waiver. A ramp through the whole macro took 27 minutes at tt against under one for this one, and
* six of those would not fit the two-core budget. VL carries no driver load here. The rows
* switch_gate_level* hold every settled gate of every function run within 3 mV of these levels, and
* `make ramp-compare` runs both ramps on the nominal die.
.include ../spice/sadtrim_array.spice
xarray outp outn vbn vbc 0 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18 sadtrim_array
.include reference_chain.spice
xload avdd 0 outp outn sadtrim_load
cloadp outp 0 1p
cloadn outn 0 1p

* codes on s7 to s0, then the gates
.include code_vectors.spice
.include switch_gates.spice

.control
set num_threads=1
save v(outp) v(outn) v(vbn) v(vbc) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
op
tran 2n 25.95u 0 10n
let vdiff = v(outp) - v(outn)
let d0 = v(s0)
let d1 = v(s1)
let d2 = v(s2)
let d3 = v(s3)
let d4 = v(s4)
let d5 = v(s5)
let d6 = v(s6)
let d7 = v(s7)
let vbn = v(vbn)
let vbc = v(vbc)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vdiff d0 d1 d2 d3 d4 d5 d6 d7 vbn vbc
.endc
.end

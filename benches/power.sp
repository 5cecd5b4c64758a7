sadtrim power: 32 periods of a full-scale sine near Nyquist at 10 MS/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 vref=0.5 trim=16 period=100n
.model codesource d_source(input_file="$ROOT/build/stimulus/power.vec")
.include macro_bench.spice

.control
save i(vavdd) i(vdvdd)
op
tran 2n 3.5u
* the sine's first code shows after the falling edge at 3 periods
meas tran avdd_current avg i(vavdd) from=300n to=3.5u
meas tran dvdd_current avg i(vdvdd) from=300n to=3.5u
let analog_mw = -avdd_current*vdd*1e3
let logic_uw = -dvdd_current*dvdd*1e6
print analog_mw logic_uw
.endc
.end

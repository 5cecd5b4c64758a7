sadtrim unit: unit-cell current at codes 0, 1 and 255, one mismatch sample, array as configured
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=0.5 trim=16
.include ../spice/sadtrim_array.spice
xarray outp outnarray vbn vbc 0 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18 sadtrim_array
.include unit_core.spice
.end

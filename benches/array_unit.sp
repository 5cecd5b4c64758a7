sadtrim array_unit: the array alone, unit-cell current at codes 0, 1 and 255, one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 trim=16 code=0
.param unit={500n*(62+trim)/78}
.include ../spice/sadtrim_array.spice

* outputs held near the level that the loads give at mid-scale, with an ammeter on outn
voutp outp 0 {vdd-0.25}
voutn outnsrc 0 {vdd-0.25}
vsense outnsrc outn 0

vavdd avdd 0 {vdd}

* VBN, VBC and VL from the bias generator, fed the trimmed current as the trim mirror would
.include ../build/xschem/sadtrim_bias.spice
ibias 0 vbn {16*unit}
xbias avdd 0 vbn vbc vl sadtrim_bias
.nodeset v(vbn)=0.85 v(vbc)=1.15 v(vl)=0.4

* switch gates at code 0, on at avdd and off at VL
.include code_gates.spice

xarray outp outn vbn vbc 0 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18 sadtrim_array

.control
set num_threads=1
* Codes 1 and 255 select their cells by alter (1 is on in code_gates.spice), because alterparam
* and reset would load and expand the whole circuit again for each code. The plots are
* destroyed before each op, so that a failed solve leaves no old point to be read.
* code, array current into outn, VBN and VBC at each operating point
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 0 $&current $&vbn $&vbc > unit.txt

destroy all
alter von0 dc = 1
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 1 $&current $&vbn $&vbc >> unit.txt

destroy all
foreach gate 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  alter von$gate dc = 1
end
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 255 $&current $&vbn $&vbc >> unit.txt
.endc
.end

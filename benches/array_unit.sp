sadtrim array_unit: the array alone, unit-cell current at codes 0, 1 and 255, one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 trim=16 code=0
.param unit={500n*(62+trim)/78}
.include ../spice/sadtrim_array.spice

* outputs held near the level that the loads give at mid-scale, with an ammeter on outn
voutp outp 0 {vdd-0.25}
voutn outnsrc 0 {vdd-0.25}
vsense outnsrc outn 0

* VBN: four units and their cascode as a diode, fed four units of the trimmed current
ivbn 0 vbn {4*unit}
xmc vbn vbc rs 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1a rs vbn m1 0 sky130_fd_pr__nfet_01v8 L=15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm1b m1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm2a rs vbn m2 0 sky130_fd_pr__nfet_01v8 L=15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm2b m2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm3a rs vbn m3 0 sky130_fd_pr__nfet_01v8 L=15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm3b m3 vbn 0 0 sky130_fd_pr__nfet_01v8 L=15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm4a rs vbn m4 0 sky130_fd_pr__nfet_01v8 L=15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm4b m4 vbn 0 0 sky130_fd_pr__nfet_01v8 L=15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* VBC: the weak diode of the bias generator, fed four units
ivbc 0 vbc {4*unit}
xmvbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.nodeset v(vbn)=0.85 v(vbc)=1.15

* switch gates at code 0, on at avdd
vavdd avdd 0 {vdd}
.include code_gates.spice

xarray outp outn vbn vbc 0 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18 sadtrim_array

.control
set num_threads=1
* Codes 1 and 255 switch gate sources on by alter, at avdd as code_gates.spice does, because
* alterparam and reset would load and expand the whole circuit again for each code. The plots are
* destroyed before each op, so that a failed solve leaves no old point to be read.
* code, array current into outn, VBN and VBC at each operating point
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 0 $&current $&vbn $&vbc > unit.txt

destroy all
alter von0 dc = @vavdd[dc]
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 1 $&current $&vbn $&vbc >> unit.txt

destroy all
foreach gate 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  alter von$gate dc = @vavdd[dc]
end
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 255 $&current $&vbn $&vbc >> unit.txt
.endc
.end

* sadtrim unit-cell bench body: reference chain, bias and loads at DC around the deck's array, one operating point a code
* The latches are left out: at DC they only set the switch gates, which static sources do here through 1 kOhm.

.include reference_chain.spice

* switch gates at code 0: binary cells 0 to 3, unary cells 4 to 18
.param code=0
.include code_gates.spice

* the array into the loads, with an ammeter on the outn side; the deck places the array on outnarray
vsense outn outnarray 0
xload avdd 0 outp outn sadtrim_load

* The outputs start near their mid-scale level, because with the off gates at VL gmin stepping from 0 V there
* failed in 40 of the 60 unit_schematic runs at tt and fell back to source stepping, up to 88 s a run. Each deck
* sets its own operating-point options.
.nodeset v(outp)={vdd-0.25} v(outn)={vdd-0.25}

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

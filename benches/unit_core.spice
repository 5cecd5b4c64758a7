* sadtrim unit-cell bench body: reference chain, bias and loads at DC around the deck's array, one operating point a code
* The latches are left out: at DC they only set the switch gates, which static sources do here through 1 kOhm.

.include reference_chain.spice

* switch gates for {code}: binary cells 0 to 3, unary cells 4 to 18
.param code=0
.include code_gates.spice

* the array into the loads, with an ammeter on the outn side; the deck places the array on outnarray
vsense outn outnarray 0
xload avdd 0 outp outn sadtrim_load

.control
set num_threads=1
* code, array current into outn, VBN and VBC at each operating point
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 0 $&current $&vbn $&vbc > unit.txt
alterparam code=1
reset
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 1 $&current $&vbn $&vbc >> unit.txt
alterparam code=255
reset
op
let current = i(vsense)
let vbn = v(vbn)
let vbc = v(vbc)
echo 255 $&current $&vbn $&vbc >> unit.txt
.endc

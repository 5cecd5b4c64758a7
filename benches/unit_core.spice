* sadtrim unit-cell bench body: reference chain, bias and loads at DC around the deck's array, one operating point a code
* The latches are left out: at DC they only set the switch gates, which static sources do here through 1 kOhm.

.include reference_chain.spice

* switch gates at code 0: binary cells 0 to 3, unary cells 4 to 18
.param code=0
.include code_gates.spice

* the array into the loads, with an ammeter on the outn side; the deck places the array on outnarray
vsense outn outnarray 0
xload avdd 0 outp outn sadtrim_load

* The first Newton attempt from the starting values failed in every run we read, so go straight to gmin stepping.
.option noopiter

* Gmin stepping by the default factor of 10 failed one step in six here, each after the default 50 iterations.
* Steps by a factor of 3 that stop at 10 iterations seldom fail, and reach the same points in a third of the iterations.
.option itl2=10 gminfactor=3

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

* sadtrim unit-cell bench body: reference chain, bias and loads at DC around the deck's array, one operating point a code
* The latches are left out: at DC they only set the switch gates, which static sources do here through 1 kOhm.

vavdd avdd 0 {vdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10k

* trim pins
vtrim0 trim0 0 {(trim-2*floor(trim/2))*vdd}
vtrim1 trim1 0 {(floor(trim/2)-2*floor(trim/4))*vdd}
vtrim2 trim2 0 {(floor(trim/4)-2*floor(trim/8))*vdd}
vtrim3 trim3 0 {(floor(trim/8)-2*floor(trim/16))*vdd}
vtrim4 trim4 0 {floor(trim/16)*vdd}

* reference chain and bias
* A DC solve from nothing can land on a state with the follower off and the loop railed, so the
* operating point starts from the bias levels of a working part.
.nodeset v(fb)=0.5 v(gate)=1.1 v(iin)=1.2 v(vbn)=0.78 v(vbc)=1.15 v(vl)=0.4
xota avdd 0 vref fb gate sadtrim_ota
xfollower iin gate fb 0 sadtrim_follower
xtrim avdd 0 iin trim4 trim3 trim2 trim1 trim0 vbn sadtrim_trim
xbias avdd 0 vbn vbc vl sadtrim_bias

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

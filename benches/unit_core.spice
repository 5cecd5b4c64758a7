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
* failed in 40 of the 60 unit_schematic runs at tt and fell back to source stepping, up to 88 s a run.
.nodeset v(outp)={vdd-0.25} v(outn)={vdd-0.25}

* Newton from the default device voltages missed the stiff nodes between the long unit sources and their
* cascodes, and the trim mirror input, which sits a pfet's gate voltage below avdd (0.69 V at ss_cold, 0.94 V
* at tt, 1.17 V at ff_hot) and not at the reference chain's 1.2 V. The operating points then fell back to gmin
* and source stepping, and at ff_hot in some runs to a transient. From these levels the first Newton attempt
* converges in about 18 iterations in most runs at tt and ff_hot. The later .nodeset of a node holds, and
* both array netlists name the sources src0 to src18.
.nodeset v(iin)={vdd-0.86}
.nodeset v(xarray.src0)=0.43 v(xarray.src1)=0.43 v(xarray.src2)=0.43 v(xarray.src3)=0.43 v(xarray.src4)=0.43
.nodeset v(xarray.src5)=0.43 v(xarray.src6)=0.43 v(xarray.src7)=0.43 v(xarray.src8)=0.43 v(xarray.src9)=0.43
.nodeset v(xarray.src10)=0.43 v(xarray.src11)=0.43 v(xarray.src12)=0.43 v(xarray.src13)=0.43 v(xarray.src14)=0.43
.nodeset v(xarray.src15)=0.43 v(xarray.src16)=0.43 v(xarray.src17)=0.43 v(xarray.src18)=0.43

* At ss_cold the first attempt still fails unless the OTA and trim nodes start at their exact levels, which
* move with the trim code. It stops after 50 iterations there, and gmin steps by a factor of 3 that stop at
* 10 iterations take about 240 iterations to the point, against about 980 with the default steps.
.option itl1=50 itl2=10 gminfactor=3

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

sadtrim trim_steps: trim mirror output at every trim code, reference chain and bias at DC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=0.5 trim=0
.include reference_chain.spice

* As in the unit decks, the first Newton attempt fails here, and short gmin steps by a factor of 3 converge.
.option noopiter itl2=10 gminfactor=3

.control
set num_threads=1
* The pins are set by alter, because alterparam and reset would expand the whole circuit again for
* every code. The plots are destroyed before each op, so that a failed solve leaves no old point.
op
echo > trim_steps.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let high = v(avdd)
  let level0 = high*(floor($code/1) - 2*floor($code/2))
  let level1 = high*(floor($code/2) - 2*floor($code/4))
  let level2 = high*(floor($code/4) - 2*floor($code/8))
  let level3 = high*(floor($code/8) - 2*floor($code/16))
  let level4 = high*(floor($code/16) - 2*floor($code/32))
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  destroy all
  op
  let current = i(vtrimout)
  let vbn = v(vbn)
  let vbc = v(vbc)
  echo $code $&current $&vbn $&vbc >> trim_steps.txt
end
.endc
.end

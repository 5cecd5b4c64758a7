* sadtrim bench fixture: supplies, reference, trim pins, reference chain and bias at DC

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
xtrim avdd 0 iin trim4 trim3 trim2 trim1 trim0 trimout sadtrim_trim
vtrimout trimout vbn 0
xbias avdd 0 vbn vbc vl sadtrim_bias

* sadtrim top level
.include sadtrim_array.spice
.include sadtrim_latchbank.spice

.subckt sadtrim avdd dvdd vss vref clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 outp outn

* reference chain
xota avdd vss vref fb gate sadtrim_ota
xfollower iin gate fb vss sadtrim_follower
xtrim avdd vss iin trim4 trim3 trim2 trim1 trim0 vbn sadtrim_trim
xbias avdd vss vbn vbc vl sadtrim_bias

* register and decoder on dvdd
xlogic dvdd vss clk rst_n d7 d6 d5 d4 d3 d2 d1 d0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 sadtrim_logic

* retiming and switch drivers on avdd
xlatches avdd vss vl clk rst_n b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18
+ sadtrim_latchbank

* array and loads
xarray outp outn vbn vbc vss on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18
+ sadtrim_array
xload avdd vss outp outn sadtrim_load

* estimated wire loads of the routes between blocks, 0.15 fF/um over the lengths of the README's floorplan
cfb fb vss 4.5f
cgate gate vss 4.5f
ciin iin vss 4.5f
cvbn vbn vss 9f
cvbc vbc vss 9f
cvl vl vss 63f
cclk clk vss 7.5f
coutp outp vss 22.5f
coutn outn vss 22.5f
con0 on0 vss 6f
conb0 onb0 vss 6f
con1 on1 vss 6f
conb1 onb1 vss 6f
con2 on2 vss 6f
conb2 onb2 vss 6f
con3 on3 vss 6f
conb3 onb3 vss 6f
con4 on4 vss 6f
conb4 onb4 vss 6f
con5 on5 vss 6f
conb5 onb5 vss 6f
con6 on6 vss 6f
conb6 onb6 vss 6f
con7 on7 vss 6f
conb7 onb7 vss 6f
con8 on8 vss 6f
conb8 onb8 vss 6f
con9 on9 vss 6f
conb9 onb9 vss 6f
con10 on10 vss 6f
conb10 onb10 vss 6f
con11 on11 vss 6f
conb11 onb11 vss 6f
con12 on12 vss 6f
conb12 onb12 vss 6f
con13 on13 vss 6f
conb13 onb13 vss 6f
con14 on14 vss 6f
conb14 onb14 vss 6f
con15 on15 vss 6f
conb15 onb15 vss 6f
con16 on16 vss 6f
conb16 onb16 vss 6f
con17 on17 vss 6f
conb17 onb17 vss 6f
con18 on18 vss 6f
conb18 onb18 vss 6f
.ends sadtrim

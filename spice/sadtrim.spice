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
xlatches avdd vss vl clk b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18
+ sadtrim_latchbank

* array and loads
xarray outp outn vbn vbc vss on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18
+ sadtrim_array
xload avdd vss outp outn sadtrim_load
.ends sadtrim

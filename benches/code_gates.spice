* sadtrim bench switch gates for {code}, each at avdd or VL through 1 kOhm
* Waiver: these ideal sources stand in for the latch drivers, which the specification does not allow,
* so that the unit, array_unit and trim-spread decks and the model's array block solve the array at DC
* alone. They hold each gate at the level that the drivers settle to, avdd on and VL off, and the
* function bench's switch_gate_level rows hold the drivers' settled gates within 3 mV of those levels
* at every corner. VL comes from the deck's bias block and carries no driver load here.
* von0 to von18 select the cells (0 off, 1 on), and the unit decks switch them by name with alter.
.param u=floor(code/16)
von0 sel0 0 {code-2*floor(code/2)}
von1 sel1 0 {floor(code/2)-2*floor(code/4)}
von2 sel2 0 {floor(code/4)-2*floor(code/8)}
von3 sel3 0 {floor(code/8)-2*floor(code/16)}
von4 sel4 0 {min(max(u-0,0),1)}
von5 sel5 0 {min(max(u-1,0),1)}
von6 sel6 0 {min(max(u-2,0),1)}
von7 sel7 0 {min(max(u-3,0),1)}
von8 sel8 0 {min(max(u-4,0),1)}
von9 sel9 0 {min(max(u-5,0),1)}
von10 sel10 0 {min(max(u-6,0),1)}
von11 sel11 0 {min(max(u-7,0),1)}
von12 sel12 0 {min(max(u-8,0),1)}
von13 sel13 0 {min(max(u-9,0),1)}
von14 sel14 0 {min(max(u-10,0),1)}
von15 sel15 0 {min(max(u-11,0),1)}
von16 sel16 0 {min(max(u-12,0),1)}
von17 sel17 0 {min(max(u-13,0),1)}
von18 sel18 0 {min(max(u-14,0),1)}

* on gates, then their complements
bon0 gon0 0 v = v(vl) + v(sel0)*(v(avdd) - v(vl))
bon1 gon1 0 v = v(vl) + v(sel1)*(v(avdd) - v(vl))
bon2 gon2 0 v = v(vl) + v(sel2)*(v(avdd) - v(vl))
bon3 gon3 0 v = v(vl) + v(sel3)*(v(avdd) - v(vl))
bon4 gon4 0 v = v(vl) + v(sel4)*(v(avdd) - v(vl))
bon5 gon5 0 v = v(vl) + v(sel5)*(v(avdd) - v(vl))
bon6 gon6 0 v = v(vl) + v(sel6)*(v(avdd) - v(vl))
bon7 gon7 0 v = v(vl) + v(sel7)*(v(avdd) - v(vl))
bon8 gon8 0 v = v(vl) + v(sel8)*(v(avdd) - v(vl))
bon9 gon9 0 v = v(vl) + v(sel9)*(v(avdd) - v(vl))
bon10 gon10 0 v = v(vl) + v(sel10)*(v(avdd) - v(vl))
bon11 gon11 0 v = v(vl) + v(sel11)*(v(avdd) - v(vl))
bon12 gon12 0 v = v(vl) + v(sel12)*(v(avdd) - v(vl))
bon13 gon13 0 v = v(vl) + v(sel13)*(v(avdd) - v(vl))
bon14 gon14 0 v = v(vl) + v(sel14)*(v(avdd) - v(vl))
bon15 gon15 0 v = v(vl) + v(sel15)*(v(avdd) - v(vl))
bon16 gon16 0 v = v(vl) + v(sel16)*(v(avdd) - v(vl))
bon17 gon17 0 v = v(vl) + v(sel17)*(v(avdd) - v(vl))
bon18 gon18 0 v = v(vl) + v(sel18)*(v(avdd) - v(vl))
bonb0 gonb0 0 v = v(avdd) - v(sel0)*(v(avdd) - v(vl))
bonb1 gonb1 0 v = v(avdd) - v(sel1)*(v(avdd) - v(vl))
bonb2 gonb2 0 v = v(avdd) - v(sel2)*(v(avdd) - v(vl))
bonb3 gonb3 0 v = v(avdd) - v(sel3)*(v(avdd) - v(vl))
bonb4 gonb4 0 v = v(avdd) - v(sel4)*(v(avdd) - v(vl))
bonb5 gonb5 0 v = v(avdd) - v(sel5)*(v(avdd) - v(vl))
bonb6 gonb6 0 v = v(avdd) - v(sel6)*(v(avdd) - v(vl))
bonb7 gonb7 0 v = v(avdd) - v(sel7)*(v(avdd) - v(vl))
bonb8 gonb8 0 v = v(avdd) - v(sel8)*(v(avdd) - v(vl))
bonb9 gonb9 0 v = v(avdd) - v(sel9)*(v(avdd) - v(vl))
bonb10 gonb10 0 v = v(avdd) - v(sel10)*(v(avdd) - v(vl))
bonb11 gonb11 0 v = v(avdd) - v(sel11)*(v(avdd) - v(vl))
bonb12 gonb12 0 v = v(avdd) - v(sel12)*(v(avdd) - v(vl))
bonb13 gonb13 0 v = v(avdd) - v(sel13)*(v(avdd) - v(vl))
bonb14 gonb14 0 v = v(avdd) - v(sel14)*(v(avdd) - v(vl))
bonb15 gonb15 0 v = v(avdd) - v(sel15)*(v(avdd) - v(vl))
bonb16 gonb16 0 v = v(avdd) - v(sel16)*(v(avdd) - v(vl))
bonb17 gonb17 0 v = v(avdd) - v(sel17)*(v(avdd) - v(vl))
bonb18 gonb18 0 v = v(avdd) - v(sel18)*(v(avdd) - v(vl))

ron0 gon0 on0 1k
ron1 gon1 on1 1k
ron2 gon2 on2 1k
ron3 gon3 on3 1k
ron4 gon4 on4 1k
ron5 gon5 on5 1k
ron6 gon6 on6 1k
ron7 gon7 on7 1k
ron8 gon8 on8 1k
ron9 gon9 on9 1k
ron10 gon10 on10 1k
ron11 gon11 on11 1k
ron12 gon12 on12 1k
ron13 gon13 on13 1k
ron14 gon14 on14 1k
ron15 gon15 on15 1k
ron16 gon16 on16 1k
ron17 gon17 on17 1k
ron18 gon18 on18 1k
ronb0 gonb0 onb0 1k
ronb1 gonb1 onb1 1k
ronb2 gonb2 onb2 1k
ronb3 gonb3 onb3 1k
ronb4 gonb4 onb4 1k
ronb5 gonb5 onb5 1k
ronb6 gonb6 onb6 1k
ronb7 gonb7 onb7 1k
ronb8 gonb8 onb8 1k
ronb9 gonb9 onb9 1k
ronb10 gonb10 onb10 1k
ronb11 gonb11 onb11 1k
ronb12 gonb12 onb12 1k
ronb13 gonb13 onb13 1k
ronb14 gonb14 onb14 1k
ronb15 gonb15 onb15 1k
ronb16 gonb16 onb16 1k
ronb17 gonb17 onb17 1k
ronb18 gonb18 onb18 1k

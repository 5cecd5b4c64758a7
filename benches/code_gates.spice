* sadtrim bench switch gates for {code}, static levels from avdd through 1 kOhm
* Waiver: these ideal sources stand in for the latch drivers, against the specification's rule, so that
* the unit, array_unit and trim-spread decks and the model's array block solve the array at DC alone. An
* off gate sits at 0 V here, not at VL as the drivers hold it. No row guards this yet, and signoff/pending
* says so.
* The unit decks switch von0 to von18 by name with alter, so keep their names.
.param u=floor(code/16)
von0 gon0 0 {(code-2*floor(code/2))*vdd}
von1 gon1 0 {(floor(code/2)-2*floor(code/4))*vdd}
von2 gon2 0 {(floor(code/4)-2*floor(code/8))*vdd}
von3 gon3 0 {(floor(code/8)-2*floor(code/16))*vdd}
von4 gon4 0 {min(max(u-0,0),1)*vdd}
von5 gon5 0 {min(max(u-1,0),1)*vdd}
von6 gon6 0 {min(max(u-2,0),1)*vdd}
von7 gon7 0 {min(max(u-3,0),1)*vdd}
von8 gon8 0 {min(max(u-4,0),1)*vdd}
von9 gon9 0 {min(max(u-5,0),1)*vdd}
von10 gon10 0 {min(max(u-6,0),1)*vdd}
von11 gon11 0 {min(max(u-7,0),1)*vdd}
von12 gon12 0 {min(max(u-8,0),1)*vdd}
von13 gon13 0 {min(max(u-9,0),1)*vdd}
von14 gon14 0 {min(max(u-10,0),1)*vdd}
von15 gon15 0 {min(max(u-11,0),1)*vdd}
von16 gon16 0 {min(max(u-12,0),1)*vdd}
von17 gon17 0 {min(max(u-13,0),1)*vdd}
von18 gon18 0 {min(max(u-14,0),1)*vdd}
ron0 gon0 on0 1k
eonb0 gonb0 0 avdd gon0 1
ron1 gon1 on1 1k
eonb1 gonb1 0 avdd gon1 1
ron2 gon2 on2 1k
eonb2 gonb2 0 avdd gon2 1
ron3 gon3 on3 1k
eonb3 gonb3 0 avdd gon3 1
ron4 gon4 on4 1k
eonb4 gonb4 0 avdd gon4 1
ron5 gon5 on5 1k
eonb5 gonb5 0 avdd gon5 1
ron6 gon6 on6 1k
eonb6 gonb6 0 avdd gon6 1
ron7 gon7 on7 1k
eonb7 gonb7 0 avdd gon7 1
ron8 gon8 on8 1k
eonb8 gonb8 0 avdd gon8 1
ron9 gon9 on9 1k
eonb9 gonb9 0 avdd gon9 1
ron10 gon10 on10 1k
eonb10 gonb10 0 avdd gon10 1
ron11 gon11 on11 1k
eonb11 gonb11 0 avdd gon11 1
ron12 gon12 on12 1k
eonb12 gonb12 0 avdd gon12 1
ron13 gon13 on13 1k
eonb13 gonb13 0 avdd gon13 1
ron14 gon14 on14 1k
eonb14 gonb14 0 avdd gon14 1
ron15 gon15 on15 1k
eonb15 gonb15 0 avdd gon15 1
ron16 gon16 on16 1k
eonb16 gonb16 0 avdd gon16 1
ron17 gon17 on17 1k
eonb17 gonb17 0 avdd gon17 1
ron18 gon18 on18 1k
eonb18 gonb18 0 avdd gon18 1
* complementary gates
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

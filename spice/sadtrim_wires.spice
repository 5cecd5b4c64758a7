* sadtrim estimated wire loads of the array, until it is drawn and extracted
* Estimates for a 16 x 16 matrix of about 80 um x 330 um, routed in met2 and met3 at about 0.15 fF/um.
.subckt sadtrim_wires outp outn vbn vbc vss on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18

* output and bias lines across the array
cwoutp outp vss 150f
cwoutn outn vss 150f
cwvbn vbn vss 400f
cwvbc vbc vss 200f

* switch gate lines from the latch bank
cwon0 on0 vss 15f
cwonb0 onb0 vss 15f
cwon1 on1 vss 15f
cwonb1 onb1 vss 15f
cwon2 on2 vss 15f
cwonb2 onb2 vss 15f
cwon3 on3 vss 15f
cwonb3 onb3 vss 15f
cwon4 on4 vss 15f
cwonb4 onb4 vss 15f
cwon5 on5 vss 15f
cwonb5 onb5 vss 15f
cwon6 on6 vss 15f
cwonb6 onb6 vss 15f
cwon7 on7 vss 15f
cwonb7 onb7 vss 15f
cwon8 on8 vss 15f
cwonb8 onb8 vss 15f
cwon9 on9 vss 15f
cwonb9 onb9 vss 15f
cwon10 on10 vss 15f
cwonb10 onb10 vss 15f
cwon11 on11 vss 15f
cwonb11 onb11 vss 15f
cwon12 on12 vss 15f
cwonb12 onb12 vss 15f
cwon13 on13 vss 15f
cwonb13 onb13 vss 15f
cwon14 on14 vss 15f
cwonb14 onb14 vss 15f
cwon15 on15 vss 15f
cwonb15 onb15 vss 15f
cwon16 on16 vss 15f
cwonb16 onb16 vss 15f
cwon17 on17 vss 15f
cwonb17 onb17 vss 15f
cwon18 on18 vss 15f
cwonb18 onb18 vss 15f
.ends sadtrim_wires

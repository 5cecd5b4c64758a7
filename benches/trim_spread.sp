sadtrim trim_spread: full scale at the pins for each measured trim code, one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vref=0.5 trim=0 code=0
.include ../spice/sadtrim_array.spice

.include reference_chain.spice

* static switch gates for {code}
.include code_gates.spice

* tester: outn held at avdd through the ammeter, outp on its load
xarray outp outn vbn vbc 0 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 onb8 onb9 onb10 onb11 onb12 onb13 onb14 onb15 onb16 onb17 onb18 sadtrim_array
vammeter avdd outn 0
xload avdd 0 outp outn sadtrim_load

.control
set num_threads=1
* trim code, input code, ammeter current, VBN and VBC at each operating point
echo trim code current vbn vbc > spread.txt
foreach setting 0 1 2 4 8 16 24 31
  foreach input 0 255
    alterparam trim=$setting
    alterparam code=$input
    reset
    * a failed solve must not leave the previous point to be read again
    destroy all
    op
    let current = i(vammeter)
    let vbn = v(vbn)
    let vbc = v(vbc)
    echo $setting $input $&current $&vbn $&vbc >> spread.txt
  end
end
.endc
.end

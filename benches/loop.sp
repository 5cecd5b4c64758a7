sadtrim V-I converter loop gain, broken between sadtrim_ota and sadtrim_follower
.param vdd=1.8 vref=0.5 trim=16
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sadtrim_array.spice

* supply and reference
Vavdd avdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10k

xota avdd 0 vref fb ota_out sadtrim_ota
xfollower iref gate fb 0 sadtrim_follower

* loop break, closed at DC and open at AC
Lbreak ota_out gate 1T
Cinject gate inject 1T
Vinject inject 0 dc 0 ac 1

* The OTA output keeps its load at AC: a copy of the follower, its drain following iref
xcopy copy_drain ota_out copy_fb 0 sadtrim_follower
ecopy copy_drain 0 iref 0 1

* next stages: trim mirror at the corner's trim code, bias, and the array's gates on VBN and VBC
vtrim0 trim0 0 {(trim-2*floor(trim/2))*vdd}
vtrim1 trim1 0 {(floor(trim/2)-2*floor(trim/4))*vdd}
vtrim2 trim2 0 {(floor(trim/4)-2*floor(trim/8))*vdd}
vtrim3 trim3 0 {(floor(trim/8)-2*floor(trim/16))*vdd}
vtrim4 trim4 0 {floor(trim/16)*vdd}
xtrim avdd 0 iref trim4 trim3 trim2 trim1 trim0 vbn sadtrim_trim
xbias avdd 0 vbn vbc vl sadtrim_bias
xarray avdd avdd vbn vbc 0 vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl vl
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd sadtrim_array

.control
set num_threads=1
op
let vbn = v(vbn)
let vbc = v(vbc)
echo $&vbn $&vbc > bias.txt
ac dec 50 1 1G

let loop_gain = -v(ota_out)/v(gate)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let logf = log10(real(frequency))

* first fall through 0 dB
let n = length(gain_db)
let k = 0
let found = 0
while k < n - 1
  if found = 0
    if gain_db[k] >= 0
      if gain_db[k+1] < 0
        let found = 1
        let kc = k
      end
    end
  end
  let k = k + 1
end

if found = 0
  echo "Error: the loop gain has no unity-gain crossing between 1 Hz and 1 GHz"
  quit 1
end

let t = gain_db[kc]/(gain_db[kc] - gain_db[kc+1])
let phase_at_unity = phase_deg[kc] + t*(phase_deg[kc+1] - phase_deg[kc])
let phase_margin_deg = 180 + phase_at_unity
* phase at 1 Hz and margin, for the sign check in sadtrim.post
let phase_dc_deg = phase_deg[0]
echo $&phase_dc_deg $&phase_margin_deg > loop.txt
print phase_margin_deg
quit 0
.endc
.end

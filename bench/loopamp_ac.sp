loop amplifier open-loop response, offset, swing, slew and power-down

.param headroom=0.4
.param vtarget=0.9

* bias block feeding the amplifier, other outputs on diodes
vsupply_bias vdd_bias 0 {vdd}
vpd pd 0 pwl(0 0 130u 0 130.02u {vdd})
xbias pd ib_vtoi ib_pdet vbias vdd_bias 0 bias
xload_vtoi ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pdet ib_pdet ib_pdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier on its own supply, so its current is read alone
vsupply vdd 0 {vdd}
xamp inp inn out pd 0 0 vbias vdd 0 loopamp

* vtune load: observation pin and the v-to-i gate
cload out 0 10p
xload_gate 0 out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential drive through the detector's output resistance
vcommon common 0 {vdd - headroom}
vdiff diff 0 dc 0 ac 1 pwl(0 0 2u 0 2.02u 0.15 60u 0.15 60.02u -0.15 120u -0.15 120.02u 0.15)
edrive_p drive_p 0 value={v(common) + 0.5 * v(diff)}
rin_p drive_p inp 20k

* a slow servo on inn holds out at vtarget; it is open above 1 mHz and
* frozen during the transient, and switched off for the dc sweep
vservo servo_on 0 1
rservo out out_slow 1g
cservo out_slow 0 1
edrive_n drive_n 0 value={v(common) - 0.5 * v(diff) + v(servo_on) * (v(out_slow) - vtarget)}
rin_n drive_n inn 20k

.options method=gear

.control
save v(vdd) v(out) v(inp) v(inn) v(diff) i(vsupply) i(vsupply_bias)

* operating point at vtarget: systematic offset and power
op
let offset_mv = 1e3 * (v(inn) - v(inp))
let amp_power_uw = -1e6 * i(vsupply) * v(vdd)
let bias_power_uw = -1e6 * i(vsupply_bias) * v(vdd)
echo "offset_mv = $&offset_mv"
echo "amp_power_uw = $&amp_power_uw"
echo "bias_power_uw = $&bias_power_uw"

* open-loop response, differential input to out
ac dec 20 1m 100meg
let gain = v(out) / v(diff)
let gain_mag = mag(gain)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"

* integrator unity-gain frequency, read at 2 kHz where the response integrates
let at_2k = -1
meas ac at_2k find gain_mag at=2k
if at_2k < 0
  echo "gain at 2 kHz not found"
  quit 1
end
let fu_khz = 2 * at_2k
echo "fu_khz = $&fu_khz"

* zero: the phase lead peaks between the zero and the second stage's pole, which sit close
* enough that the phase does not reach -45 degrees; the peak and its frequency are printed
let phase_peak = -1000
meas ac phase_peak max phase_deg from=1e3 to=1e6
if phase_peak < -180
  echo "phase peak not found"
  quit 1
end
let fpeak = -1
let near_peak = phase_peak - 0.05
meas ac fpeak when phase_deg=near_peak rise=1
if fpeak < 1
  echo "phase peak frequency not found"
  quit 1
end
let fpeak_khz = fpeak / 1e3
echo "phase_peak_deg = $&phase_peak"
echo "phase_peak_khz = $&fpeak_khz"
let at_200k = -1
meas ac at_200k find gain_mag at=200k
if at_200k < 0
  echo "gain at 200 kHz not found"
  quit 1
end
echo "flat_gain = $&at_200k"

* unity-gain follower: its loop gain is the open-loop gain
let fcross = -1
meas ac fcross when gain_db=0 fall=last
if fcross < 1
  echo "crossover not found"
  quit 1
end
let pcross = -1000
meas ac pcross find phase_deg at=fcross
if pcross < -360
  echo "crossover phase not found"
  quit 1
end
let phase_margin_deg = 180 + pcross
let fcross_mhz = fcross / 1e6
echo "fcross_mhz = $&fcross_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* linear slew with +-0.15 V across the inputs, below the acquisition threshold, then power-down; rz and cc settle for
* 58 us before the supply current is read (pd rises at 130 us)
tran 20n 190u
let slew_up_start = -1
let slew_up_end = -1
let slew_down_start = -1
let slew_down_end = -1
let pd_time = -1
meas tran slew_up_start when v(out)=1.05 rise=1 from=2u
meas tran slew_up_end when v(out)=1.25 rise=1 from=2u
meas tran slew_down_start when v(out)=1.1 fall=1 from=60u
meas tran slew_down_end when v(out)=0.9 fall=1 from=60u
meas tran pd_time when v(out)=0.1 fall=last
if slew_up_end < slew_up_start
  echo "rising ramp not found"
  quit 1
end
if slew_down_end < slew_down_start
  echo "falling ramp not found"
  quit 1
end
if pd_time < 130e-6
  echo "power-down pull not found"
  quit 1
end
let slew_up_mv_us = 0.2 / (slew_up_end - slew_up_start) / 1e3
let slew_down_mv_us = 0.2 / (slew_down_end - slew_down_start) / 1e3
let pd_pull_ns = (pd_time - 130.01e-6) * 1e9
let pd_out_mv = 1e3 * v(out)[length(time) - 1]
let pd_supply_na = -1e9 * i(vsupply)[length(time) - 1]
echo "slew_up_mv_us = $&slew_up_mv_us"
echo "slew_down_mv_us = $&slew_down_mv_us"
echo "pd_pull_ns = $&pd_pull_ns"
echo "pd_out_mv = $&pd_out_mv"
echo "pd_supply_na = $&pd_supply_na"

* dc gain at both ends of the output range, servo off; the sweep is wide enough for the 41 mV
* offset at ff, 1.62 V and 85 C
alter vservo dc=0
dc vdiff -100m 100m 20u
let slope = deriv(v(out))
let low_end = 0.2
let high_end = v(vdd)[0] - 0.3
let gain_low = -1
let gain_high = -1
meas dc gain_low find slope when v(out)=$&low_end cross=1
meas dc gain_high find slope when v(out)=$&high_end cross=1
if gain_low < 1
  echo "low end not reached"
  quit 1
end
if gain_high < 1
  echo "high end not reached"
  quit 1
end
let gain_low_end_db = db(gain_low)
let gain_high_end_db = db(gain_high)
echo "gain_low_end_db = $&gain_low_end_db"
echo "gain_high_end_db = $&gain_high_end_db"
* acquisition slew with +-0.65 V across the inputs, near the detector's full scale
alter vservo dc=1
alter @vdiff[pwl] = [ 0 0 2u 0 2.02u 0.65 40u 0.65 40.02u -0.65 80u -0.65 ]
tran 20n 80u
let acq_up_start = -1
let acq_up_end = -1
let acq_down_start = -1
let acq_down_end = -1
meas tran acq_up_start when v(out)=1.05 rise=1 from=2u
meas tran acq_up_end when v(out)=1.25 rise=1 from=2u
meas tran acq_down_start when v(out)=1.1 fall=1 from=40u
meas tran acq_down_end when v(out)=0.9 fall=1 from=40u
if acq_up_end < acq_up_start
  echo "rising acquisition ramp not found"
  quit 1
end
if acq_down_end < acq_down_start
  echo "falling acquisition ramp not found"
  quit 1
end
let acq_slew_up_mv_us = 0.2 / (acq_up_end - acq_up_start) / 1e3
let acq_slew_down_mv_us = 0.2 / (acq_down_end - acq_down_start) / 1e3
echo "acq_slew_up_mv_us = $&acq_slew_up_mv_us"
echo "acq_slew_down_mv_us = $&acq_slew_down_mv_us"
.endc
.end

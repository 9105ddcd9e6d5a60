pdetmm: phase detector offset, gain and far-off-tune output

.param fref=2e6 ahp=15m phase=90
.csparam fref={fref}

vsupply vdd 0 {vdd}
ibias vdd vbias 5u

* reference: 200 mV peak differential, 1 kohm per side, coupled like the input network
vrefp refp_src 0 dc 0 sin(0 100m {fref} 0 0 0)
vrefn refn_src 0 dc 0 sin(0 -100m {fref} 0 0 0)
rsource_p refp_src refp_r 1k
rsource_n refn_src refn_r 1k
xcouple_p refp_r refp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcouple_n refn_r refn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrefbias_p refp vcm 0 sky130_fd_pr__res_high_po_0p35 l=700
xrefbias_n refn vcm 0 sky130_fd_pr__res_high_po_0p35 l=700
vcm vcm 0 1.35

* hp: sine on 1.35 V through an integrator-like output impedance, leading by phase
vhpp hpp_src 0 dc 1.35 sin(1.35 {ahp/2} {fref} 0 0 {phase})
vhpn hpn_src 0 dc 1.35 sin(1.35 {-ahp/2} {fref} 0 0 {phase})
rhp_p hpp_src hpp 15k
rhp_n hpn_src hpn 15k

xdut refp refn hpp hpn outp outn vbias vdd 0 pdet

* loop amplifier input pair as the load, about 50 fF per gate
xload_p vdd outp load_tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n vdd outn load_tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
iload load_tail 0 2u

* Tighten reltol, since the default leaves millivolt errors on the 1.5 V outputs.
.options reltol=1e-4

.control
save v(outp) v(outn) v(refp) v(refn) v(hpp) v(hpn)

* average over 20 reference periods after 5 us of settling
let t_start = 5u
let t_stop = t_start + 20/fref
let t_end = t_stop + 0.2u
set t_start = "$&t_start"
set t_stop = "$&t_stop"
set t_end = "$&t_end"

* Three phases around 90 degrees. The source networks shift the phase by about
* 1.6 degrees, so the lead is taken between the fundamentals at the pins.
set runs = ( 80 90 100 )
set index = 0
foreach p $runs
  alterparam phase=$p
  reset
  tran 2n $t_end 0 10n
  if time[length(time) - 1] < $t_stop
    echo "pdetmm: transient stopped early at phase $p"
    quit 1
  end
  let out = v(outp) - v(outn)
  let wt = 2 * pi * fref * time
  let ref = v(refp) - v(refn)
  let hp = v(hpp) - v(hpn)
  let ref_s = ref * sin(wt)
  let ref_c = ref * cos(wt)
  let hp_s = hp * sin(wt)
  let hp_c = hp * cos(wt)
  meas tran out_int integ out from=$t_start to=$t_stop
  let out_avg = out_int / ($t_stop - $t_start)
  meas tran ref_si integ ref_s from=$t_start to=$t_stop
  meas tran ref_ci integ ref_c from=$t_start to=$t_stop
  meas tran hp_si integ hp_s from=$t_start to=$t_stop
  meas tran hp_ci integ hp_c from=$t_start to=$t_stop
  let lead = 180 / pi * ph((hp_si + j(hp_ci)) / (ref_si + j(ref_ci)))
  let index = $index + 1
  set index = "$&index"
  set out_$index = "$&out_avg"
  set lead_$index = "$&lead"
  echo "pdetmm: phase $p lead at pins $&lead deg, output $&out_avg V"
end

* straight-line fit over the three points
let x_mean = ($lead_1 + $lead_2 + $lead_3) / 3
let y_mean = ($out_1 + $out_2 + $out_3) / 3
let dx_1 = $lead_1 - x_mean
let dx_2 = $lead_2 - x_mean
let dx_3 = $lead_3 - x_mean
let sxy = dx_1 * ($out_1 - y_mean) + dx_2 * ($out_2 - y_mean) + dx_3 * ($out_3 - y_mean)
let sxx = dx_1 * dx_1 + dx_2 * dx_2 + dx_3 * dx_3
let slope = sxy / sxx
if slope >= 0
  echo "pdetmm: detector slope has the wrong sign"
  quit 1
end
* a positive error puts the detector zero beyond 90 degrees of hp lead
let out_90 = y_mean + slope * (90 - x_mean)
let phase_err_deg = -out_90 / slope
let kpd_v_per_rad = -slope * 180 / pi
set phase_err_deg = "$&phase_err_deg"
set kpd_v_per_rad = "$&kpd_v_per_rad"

* far below the reference: 0.7 mV on hp at 45 degrees lead
alterparam phase=45
alterparam ahp=0.7m
reset
tran 2n $t_end 0 10n
if time[length(time) - 1] < $t_stop
  echo "pdetmm: transient stopped early in the small-signal run"
  quit 1
end
let out = v(outp) - v(outn)
meas tran small_int integ out from=$t_start to=$t_stop
let small_out_v = small_int / ($t_stop - $t_start)

echo "phase_err_deg = $phase_err_deg"
echo "kpd_v_per_rad = $kpd_v_per_rad"
echo "small_out_v = $&small_out_v"
.endc

.end

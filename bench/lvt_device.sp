LVT unit device: calibration current, square-law parameters, noise and mismatch at the design overdrive
.param lunit=7 wunit=0.72 vsrc=0.15 kov=0.247

* diode-connected device, source at the tail-drain level of the integrator
vsource src 0 {vsrc}
ibias 0 gate dc 2u ac 1
xdev gate gate src 0 sky130_fd_pr__nfet_01v8_lvt w={wunit} l={lunit} ad={0.29*wunit} as={0.29*wunit} pd={2*wunit+0.58} ps={2*wunit+0.58}

* design overdrive and kT in units of 1e-23 J, read back in the control block
bdesign design 0 v='{kov}*{vdd}'
bkt kt 0 v='1.380649*(temper + 273.15)'
vlength length 0 dc {lunit}
vwidth width 0 dc {wunit}
rlength length 0 1meg
rwidth width 0 1meg

.control
op
let value = v(design)
set target = $&value
let value = @vlength[dc]
set lum = $&value
let value = @vwidth[dc]
set wum = $&value

* bisect the device current for 2Id/gm at the design overdrive, on a log scale
set low = 0.05e-6
set high = 50e-6
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let mid = sqrt($low*$high)
  set middle = $&mid
  alter ibias dc = $middle
  op
  let vov = 2*@m.xdev.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdev.msky130_fd_pr__nfet_01v8_lvt[gm]
  if vov > $target
    set high = $middle
  else
    set low = $middle
  end
end
let mid = sqrt($low*$high)
set middle = $&mid
alter ibias dc = $middle
op

let id = @m.xdev.msky130_fd_pr__nfet_01v8_lvt[id]
let gm = @m.xdev.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds = @m.xdev.msky130_fd_pr__nfet_01v8_lvt[gds]
let vth = @m.xdev.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat = @m.xdev.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cgg = @m.xdev.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cdd = @m.xdev.msky130_fd_pr__nfet_01v8_lvt[cdd]
let vgs = v(gate) - v(src)
let vov = 2*id/gm
let lambda = gds/id
set gmunit = $&gm

* square-law mobility with the model's oxide capacitance (toxe 4.148 nm)
let cox = 3.9*8.854e-12/4.148e-9
let mu_cm2 = 1e4*2*id*$lum/(cox*$wum*vov^2)

let ical_ua = 2e6*id
let vov_mv = 1000*vov
let vgs_mv = 1000*vgs
let vth_mv = 1000*vth
let vdsat_mv = 1000*vdsat
let gm_us = 1e6*gm
let theta_um_per_v = lambda*$lum
let gain = gm/gds
let cgg_ff = 1e15*cgg
let cdd_ff = 1e15*cdd
let kt = 1e-23*v(kt)
set thermal = $&kt
echo "ical_ua = $&ical_ua"
echo "vov_mv = $&vov_mv"
echo "vgs_mv = $&vgs_mv"
echo "vth_mv = $&vth_mv"
echo "vdsat_mv = $&vdsat_mv"
echo "gm_us = $&gm_us"
echo "lambda_per_v = $&lambda"
echo "theta_um_per_v = $&theta_um_per_v"
echo "intrinsic_gain = $&gain"
echo "mu_cm2_per_vs = $&mu_cm2"
echo "cgg_ff = $&cgg_ff"
echo "cdd_ff = $&cdd_ff"

* The input-referred current of the diode is its drain-current noise, so the gate pole does not
* shape the ratio. 20 MHz stands for the white floor.
noise v(gate) ibias dec 10 1e5 1e8
setplot previous
let at100k = inoise_spectrum[0]/$gmunit
let at2m = inoise_spectrum[13]/$gmunit
let at20m = inoise_spectrum[23]/$gmunit
let ratio = at2m/at20m
let floor_nv = 1e9*at20m
let low_nv = 1e9*at100k
let noise_nv = 1e9*at2m
let gamma = (at20m^2)*$gmunit/(4*$thermal)
echo "noise_100khz_nv_per_rthz = $&low_nv"
echo "noise_2mhz_nv_per_rthz = $&noise_nv"
echo "noise_20mhz_nv_per_rthz = $&floor_nv"
echo "flicker_ratio_2m_20m = $&ratio"
echo "gamma_20mhz = $&gamma"
.endc
.end

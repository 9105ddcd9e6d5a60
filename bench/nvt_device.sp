Native NMOS unit: operating point, drain-current noise and mismatch at the pair's current
.param iunit=1.2u lunit=8 wunit=1 vsrc=0.2

* diode-connected device, source at the tail-drain level of the integrator
vsource src 0 {vsrc}
ibias 0 gate dc {iunit} ac 1

* kT in units of 1e-23 J, for the thermal-noise reference
bkt kt 0 v='1.380649*(temper + 273.15)'
xdev gate gate src 0 sky130_fd_pr__nfet_05v0_nvt w={wunit} l={lunit} ad={0.29*wunit} as={0.29*wunit} pd={2*wunit+0.58} ps={2*wunit+0.58}

.control
op
let vgs = v(gate) - v(src)
let gm = @m.xdev.msky130_fd_pr__nfet_05v0_nvt[gm]
let gds = @m.xdev.msky130_fd_pr__nfet_05v0_nvt[gds]
let vth = @m.xdev.msky130_fd_pr__nfet_05v0_nvt[vth]
let vdsat = @m.xdev.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let id = @m.xdev.msky130_fd_pr__nfet_05v0_nvt[id]
let vgs_mv = 1000*vgs
let vov_mv = 1000*(vgs - vth)
let vth_mv = 1000*vth
let vdsat_mv = 1000*vdsat
let gm_us = 1e6*gm
let lambda_per_v = gds/id
echo "vgs_mv = $&vgs_mv"
echo "vth_mv = $&vth_mv"
echo "vov_mv = $&vov_mv"
echo "vdsat_mv = $&vdsat_mv"
echo "gm_us = $&gm_us"
echo "lambda_per_v = $&lambda_per_v"

* the gate node of a diode carries the drain-current noise over gm
noise v(gate) ibias lin 3 1e6 3e6
setplot noise1
let density = onoise_spectrum
let nv_per_rthz = 1e9*density[1]
let slope = density[0]/density[2]
echo "noise_1m_over_3m = $&slope"
setplot op1
let kt = 1e-23*v(kt)
let thermal = 1e9*sqrt(4*kt*(2/3)/(gm + gds))
let gamma = 2/3*(noise1.nv_per_rthz/thermal)^2
echo "noise_nv_per_rthz = $&noise1.nv_per_rthz"
echo "thermal_2_3_nv_per_rthz = $&thermal"
echo "gamma = $&gamma"
.endc
.end

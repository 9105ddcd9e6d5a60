Integrator output common mode after a common-mode current step
.include spice/integrator.spice

vsupply vdd 0 {vdd}
vcm vcm 0 1.35

* bias for the typical lock, 5.3 uA per unit pair
iunit vdd isense 5.3u
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

* resonator: the terminated integrator under test drives the next one, which closes the loop
xdut x2n x2p x1p x1n x1p x1n vctl vbp vdd 0 integrator
xnext x1p x1n x2p x2n vcm vcm vctl vbp vdd 0 integrator

* node capacitance, about 4 pF of MIM a side
xcx1p x1p 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcx1n x1n 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcx2p x2p 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcx2n x2n 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* common-mode step of 0.5 uA into both outputs, 10 ns edge
istepp 0 x1p pwl(0 0 5u 0 5.01u 0.5u)
istepn 0 x1n pwl(0 0 5u 0 5.01u 0.5u)

.save v(x1p) v(x1n)

.control
tran 10n 20u 0 20n
let cm = (v(x1p) + v(x1n))/2
meas tran cm_initial find cm at=4.9u
meas tran cm_final find cm at=20u
meas tran cm_high max cm from=5u to=20u
meas tran cm_low min cm from=5u to=20u
let step = cm_final - cm_initial
if abs(step) < 1e-4
  echo "error: the common-mode step moved the output by less than 0.1 mV"
  quit 1
end
if step > 0
  let excursion = cm_high - cm_final
else
  let excursion = cm_final - cm_low
end
let overshoot_pct = 100*excursion/abs(step)
let cm_step_mv = 1000*step
echo "overshoot_pct = $&overshoot_pct"
echo "cm_step_mv = $&cm_step_mv"
.endc
.end

Integrator output common mode after a common-mode current step, at the floor and the ceiling
.include spice/integrator.spice

vsupply vdd 0 {vdd}

* tail and load lines from the bias and the V-to-I, with vtune at the bottom (floor current) or
* the top (vdd - 0.3 V, ceiling current) of its range
vpd pd 0 0
xbias pd ib_vtoi ib_pdet ib_loop vdd 0 bias
xload_pdet ib_pdet ib_pdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_loop ib_loop ib_loop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtune vtune 0 dc 0
vtop vtop 0 dc {vdd - 0.3}
xvtoi vtune vctl vbp ib_vtoi pd vdd 0 vtoi

* resonator: the terminated integrator under test drives the next one, which closes the loop;
* the next one's termination pair sits at the outputs' own common mode
xdut x2n x2p x1p x1n x1p x1n vctl vbp vdd 0 integrator
xnext x1p x1n x2p x2n cm2 cm2 vctl vbp vdd 0 integrator
ecm2 cm2 0 vol='(v(x2p) + v(x2n))/2'

* node capacitance, about 5.5 pF of MIM a side
xcx1p x1p 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcx1n x1n 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcx2p x2p 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xcx2n x2n 0 sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* The symmetric resonator starts exactly at rest, so its differential mode is kicked first, well
* before the common-mode step, to let an unstable differential mode show in the common mode.
ikick x1n x1p pwl(0 0 0.5u 0 0.51u 0.3u 0.6u 0.3u 0.61u 0)

* common-mode step into both outputs, a tenth of the unit current, 10 ns edge
istepp 0 x1p pwl(0 0 30u 0 30.01u 0.07u)
istepn 0 x1n pwl(0 0 30u 0 30.01u 0.07u)

.save v(x1p) v(x1n)

.control
let top = @vtop[dc]
set vtop = $&top
set worst = 0
foreach tune 0 $vtop
  alter vtune dc = $tune
  op
  let iu = @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[id]
  set unit = $&iu
  let stepsize = 0.1*iu
  alter @istepp[pwl] = [ 0 0 30u 0 30.01u $&stepsize ]
  alter @istepn[pwl] = [ 0 0 30u 0 30.01u $&stepsize ]
  tran 10n 45u 0 20n
  let cm = (v(x1p) + v(x1n))/2
  meas tran cm_initial find cm at=29.9u
  meas tran cm_final find cm at=45u
  meas tran cm_high max cm from=30u to=45u
  meas tran cm_low min cm from=30u to=45u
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
  let overshoot = 100*excursion/abs(step)
  let step_mv = 1000*step
  echo "case vtune $tune V, $unit A a unit pair: overshoot $&overshoot %, step $&step_mv mV"
  if overshoot > $worst
    set worst = $&overshoot
  end
end
echo "overshoot_pct = $worst"
.endc
.end

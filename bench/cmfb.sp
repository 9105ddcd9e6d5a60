Integrator output common mode after a common-mode current step, at the floor and the ceiling
.param ifloor=0.70u iceiling=15.4u
.include spice/integrator.spice

vsupply vdd 0 {vdd}

* tail current per unit pair, and 1.1 times its half into one load unit
iunit vdd isense dc {ifloor}
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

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

* sweep ends, read back in the control block
vfloor floor 0 dc {ifloor}
vceiling ceiling 0 dc {iceiling}
rfloor floor 0 1meg
rceiling ceiling 0 1meg

.save v(x1p) v(x1n)

.control
let ends = @vfloor[dc]
set ifl = $&ends
let ends = @vceiling[dc]
set ice = $&ends
set worst = 0
foreach iu $ifl $ice
  alter iunit dc = $iu
  let stepsize = 0.1*$iu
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
  echo "case $iu A: overshoot $&overshoot %, step $&step_mv mV"
  if overshoot > $worst
    set worst = $&overshoot
  end
end
echo "overshoot_pct = $worst"
.endc
.end

hadvane cmfb: integrator output common mode after a common-mode current step, at the floor and the ceiling
.param kov=0.247
.include spice/integrator_lvt.spice

vsupply vdd 0 {vdd}

* tail current per unit pair, and 1.1 times its half into one load unit
iunit vdd isense dc 4u
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* resonator: the terminated integrator under test drives the next one, which closes the loop;
* the next one's termination pair sits at the outputs' own common mode
xdut x2n x2p x1p x1n x1p x1n vctl vbp vdd 0 integrator_lvt
xnext x1p x1n x2p x2n cm2 cm2 vctl vbp vdd 0 integrator_lvt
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

* design overdrive, read back in the control block
bdesign design 0 v='{kov}*{vdd}'

.save v(x1p) v(x1n) v(design)

.control
op
let value = v(design)
set target = $&value

* Ical: the current per unit pair at which an input unit's 2Id/gm is the design overdrive
set low = 0.2e-6
set high = 60e-6
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let mid = sqrt($low*$high)
  set middle = $&mid
  alter iunit dc = $middle
  op
  let vov = 2*@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]
  if vov > $target
    set high = $middle
  else
    set low = $middle
  end
end
let ends = 0.7*sqrt($low*$high)
set ifl = $&ends
let ends = 1.4*sqrt($low*$high)
set ice = $&ends
let ical_ua = 1e6*sqrt($low*$high)
echo "ical_ua = $&ical_ua"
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

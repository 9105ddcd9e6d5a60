Integrator operating point over the tail current, floor to ceiling
.include spice/integrator.spice

vsupply vdd 0 {vdd}
vcm vcm 0 1.35

* tail current per unit pair, and 1.1 times its half into one load unit
iunit vdd isense 5.3u
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

* inputs fed back crossed from the outputs, so the input common mode is the output common mode
* as it is along the filter, and the differential loop keeps the outputs balanced
xdut outn outp outp outn vcm vcm vctl vbp vdd 0 integrator

.save v(outp) v(outn) v(xdut.src)
.save @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]
.save @m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
dc iunit 0.8u 17u 0.1u

let cm = (v(outp) + v(outn))/2
let tailm = @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
let pairm = @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let loadm = abs(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let gm7 = 7*@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]

let cm_min_v = vecmin(cm)
let cm_max_v = vecmax(cm)
let tail_margin_mv = 1000*vecmin(tailm)
let load_margin_mv = 1000*vecmin(loadm)
let pair_margin_mv = 1000*vecmin(pairm)

* typical lock current (5.3 uA, a point of the sweep) and the highest lock point, where the
* pair reaches the gm of 2.2 MHz on 6 pF
let gm_us = 1e6*gm7[45]
let n = length(gm7)
let k = 0
let found = 0
while k < n
  if found = 0
    if gm7[k] >= 82.94e-6
      let found = 1
      let lock_iu_ua = 0.8 + 0.1*k
      let lock_cm_v = cm[k]
      let lock_tail_margin_mv = 1000*tailm[k]
      let lock_load_margin_mv = 1000*loadm[k]
    end
  end
  let k = k + 1
end
if found = 0
  echo "error: gm never reaches the 2.2 MHz lock value"
  quit 1
end

echo "cm_min_v = $&cm_min_v"
echo "cm_max_v = $&cm_max_v"
echo "tail_margin_mv = $&tail_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "gm_us = $&gm_us"
echo "lock_iu_ua = $&lock_iu_ua"
echo "lock_cm_v = $&lock_cm_v"
echo "lock_tail_margin_mv = $&lock_tail_margin_mv"
echo "lock_load_margin_mv = $&lock_load_margin_mv"
.endc
.end

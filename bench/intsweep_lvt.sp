LVT integrator operating point and dc gain from the floor to the ceiling of the calibration current
.param kov=0.247
.include spice/integrator_lvt.spice

vsupply vdd 0 {vdd}

* tail current per unit pair, and 1.1 times its half into one load unit
iunit vdd isense 4u
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* inputs fed back crossed from the outputs through a 1 V ac test source, so the input common
* mode is the output common mode, as along the filter, and the dc gain is out over in
etest inp outn vtest 0 0.5
etestn inn outp vtest 0 -0.5
vtest vtest 0 dc 0 ac 1
ecm cm 0 vol='(v(outp) + v(outn))/2'
xdut inp inn outp outn cm cm vctl vbp vdd 0 integrator_lvt

* design overdrive, read back in the control block
bdesign design 0 v='{kov}*{vdd}'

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
let mid = sqrt($low*$high)
set ical = $&mid
alter iunit dc = $ical
op
let vov = 2*@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]
let cmv = v(cm)
let ical_ua = 1e6*$ical
let vov_mv = 1000*vov
let cm_mv = 1000*cmv
echo "ical_ua = $&ical_ua"
echo "vov_ical_mv = $&vov_mv"
echo "cm_ical_mv = $&cm_mv"

* node capacitance at Ical from the op-point values: gates of the seven input units and the
* termination unit on the input node, and every drain, junction and common-mode gate on one output
let cgate = 7*@m.xdut.xinp0.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xtermp.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cpair = 8*(@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[capbd])
let cload = 8*(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[capbd])
let cself = @m.xdut.xsensepp.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xsensepp.msky130_fd_pr__nfet_01v8_lvt[capbd]
let ccross = @m.xdut.xsensepn.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xsensepn.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xsensepn.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xdut.xsensenp.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgate_ff = 1e15*cgate
let cpair_ff = 1e15*cpair
let cload_ff = 1e15*cload
let csense_ff = 1e15*(cself + ccross)
let cdrain_ff = cpair_ff + cload_ff + csense_ff
echo "input_gate_cap_ff = $&cgate_ff"
echo "output_pair_cap_ff = $&cpair_ff"
echo "output_load_cap_ff = $&cload_ff"
echo "output_cm_device_cap_ff = $&csense_ff"
echo "output_cap_ff = $&cdrain_ff"

* output noise power at 2 MHz by device group, with the outputs fed back as above, so the groups
* compare as currents into the same nodes
noise v(outp,outn) vtest dec 10 1e6 4e6 1
setplot previous
let pair = 0
let flicker = 0
foreach unit inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 inp6 inn6 termp termn
  let pair = pair + onoise.m.xdut.x{$unit}.msky130_fd_pr__nfet_01v8_lvt[3]^2
  let flicker = flicker + onoise.m.xdut.x{$unit}.msky130_fd_pr__nfet_01v8_lvt.1overf[3]^2
end
let load = 0
foreach unit loadp0 loadn0 loadp1 loadn1 loadp2 loadn2 loadp3 loadn3 loadp4 loadn4 loadp5 loadn5 loadp6 loadn6 loadp7 loadn7
  let load = load + onoise.m.xdut.x{$unit}.msky130_fd_pr__pfet_01v8_lvt[3]^2
end
let sense = 0
foreach unit sensepp sensepn sensenn sensenp
  let sense = sense + onoise.m.xdut.x{$unit}.msky130_fd_pr__nfet_01v8_lvt[3]^2
end
let total = onoise_spectrum[3]^2
let load_over_pair = load/pair
let cm_over_pair = sense/pair
let pair_share = 100*pair/total
let flicker_share = 100*flicker/pair
let f_check = frequency[3]/1e6
echo "noise frequency $&f_check MHz"
echo "noise_pair_share_pct = $&pair_share"
echo "noise_load_over_pair = $&load_over_pair"
echo "noise_cm_device_over_pair = $&cm_over_pair"
echo "pair_flicker_share_pct = $&flicker_share"

* sweep from the floor to the ceiling of the V-to-I
set worst_tail = 1
set worst_pair = 1
set worst_load = 1
set worst_sense = 1
set least_gain = 1e6
foreach fraction 0.7 0.85 1 1.2 1.4
  let iu = $fraction*$ical
  set current = $&iu
  alter iunit dc = $current
  op
  let cmv = v(cm)
  let tailm = @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
  let tailtm = @m.xdut.xtailt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtailt.msky130_fd_pr__nfet_01v8[vdsat]
  let pairm = @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let termm = @m.xdut.xtermp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xtermp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let loadm = abs(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let selfm = @m.xdut.xsensepp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsensepp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let crossm = @m.xdut.xsensepn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xsensepn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vov = 2*@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]
  let vovl = 2*@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[gm]
  let vdsatt = @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
  let isense = @m.xdut.xsensepp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsensepn.msky130_fd_pr__nfet_01v8_lvt[id]
  let share = isense/(4*@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[id])
  if tailtm < tailm
    let tailm = tailtm
  end
  if termm < pairm
    let pairm = termm
  end
  if crossm < selfm
    let selfm = crossm
  end
  if tailm < $worst_tail
    set worst_tail = $&tailm
  end
  if pairm < $worst_pair
    set worst_pair = $&pairm
  end
  if loadm < $worst_load
    set worst_load = $&loadm
  end
  if selfm < $worst_sense
    set worst_sense = $&selfm
  end
  let gpair = 8*@m.xdut.xinn0.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gload = 8*@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[gds]
  let gsense = 2*@m.xdut.xsensepp.msky130_fd_pr__nfet_01v8_lvt[gds]
  set conductances = "gpair=$&gpair gload=$&gload gsense=$&gsense"
  set line = "iu=$current cm=$&cmv tail=$&tailm taildsat=$&vdsatt pair=$&pairm load=$&loadm sense=$&selfm vov=$&vov vovload=$&vovl senseshare=$&share"
  let cm_mv = 1000*cmv
  set cm_here = $&cm_mv
  let margin = 1000*pairm
  set pair_here = $&margin
  ac lin 1 10 10
  let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
  if gain < $least_gain
    set least_gain = $&gain
  end
  if $fraction = 0.7
    set gain_floor = $&gain
    set cm_floor = $cm_here
  end
  if $fraction = 1.4
    set gain_ceiling = $&gain
    set cm_ceiling = $cm_here
    set pair_ceiling = $pair_here
  end
  echo "point $line $conductances gain=$&gain"
end
let margin = 1000*$worst_tail
echo "tail_margin_mv = $&margin"
let margin = 1000*$worst_pair
echo "pair_margin_mv = $&margin"
echo "pair_margin_ceiling_mv = $pair_ceiling"
let margin = 1000*$worst_load
echo "load_margin_mv = $&margin"
let margin = 1000*$worst_sense
echo "cm_device_margin_mv = $&margin"
echo "cm_floor_mv = $cm_floor"
echo "cm_ceiling_mv = $cm_ceiling"
echo "dc_gain_floor = $gain_floor"
echo "dc_gain_ceiling = $gain_ceiling"
echo "dc_gain_min = $least_gain"
.endc
.end

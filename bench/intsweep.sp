Integrator operating point and dc gain from the floor to the ceiling current
.include spice/integrator.spice

vsupply vdd 0 {vdd}

* tail and load lines from the bias and the V-to-I, so the sweep spans the V-to-I's own floor
* (vtune at 0) and ceiling (vtune at the loop amplifier's top, vdd - 0.3 V) at each corner
vpd pd 0 0
xbias pd ib_vtoi ib_pdet ib_loop vdd 0 bias
xload_pdet ib_pdet ib_pdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_loop ib_loop ib_loop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtune vtune 0 dc 0
xvtoi vtune vctl vbp ib_vtoi pd vdd 0 vtoi

* inputs fed back crossed from the outputs through a 1 V ac test source, so the input common
* mode is the output common mode, as along the filter, and the dc gain is out over in
etest inp outn vtest 0 0.5
etestn inn outp vtest 0 -0.5
vtest vtest 0 dc 0 ac 1
ecm cm 0 vol='(v(outp) + v(outn))/2'
xdut inp inn outp outn cm cm vctl vbp vdd 0 integrator


.control
op
let top = v(vdd) - 0.3
set vtop = $&top
set worst_tail = 1
set worst_pair = 1
set worst_load = 1
set worst_sense = 1
set least_gain = 1e6
set most_gain = 0
foreach fraction 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1
  let tune = $vtop*$fraction
  alter vtune dc = $&tune
  op
  let iu = @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[id]
  let cmv = v(cm)
  let tailm = @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
  let pairm = @m.xdut.xinn0a.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xdut.xinn0a.msky130_fd_pr__nfet_05v0_nvt[vdsat]
  let loadm = abs(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sensem = @m.xdut.xsensepna.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xdut.xsensepna.msky130_fd_pr__nfet_05v0_nvt[vdsat]
  let gmu = 2*@m.xdut.xinn0a.msky130_fd_pr__nfet_05v0_nvt[gm]
  let vov = @m.xdut.xinn0a.msky130_fd_pr__nfet_05v0_nvt[vgs] - @m.xdut.xinn0a.msky130_fd_pr__nfet_05v0_nvt[vth]
  let vovl = abs(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vth])
  if tailm < $worst_tail
    set worst_tail = $&tailm
  end
  if pairm < $worst_pair
    set worst_pair = $&pairm
  end
  if loadm < $worst_load
    set worst_load = $&loadm
  end
  if sensem < $worst_sense
    set worst_sense = $&sensem
  end
  let gpair = 14*@m.xdut.xinn0a.msky130_fd_pr__nfet_05v0_nvt[gds]
  let gload = 8*@m.xdut.xloadp0.msky130_fd_pr__pfet_01v8_lvt[gds]
  let gsense = 4*@m.xdut.xsensepna.msky130_fd_pr__nfet_05v0_nvt[gds]
  set conductances = "gpair=$&gpair gload=$&gload gsense=$&gsense"
  set line = "iu=$&iu cm=$&cmv tail=$&tailm pair=$&pairm load=$&loadm sense=$&sensem gmu=$&gmu vov=$&vov vovload=$&vovl"
  ac lin 1 10 10
  let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
  if gain < $least_gain
    set least_gain = $&gain
  end
  if gain > $most_gain
    set most_gain = $&gain
  end
  echo "point $line $conductances gain=$&gain"
end
let margin = 1000*$worst_tail
echo "tail_margin_mv = $&margin"
let margin = 1000*$worst_pair
echo "pair_margin_mv = $&margin"
let margin = 1000*$worst_load
echo "load_margin_mv = $&margin"
let margin = 1000*$worst_sense
echo "cm_device_margin_mv = $&margin"
echo "dc_gain_min = $least_gain"
echo "dc_gain_max = $most_gain"
.endc
.end

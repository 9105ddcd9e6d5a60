hadvane filter_twotone_lvt: IM3 of core_lvt at the calibrated code and the replica's lock
.param fref=2e6 kov=0.247 atone=0.02
.option noinit
.include spice/core_lvt.spice

vdd vdd 0 dc {vdd}

* tail current per unit pair into a tail-unit diode, and 1.1 times its half into a load-unit diode
iunit vdd isense dc 4u
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* two tones, each atone peak differential
vsigp sigs_p 0 dc 0.9 sin(0.9 {atone/2} 1.95e6)
vsig2p sigs_p sigt_p dc 0 sin(0 {atone/2} 2.05e6)
vsign sigs_n 0 dc 0.9 sin(0.9 {-atone/2} 1.95e6)
vsig2n sigs_n sigt_n dc 0 sin(0 {-atone/2} 2.05e6)
rsigp sigt_p in_p 1k
rsign sigt_n in_n 1k
vrefp refs_p 0 dc 0.9 ac 0.1
vrefn refs_n 0 dc 0.9 ac 0.1 180
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

* input network: the inputs block's coupling and bias resistors
xcin_p in_p inb_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_n in_n inb_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrin_p inb_p vcm 0 sky130_fd_pr__res_high_po_0p35 l=700
xrin_n inb_n vcm 0 sky130_fd_pr__res_high_po_0p35 l=700
xcref_p ref_p refc_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref_n ref_n refc_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrref_p refc_p vcm 0 sky130_fd_pr__res_high_po_0p35 l=700
xrref_n refc_n vcm 0 sky130_fd_pr__res_high_po_0p35 l=700
cwire_in_p in_p 0 20f
cwire_in_n in_n 0 20f
cwire_ref_p ref_p 0 20f
cwire_ref_n ref_n 0 20f
cwire_inb_p inb_p 0 10f
cwire_inb_n inb_n 0 10f
cwire_refc_p refc_p 0 10f
cwire_refc_n refc_n 0 10f
cwire_vcm vcm 0 20f

* common-mode level from one lvt unit of the input side
* The inputs block takes vcm from a native unit, which no longer matches the lvt
* integrator's output common mode. The two stacked common-mode devices, half of one in W/L, carry the
* unit's 0.1 of excess load current at the density of the integrator's four.
xcmtail cmsrc vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmpair0 vcm vcm cmsrc 0 sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcmpair1 vcm vcm cmsrc 0 sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcmload0 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmload1 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmsense0 vcm vcm cmmid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmsense1 cmmid vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmdecap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* code lines at logic levels
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0

xcore inb_p inb_n out_p out_n refc_p refc_n hp_p hp_n vcm vctl vbp b0 b1 b2 b3 b4 vdd 0 core_lvt
cloadp out_p 0 2p
cloadn out_n 0 2p
* detector input, 44 fF per side
chpp hp_p 0 44f
chpn hp_n 0 44f

* overdrive probe
* The extraction renumbers its devices, so the replica input unit's 2Id/gm is read from a copy
* of that device held at its terminal voltages (gate yp, drain hpp, source the x integrator's tail).
eprobe_gate probe_gate 0 xcore.xreplica.yp 0 1
eprobe_drain probe_drain 0 hp_p 0 1
eprobe_source probe_source 0 xcore.xreplica.xint_x.src 0 1
xprobe probe_drain probe_gate probe_source 0 sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

* settings read back in the control block
vfref fref 0 dc {fref}
rfref fref 0 1meg
vdesign design 0 dc {kov*vdd}
rdesign design 0 1meg

.control
let value = @vfref[dc]
set reference = $&value
let value = @vdesign[dc]
set target = $&value
let value = @vdd[dc]
set supply = $&value

* Ical: the current per unit pair at which a replica input unit's 2Id/gm is the design overdrive
set low = 0.2e-6
set high = 60e-6
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let mid = sqrt($low*$high)
  set middle = $&mid
  alter iunit dc = $middle
  op
  let vov = 2*@m.xprobe.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xprobe.msky130_fd_pr__nfet_01v8_lvt[gm]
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
let ical_ua = 1e6*$ical
echo "ical_ua = $&ical_ua"

* band calibration at Ical: from the top bit down, a trial bit stays when the replica's high-pass
* lead at the reference is still at least 90 degrees, that is when f90 is at or above it
set code = 0
foreach bit 4 3 2 1 0
  let trial = $code + 2^$bit
  set trialcode = $&trial
  let rest = $trialcode
  foreach line 0 1 2 3 4
    let level = $supply*(rest - 2*floor(rest/2))
    alter vb{$line} dc = $&level
    let rest = floor(rest/2)
  end
  ac lin 1 $reference $reference
  let lead = 180/pi*(cph(v(hp_p) - v(hp_n)) - cph(v(refc_p) - v(refc_n)))
  if lead < 0
    let lead = lead + 360
  end
  echo "trial $trialcode lead $&lead"
  if lead >= 90
    set code = $trialcode
  end
end
echo "calibrated_code = $code"

let rest = $code
foreach line 0 1 2 3 4
  let level = $supply*(rest - 2*floor(rest/2))
  alter vb{$line} dc = $&level
  let rest = floor(rest/2)
end

* lock search from Ical: a secant step on the logarithms of current and f90
set itail = $ical
set itail_last = 0
set f90_last = 0
foreach step 1 2 3 4 5 6
  alter iunit dc = $itail
  let fa = 0.6*$reference
  let fb = 1.6*$reference
  ac lin 101 $&fa $&fb
  let lead = 180/pi*(cph(v(hp_p) - v(hp_n)) - cph(v(refc_p) - v(refc_n)))
  let lead = lead - 360*floor((lead[0] - 90)/360)
  meas ac f90 when lead=90
  let next = $itail*($reference/f90)^2
  if $f90_last > 0
    if abs($itail/$itail_last - 1) > 1e-5
      let slope = ln(f90/$f90_last)/ln($itail/$itail_last)
      let next = $itail*($reference/f90)^(1/slope)
    else
      let next = $itail
    end
  end
  set itail_last = $itail
  set f90_last = $&f90
  set itail = $&next
end
alter iunit dc = $itail
let lock_ratio = $itail/$ical
echo "lock_over_ical = $&lock_ratio"

* 40 us to settle, then exactly one period of the 50 kHz tone spacing
save v(out_p) v(out_n)
tran 4n 60u 0 4n
rusage trantime
linearize v(out_p) v(out_n)
let vd = v(out_p) - v(out_n)
let win = time ge 40u
let nwin = mean(win)
let a1 = 2*sqrt(mean(win*vd*cos(2*pi*1.95e6*time))^2 + mean(win*vd*sin(2*pi*1.95e6*time))^2)/nwin
let a2 = 2*sqrt(mean(win*vd*cos(2*pi*2.05e6*time))^2 + mean(win*vd*sin(2*pi*2.05e6*time))^2)/nwin
let p1 = 2*sqrt(mean(win*vd*cos(2*pi*1.85e6*time))^2 + mean(win*vd*sin(2*pi*1.85e6*time))^2)/nwin
let p2 = 2*sqrt(mean(win*vd*cos(2*pi*2.15e6*time))^2 + mean(win*vd*sin(2*pi*2.15e6*time))^2)/nwin
let carrier = a1
if a2 < a1
  let carrier = a2
end
let product = p1
if p2 > p1
  let product = p2
end
let filter_im3_dbc = 20*log10(product/carrier)
let tone_out_mv = 1000*carrier
echo "filter_im3_dbc = $&filter_im3_dbc"
echo "tone_out_mv = $&tone_out_mv"
.endc
.end

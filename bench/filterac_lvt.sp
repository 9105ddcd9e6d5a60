hadvane filterac_lvt: main filter against the replica at the calibrated code and the fine loop's lock
.param fref=2e6 kov=0.247 code_override=-1
.include spice/core_lvt.spice

vdd vdd 0 dc {vdd}

* tail current per unit pair into a tail-unit diode, and 1.1 times its half into a load-unit diode
iunit vdd isense dc 4u
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

vsigp sigs_p 0 dc 0.9 ac 0.5
vsign sigs_n 0 dc 0.9 ac 0.5 180
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k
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
voverride override 0 dc {code_override}
roverride override 0 1meg

.control
let value = @vfref[dc]
set reference = $&value
let value = @vdesign[dc]
set target = $&value
let value = @vdd[dc]
set supply = $&value
let value = @voverride[dc]
set override = $&value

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
let cm_mv = 1000*(v(xcore.xreplica.yp) + v(xcore.xreplica.yn))/2
let vcm_mv = 1000*v(vcm)
let ical_ua = 1e6*$ical
echo "ical_ua = $&ical_ua"
echo "replica_cm_mv = $&cm_mv"
echo "vcm_mv = $&vcm_mv"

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

* the calibrated code (case -1), then codes 0, 15 and 31, each locked at the reference
set cases = ( -1 0 15 31 )
if $override >= 0
  set cases = ( $override )
end
foreach case $cases
  if $case < 0
    set casecode = $code
    set suffix = ""
  else
    set casecode = $case
    set suffix = "_code$case"
  end
  let rest = $casecode
  foreach line 0 1 2 3 4
    let level = $supply*(rest - 2*floor(rest/2))
    alter vb{$line} dc = $&level
    let rest = floor(rest/2)
  end
  alter iunit dc = $ical
  set itail = $ical
  set goal = $reference

  * f90 of the code at Ical, for the record
  ac dec 100 0.2e6 20e6
  let lead = 180/pi*(cph(v(hp_p) - v(hp_n)) - cph(v(refc_p) - v(refc_n)))
  let lead = lead - 360*floor((lead[0] - 90)/360)
  meas ac fnat when lead=90
  let fnat_mhz = fnat/1e6
  echo "f90_at_ical_mhz$suffix = $&fnat_mhz"

  * A code whose lock would need a current far outside the fine range is left out, since its
  * integrators would run far from the design overdrive.
  let estimate = ($goal/fnat)^2
  set reach = 1
  if estimate < 0.25
    set reach = 0
  end
  if estimate > 4
    set reach = 0
  end
  if $reach = 0
    echo "code $casecode left out, lock near $&estimate times Ical"
  else
    * lock search from the f90 at Ical: a secant step on the logarithms of current and f90
    set itail_last = $ical
    set f90_last = $&fnat
    let next = $ical*($goal/fnat)^2
    set itail = $&next
    foreach step 1 2 3 4 5 6
      alter iunit dc = $itail
      let fa = 0.6*$goal
      let fb = 1.6*$goal
      ac lin 101 $&fa $&fb
      let lead = 180/pi*(cph(v(hp_p) - v(hp_n)) - cph(v(refc_p) - v(refc_n)))
      let lead = lead - 360*floor((lead[0] - 90)/360)
      meas ac f90 when lead=90
      let next = $itail
      if abs($itail/$itail_last - 1) > 1e-5
        let slope = ln(f90/$f90_last)/ln($itail/$itail_last)
        let next = $itail*($goal/f90)^(1/slope)
      end
      set itail_last = $itail
      set f90_last = $&f90
      set itail = $&next
    end
    alter iunit dc = $itail

    let fa = 0.7*$goal
    let fb = 1.4*$goal
    ac dec 4000 $&fa $&fb
    let gain = mag(v(out_p) - v(out_n))
    let lead = 180/pi*(cph(v(hp_p) - v(hp_n)) - cph(v(refc_p) - v(refc_n)))
    let lead = lead - 360*floor((lead[0] - 90)/360)
    meas ac f90 when lead=90
    meas ac peak max gain
    let edge = peak/sqrt(2)
    meas ac flow when gain=edge rise=1
    meas ac fhigh when gain=edge fall=last
    let fq1 = f90/1.002
    let fq2 = f90*1.002
    meas ac lead1 find lead at=$&fq1
    meas ac lead2 find lead at=$&fq2
    let replica_q = 0.5*(lead1 - lead2)*pi/180/(2*ln(1.002))
    let centre = sqrt(flow*fhigh)
    let offset = 100*(centre/f90 - 1)
    let lock_error = 100*(f90/$goal - 1)
    let bw = (fhigh - flow)/1e3
    let peakdb = 20*log10(peak)
    let f90mhz = f90/1e6
    let lock_ratio = $itail/$ical
    let hpamp = mag(v(hp_p) - v(hp_n))
    meas ac hp_peak max hpamp
    let hp_mv = 1000*hp_peak
    echo "lock_over_ical$suffix = $&lock_ratio"
    echo "replica_f90_mhz$suffix = $&f90mhz"
    echo "lock_search_error_pct$suffix = $&lock_error"
    echo "centre_offset_pct$suffix = $&offset"
    echo "filter_bw_khz$suffix = $&bw"
    echo "filter_peak_db$suffix = $&peakdb"
    echo "replica_q$suffix = $&replica_q"
    echo "replica_hp_mv$suffix = $&hp_mv"
  end
end
rusage time
.endc
.end

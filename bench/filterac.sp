hadvane filterac: main filter centre against the replica's 90-degree point at the replica's lock
.param fref=2e6 iguess=4u
.include spice/inputs.spice

vdd vdd 0 dc {vdd}

* tail current per unit pair into a tail-unit diode, and 1.1 times its half into a load-unit diode
iunit vdd isense dc {iguess}
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

vsigp sigs_p 0 dc 0.9 ac 0.5
vsign sigs_n 0 dc 0.9 ac 0.5 180
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k
vrefp refs_p 0 dc 0.9 ac 0.1
vrefn refs_n 0 dc 0.9 ac 0.1 180
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

xinputs in_p in_n ref_p ref_n inb_p inb_n refc_p refc_n vcm vctl vbp vdd 0 inputs
xcore inb_p inb_n out_p out_n refc_p refc_n hp_p hp_n vcm vctl vbp vdd 0 core
cloadp out_p 0 2p
cloadn out_n 0 2p
* detector input, 44 fF per side
chpp hp_p 0 44f
chpn hp_n 0 44f

* reference frequency, read back in the control block
vfref fref 0 dc {fref}
rfref fref 0 1meg

.control
let value = @vfref[dc]
set reference = $&value
let value = @iunit[dc]
set itail = $&value

* lock search: the replica's 90-degree point moves about as the square root of the tail current
* at low current and more slowly at high current, so a secant step on the logarithms is used
set itail_last = 0
set f90_last = 0
foreach step 1 2 3 4 5 6
  alter iunit dc = $itail
  ac lin 101 0.8e6 4.5e6
  let lead = 180 / pi * (cph(v(hp_p) - v(hp_n)) - cph(v(refc_p) - v(refc_n)))
  meas ac f90 when lead=90
  let next = $itail * ($reference / f90)^2
  if $f90_last > 0
    if abs($itail / $itail_last - 1) > 1e-4
      let slope = ln(f90 / $f90_last) / ln($itail / $itail_last)
      let next = $itail * ($reference / f90)^(1 / slope)
    else
      let next = $itail
    end
  end
  set itail_last = $itail
  set f90_last = $&f90
  set itail = $&next
end

alter iunit dc = $itail
ac dec 4000 1.0e6 4.0e6
let gain = mag(v(out_p) - v(out_n))
let lead = 180 / pi * (cph(v(hp_p) - v(hp_n)) - cph(v(refc_p) - v(refc_n)))
meas ac f90 when lead=90
meas ac peak max gain
let edge = peak / sqrt(2)
meas ac flow when gain=edge rise=1
meas ac fhigh when gain=edge fall=last
let centre = sqrt(flow * fhigh)
let offset = 100 * (centre / f90 - 1)
let lock_error = 100 * (f90 / $reference - 1)
let bw = (fhigh - flow) / 1e3
let peakdb = 20 * log10(peak)
let f90mhz = f90 / 1e6
let lock_ua = 1e6 * $itail
let fbelow = f90 / 1.005
let fabove = f90 * 1.005
meas ac lead_below find lead at=$&fbelow
meas ac lead_above find lead at=$&fabove
* phase slope of the replica's high-pass node at lock, 2Q in radians per unit of ln f, which
* turns a detector-side phase offset into a centre error
let replica_q = (lead_below - lead_above) * pi / 180 / (2 * 2 * ln(1.005))
let hpgain = mag(v(hp_p) - v(hp_n)) / 0.2
meas ac hp_peak max hpgain
echo "lock_iu_ua = $&lock_ua"
echo "replica_f90_mhz = $&f90mhz"
echo "lock_search_error_pct = $&lock_error"
echo "centre_offset_pct = $&offset"
echo "filter_bw_khz = $&bw"
echo "filter_peak_db = $&peakdb"
echo "replica_hp_gain = $&hp_peak"
echo "replica_q = $&replica_q"
.endc
.end

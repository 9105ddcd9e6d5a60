hadvane filterac: main filter centre against the replica's 90-degree point at one bias
.param vtune_set=0.4
.include spice/inputs.spice

vdd vdd 0 dc {vdd}
ibias vdd ibias dc 5u
vtune vtune 0 dc {vtune_set}
xvtoi vtune vctl vbp ibias 0 vdd 0 vtoi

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

.control
ac dec 4000 1.2e6 3.5e6
let gain = mag(v(out_p) - v(out_n))
let lead = 180 / pi * (cph(v(hp_p) - v(hp_n)) - cph(v(refc_p) - v(refc_n)))
meas ac f90 when lead=90
meas ac peak max gain
let edge = peak / sqrt(2)
meas ac flow when gain=edge rise=1
meas ac fhigh when gain=edge fall=last
let centre = sqrt(flow * fhigh)
let offset = 100 * (centre / f90 - 1)
let bw = (fhigh - flow) / 1e3
let peakdb = 20 * log10(peak)
let f90mhz = f90 / 1e6
let hpgain = mag(v(hp_p) - v(hp_n)) / 0.2
meas ac hp_peak max hpgain
echo "replica_f90_mhz = $&f90mhz"
echo "centre_offset_pct = $&offset"
echo "filter_bw_khz = $&bw"
echo "filter_peak_db = $&peakdb"
echo "replica_hp_gain = $&hp_peak"
.endc
.end

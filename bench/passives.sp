Poly resistors and MIM capacitors of the design, as the kit models them
.param rdeg_length=1100 rz_length=87 racq_length=290 rtune_length=1080 rlow_length=170

* res_high_po_0p35 at every length the design uses
vdeg deg 0 1
xdeg deg 0 0 sky130_fd_pr__res_high_po_0p35 l={rdeg_length}
vz z 0 1
xz z 0 0 sky130_fd_pr__res_high_po_0p35 l={rz_length}
vacq acq 0 1
xacq acq 0 0 sky130_fd_pr__res_high_po_0p35 l={racq_length}
vmirror mirror 0 1
xmirror mirror 0 0 sky130_fd_pr__res_high_po_0p35 l=60
vdelay delay 0 1
xdelay delay 0 0 sky130_fd_pr__res_high_po_0p35 l=1100
vtune tune 0 1
xtune tune 0 0 sky130_fd_pr__res_high_po_0p35 l={rtune_length}
vlow low 0 1
xlow low 0 0 sky130_fd_pr__res_high_po_0p35 l={rlow_length}
vinput input 0 1
xinput input 0 0 sky130_fd_pr__res_high_po_0p35 l=700
vgate gate 0 1
xgate gate 0 0 sky130_fd_pr__res_high_po_0p35 l=2000
vlimiter limiter 0 1
xlimiter limiter 0 0 sky130_fd_pr__res_high_po_0p35 l=220
vseries series 0 1
xseries series 0 0 sky130_fd_pr__res_high_po_0p35 l=842
vmixer mixer 0 1
xmixer mixer 0 0 sky130_fd_pr__res_high_po_1p41 l=779
vbeta beta 0 1
xbeta beta 0 0 sky130_fd_pr__res_high_po_0p69 l=105

* mim: the 5 x 5 um unit and the 50 x 50 um input coupling capacitor
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vcouple couple 0 dc 0 ac 1
xcouple couple 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
op
let rdeg_kohm = -1e-3/i(vdeg)
echo "rdeg_kohm = $&rdeg_kohm"
let rz_kohm = -1e-3/i(vz)
echo "rz_kohm = $&rz_kohm"
let racq_kohm = -1e-3/i(vacq)
echo "racq_kohm = $&racq_kohm"
let rmirror_kohm = -1e-3/i(vmirror)
echo "rmirror_kohm = $&rmirror_kohm"
let rdelay_kohm = -1e-3/i(vdelay)
echo "rdelay_kohm = $&rdelay_kohm"
let rtune_kohm = -1e-3/i(vtune)
echo "rtune_kohm = $&rtune_kohm"
let rlow_kohm = -1e-3/i(vlow)
echo "rlow_kohm = $&rlow_kohm"
let rinput_kohm = -1e-3/i(vinput)
echo "rinput_kohm = $&rinput_kohm"
let rgate_kohm = -1e-3/i(vgate)
echo "rgate_kohm = $&rgate_kohm"
let rlimiter_kohm = -1e-3/i(vlimiter)
echo "rlimiter_kohm = $&rlimiter_kohm"
let rseries_kohm = -1e-3/i(vseries)
echo "rseries_kohm = $&rseries_kohm"
let rmixer_kohm = -1e-3/i(vmixer)
echo "rmixer_kohm = $&rmixer_kohm"
let rbeta_kohm = -1e-3/i(vbeta)
echo "rbeta_kohm = $&rbeta_kohm"
ac lin 1 1e6 1e6
let mim_unit_ff = -1e15*imag(i(vunit))/(2*pi*1e6)
echo "mim_unit_ff = $&mim_unit_ff"
let mim_couple_pf = -1e12*imag(i(vcouple))/(2*pi*1e6)
echo "mim_couple_pf = $&mim_couple_pf"
.endc
.end

hadvane core_ac: the native whole IP on the native drawn core, locked centre, bandwidth, noise and supply rejection
.param fref=2e6
.include spice/hadvane.spice

vdd vdd 0 pwl(0 0 1u {vdd}) ac 0
vpd pd 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)

vrefp refs_p 0 sin(0.9 0.1 {fref})
vrefn refs_n 0 sin(0.9 -0.1 {fref})
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

vsigp sigs_p 0 dc 0.9 ac 0
vsign sigs_n 0 dc 0.9 ac 0
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k

xdut in_p in_n ref_p ref_n out_p out_n vtune pd vdd 0 hadvane

cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune vtune 0 10p

.options klu

* holds vtune at the locked value for the small-signal runs
vhold vhold 0 dc 0
rhold vhold vtune 1e12


.control
save v(vtune) v(xdut.xloop.vctl) v(vdd)
tran 5n 55u 0 5n
meas tran vlock avg v(vtune) from=51u to=55u
meas tran vctl_tran avg v(xdut.xloop.vctl) from=51u to=55u
meas tran vsupply find v(vdd) at=55u
set supply = $&vsupply
set locked = $&vlock
set locked_ctl = $&vctl_tran
if vlock < 0.05
  echo "measurement failed: no locked tuning voltage"
  quit 1
end

* a locked vtune moves by under 1.5 mV here; a limit cycle would pass the average above
meas tran vtune_high max v(vtune) from=51u to=55u
meas tran vtune_low min v(vtune) from=51u to=55u
let vtune_swing_mv = 1000 * (vtune_high - vtune_low)
if vtune_swing_mv > 10
  echo "measurement failed: vtune moves by $&vtune_swing_mv mV from 51 to 55 us, so the loop is not locked"
  quit 1
end

* small-signal runs at the locked state, on Sparse, because KLU has no noise analysis
option sparse
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter rhold = 1
alter vhold dc = $&vlock
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = 0.5
alter @vsign[acphase] = 180
save all
op
let vctl_op = v(xdut.xloop.vctl)
echo "vtune_v = $locked"
echo "note: vctl $locked_ctl V locked, $&vctl_op V held"

ac dec 1000 0.3e6 12e6
let gain = mag(v(out_p) - v(out_n))
let sine = @vrefp[sin]
let fref = 0 * gain + sine[2]
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain fref
meas ac gain_2m find gain at=2e6
set signal_2m = $&gain_2m

* ngspice integrates a linear noise sweep to nan, so the spectrum is integrated in the post script
noise v(out_p, out_n) vsigp lin 401 1.8e6 2.2e6
setplot noise1
let density = onoise_spectrum
wrdata noise.dat density

alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vdd[acmag] = 0.01
ac lin 1 2e6 2e6
let supply_gain = mag(v(out_p) - v(out_n)) / 0.01
let psrr = 20 * log10($signal_2m / supply_gain)
echo "psrr_db = $&psrr"
.endc
.end

hadvane ac: locked centre, bandwidth, noise and supply rejection
.param fref=2e6 tstop=60u
.include spice/hadvane_lvt.spice

vdd vdd 0 pwl(0 0 1u {vdd}) ac 0
vpd pd_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)
rpd pd_source pd 1k

* normal operation
vtest pd_test 0 dc 0
rtest0 pd_test tune_test0 1k
rtest1 pd_test tune_test1 1k

vrefp refs_p 0 sin(0.9 0.1 {fref})
vrefn refs_n 0 sin(0.9 -0.1 {fref})
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

vsigp sigs_p 0 dc 0.9 ac 0
vsign sigs_n 0 dc 0.9 ac 0
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k

xdut in_p in_n ref_p ref_n out_p out_n vtune pd tune_test0 tune_test1 vdd 0 hadvane_lvt

cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune vtune 0 10p

.options klu

* vtune and the code lines are held at what the locked transient reached for the small-signal
* runs, because the logic's outputs read zero in .op and .ac. A held bit follows vdd, as its
* buffer's output does.
vhold vhold 0 dc 0
rhold vhold vtune 1e12
vbit4 bit4 0 dc 0
vbit3 bit3 0 dc 0
vbit2 bit2 0 dc 0
vbit1 bit1 0 dc 0
vbit0 bit0 0 dc 0
bcode4 code4_hold 0 v = v(vdd) * v(bit4)
bcode3 code3_hold 0 v = v(vdd) * v(bit3)
bcode2 code2_hold 0 v = v(vdd) * v(bit2)
bcode1 code1_hold 0 v = v(vdd) * v(bit1)
bcode0 code0_hold 0 v = v(vdd) * v(bit0)
rcode4 code4_hold xdut.xloop.code4 1e12
rcode3 code3_hold xdut.xloop.code3 1e12
rcode2 code2_hold xdut.xloop.code2 1e12
rcode1 code1_hold xdut.xloop.code1 1e12
rcode0 code0_hold xdut.xloop.code0 1e12

.csparam tstop={tstop}

.control
save v(vtune) v(vdd) v(xdut.xloop.done) v(xdut.xloop.code4) v(xdut.xloop.code3) v(xdut.xloop.code2) v(xdut.xloop.code1) v(xdut.xloop.code0)
tran 5n $&tstop 0 5n
let from = tstop - 4u
let last = tstop - 100n
meas tran vlock avg v(vtune) from=$&from to=$&tstop
meas tran vsupply find v(vdd) at=$&tstop
meas tran done_level find v(xdut.xloop.done) at=$&last
set supply = $&vsupply
set locked = $&vlock
if done_level < 0.9 * vsupply
  echo "measurement failed: the band calibration has not finished by $&tstop s"
  quit 1
end

* a locked vtune moves by under 1.5 mV here; a limit cycle would pass the average above
meas tran vtune_high max v(vtune) from=$&from to=$&tstop
meas tran vtune_low min v(vtune) from=$&from to=$&tstop
let vtune_swing_mv = 1000 * (vtune_high - vtune_low)
if vtune_swing_mv > 10
  echo "measurement failed: vtune moves by $&vtune_swing_mv mV over the last 4 us, so the loop is not locked"
  quit 1
end

* each code line must sit at a rail
let half_supply = 0.5 * vsupply
let code = 0
let off_rail = 0
meas tran level4 find v(xdut.xloop.code4) at=$&last
set bit4 = 0
if level4 > half_supply
  set bit4 = 1
  let code = code + 16
end
let deviation = abs(level4 - $bit4 * vsupply) / vsupply
if deviation > off_rail
  let off_rail = deviation
end
meas tran level3 find v(xdut.xloop.code3) at=$&last
set bit3 = 0
if level3 > half_supply
  set bit3 = 1
  let code = code + 8
end
let deviation = abs(level3 - $bit3 * vsupply) / vsupply
if deviation > off_rail
  let off_rail = deviation
end
meas tran level2 find v(xdut.xloop.code2) at=$&last
set bit2 = 0
if level2 > half_supply
  set bit2 = 1
  let code = code + 4
end
let deviation = abs(level2 - $bit2 * vsupply) / vsupply
if deviation > off_rail
  let off_rail = deviation
end
meas tran level1 find v(xdut.xloop.code1) at=$&last
set bit1 = 0
if level1 > half_supply
  set bit1 = 1
  let code = code + 2
end
let deviation = abs(level1 - $bit1 * vsupply) / vsupply
if deviation > off_rail
  let off_rail = deviation
end
meas tran level0 find v(xdut.xloop.code0) at=$&last
set bit0 = 0
if level0 > half_supply
  set bit0 = 1
  let code = code + 1
end
let deviation = abs(level0 - $bit0 * vsupply) / vsupply
if deviation > off_rail
  let off_rail = deviation
end
if off_rail > 0.1
  echo "measurement failed: a code line is between the rails at the end of the transient"
  quit 1
end
set code_value = $&code

* small-signal runs at the locked state, on Sparse, because KLU has no noise analysis
option sparse
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter rhold = 1
alter vhold dc = $&vlock
alter vbit4 dc = $bit4
alter vbit3 dc = $bit3
alter vbit2 dc = $bit2
alter vbit1 dc = $bit1
alter vbit0 dc = $bit0
alter rcode4 = 1
alter rcode3 = 1
alter rcode2 = 1
alter rcode1 = 1
alter rcode0 = 1
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = 0.5
alter @vsign[acphase] = 180
save all
op
echo "vtune_v = $locked"
echo "code = $code_value"
let common_mode = v(xdut.xloop.vcm)
echo "vcm_v = $&common_mode"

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

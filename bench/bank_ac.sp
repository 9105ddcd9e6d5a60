hadvane bank_ac: node bank capacitance, switch loss and off state over the 32 codes
.param vnode=1.0 cfix=1.2p fmeas=2.2e6
.include spice/bank.spice

vsupply vdd 0 dc {vdd}

* code inputs at logic levels, buffered as in a resonator
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
xbuffer c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd 0 codebuf

* replica and main banks, each node held at the integrators' output common mode
vreplica nrep 0 dc {vnode} ac 1
xrep nrep b0 b1 b2 b3 b4 vdd 0 bank
vmain nmain 0 dc {vnode} ac 1
xmain nmain b0 b1 b2 b3 b4 vdd 0 bank_main

* the replica's base alone, to separate the off-state switches from it
vbase nbase 0 dc {vnode} ac 1
xbase1 nbase 0 bankunits
xbase2 nbase 0 bankunits
xbase3 nbase 0 bankunits
xbase4 nbase 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbase5 nbase 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* off-state transient: the node swings 0.2 V peak at 2 MHz and every bit turns off at 2.125 us,
* on a positive peak, which leaves the bottom plates lowest
vswing nswing 0 dc {vnode} sin({vnode} 0.2 2e6)
vtoff coff 0 dc 0 pulse(0 {vdd} 0 1n 1n 2.125u 1)
xbufferoff coff coff coff coff coff boff0 boff1 boff2 boff3 boff4 vdd 0 codebuf
xoff nswing boff0 boff1 boff2 boff3 boff4 vdd 0 bank

* settings read back in the control block
vcfix cfixv 0 dc {cfix*1e12}
vfmeas fmeasv 0 dc {fmeas}
rcfix cfixv 0 1meg
rfmeas fmeasv 0 1meg

.control
let value = @vsupply[dc]
set supply = $&value
let value = @vcfix[dc]
set fixed = $&value
let value = @vfmeas[dc]
set frequency = $&value
let omega = 2*pi*$frequency

let crep = vector(32)
let cmain = vector(32)
let yreal = vector(32)
let yimag = vector(32)
let plate = vector(5)
let platei = vector(5)
let cbase = 0

* every code
let code = 0
while code < 32
  let rest = code
  let bitv = rest - 2*floor(rest/2)
  let level = bitv*$supply
  alter vc0 dc = $&level
  let rest = floor(rest/2)
  let bitv = rest - 2*floor(rest/2)
  let level = bitv*$supply
  alter vc1 dc = $&level
  let rest = floor(rest/2)
  let bitv = rest - 2*floor(rest/2)
  let level = bitv*$supply
  alter vc2 dc = $&level
  let rest = floor(rest/2)
  let bitv = rest - 2*floor(rest/2)
  let level = bitv*$supply
  alter vc3 dc = $&level
  let rest = floor(rest/2)
  let bitv = rest - 2*floor(rest/2)
  let level = bitv*$supply
  alter vc4 dc = $&level
  ac lin 1 $frequency $frequency
  let yrep = -i(vreplica)
  let ymain = -i(vmain)
  let yreal[code] = real(yrep)
  let yimag[code] = imag(yrep)
  let crep[code] = imag(yrep)/omega
  let cmain[code] = imag(ymain)/omega
  if code = 0
    let cbase = imag(-i(vbase))/omega
    let plate[0] = real(v(xrep.xgroups.plate0))
    let plate[1] = real(v(xrep.xgroups.plate1))
    let plate[2] = real(v(xrep.xgroups.plate2))
    let plate[3] = real(v(xrep.xgroups.plate3))
    let plate[4] = real(v(xrep.xgroups.plate4))
  end
  let code = code + 1
end

* groups alone against code 0
let group = 0
let offtotal = 0
while group < 5
  let code = 2^group
  let dreal = yreal[code] - yreal[0]
  let dimag = yimag[code] - yimag[0]
  let cgroup = 1e12*dimag/omega
  let loss = 1000*dreal/dimag
  let coff = 1e15*(dimag/omega)*(1 - plate[group])/plate[group]
  let offtotal = offtotal + coff
  echo "group_c_pf_$&group = $&cgroup"
  echo "group_loss_mrad_$&group = $&loss"
  echo "group_off_ff_$&group = $&coff"
  let group = group + 1
end
echo "groups_off_ff = $&offtotal"

* code 0 and the range on the node total
let c0 = 1e12*crep[0]
let base = 1e12*cbase
let off0 = 1000*(c0 - base)
let loss0 = 1000*yreal[0]/yimag[0]
let loss31 = 1000*yreal[31]/yimag[31]
echo "base_pf = $&base"
echo "code0_pf = $&c0"
echo "code0_off_ff = $&off0"
echo "code0_loss_mrad = $&loss0"
echo "code31_loss_mrad = $&loss31"
let c31 = 1e12*crep[31]
echo "code31_pf = $&c31"
let range = ($fixed + c31)/($fixed + c0)
echo "range = $&range"

* monotonicity and the largest step on the node total
let worst = 0
let falls = 0
let code = 1
while code < 32
  let ratio = ($fixed + 1e12*crep[code])/($fixed + 1e12*crep[code - 1])
  if ratio > worst
    let worst = ratio
  end
  if ratio <= 1
    let falls = falls + 1
  end
  let code = code + 1
end
echo "largest_step = $&worst"
echo "monotonic_falls = $&falls"

* main over replica, banks alone
let ratio0 = cmain[0]/crep[0]
let ratio15 = cmain[15]/crep[15]
let ratio31 = cmain[31]/crep[31]
echo "main_over_replica_0 = $&ratio0"
echo "main_over_replica_15 = $&ratio15"
echo "main_over_replica_31 = $&ratio31"

* every code as a line for the record
let code = 0
while code < 32
  let cc = 1e12*crep[code]
  let cm = 1e12*cmain[code]
  let ll = 1000*yreal[code]/yimag[code]
  echo "code $&code replica_pf $&cc main_pf $&cm loss_mrad $&ll"
  let code = code + 1
end

* off state in a transient
tran 1n 12u
meas tran plate_first0 min v(xoff.xgroups.plate0) from=2.2u to=3.2u
meas tran plate_first4 min v(xoff.xgroups.plate4) from=2.2u to=3.2u
meas tran plate_late4 min v(xoff.xgroups.plate4) from=10u to=12u
meas tran plate_high4 max v(xoff.xgroups.plate4) from=10u to=12u
meas tran edge_fall trig v(boff4) val={0.9*$supply} fall=1 targ v(boff4) val={0.1*$supply} fall=1
let first = min(plate_first0, plate_first4)
echo "off_plate_first_low_v = $&first"
echo "off_plate_late_low_v = $&plate_late4"
echo "off_plate_late_high_v = $&plate_high4"
let edge = 1e9*edge_fall
echo "code_edge_ns = $&edge"
.endc
.end

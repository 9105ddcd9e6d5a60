hadvane ckbank_ac: coupling bank against the x node over the 32 codes
.param vcm=1.0 cfix=1.2p fmeas=2.2e6
.include spice/bank.spice
.include spice/ckbank.spice

vsupply vdd 0 dc {vdd}

vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
xbuffer c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd 0 codebuf

* x node of the main filter: its own bank and the coupling bank to a far node held at ac ground
vnear xa 0 dc {vcm} ac 1
vfar xb 0 dc {vcm} ac 0
xnode xa b0 b1 b2 b3 b4 vdd 0 bank_mainx
xcoupling xa xb b0 b1 b2 b3 b4 vdd 0 ckbank

* the coupling bank alone, for its capacitance to ground
valone na 0 dc {vcm} ac 1
vaway nb 0 dc {vcm} ac 0
xalone na nb b0 b1 b2 b3 b4 vdd 0 ckbank

* replica node for the main-to-replica ratio
vreplica nrep 0 dc {vcm} ac 1
xrep nrep b0 b1 b2 b3 b4 vdd 0 bank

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
let value = @vnear[dc]
set common = $&value
let omega = 2*pi*$frequency

let ckreal = vector(32)
let ckimag = vector(32)
let cnode = vector(32)
let cgroundck = vector(32)
let crep = vector(32)
let zero = vector(4)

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
  let ycouple = i(vfar)
  let ckreal[code] = real(ycouple)
  let ckimag[code] = imag(ycouple)
  let cnode[code] = imag(-i(vnear))/omega
  let cgroundck[code] = (imag(-i(valone)) - imag(i(vaway)))/omega
  let crep[code] = imag(-i(vreplica))/omega
  let code = code + 1
end

* groups alone against code 0, at the bench's common mode
let group = 0
let worstloss = 0
while group < 5
  let code = 2^group
  let dreal = ckreal[code] - ckreal[0]
  let dimag = ckimag[code] - ckimag[0]
  let cgroup = 1e15*dimag/omega
  let loss = 1000*dreal/dimag
  if abs(loss) > worstloss
    let worstloss = abs(loss)
  end
  echo "ck_group_ff_$&group = $&cgroup"
  echo "ck_group_loss_mrad_$&group = $&loss"
  let group = group + 1
end
echo "ck_worst_group_loss_mrad = $&worstloss"

* coupling and node at codes 0, 15 and 31
let ck0 = 1e12*ckimag[0]/omega
let ck15 = 1e12*ckimag[15]/omega
let ck31 = 1e12*ckimag[31]/omega
echo "ck_code0_pf = $&ck0"
echo "ck_code31_pf = $&ck31"
let node0 = $fixed + 1e12*cnode[0]
let node15 = $fixed + 1e12*cnode[15]
let node31 = $fixed + 1e12*cnode[31]
let k0 = ck0/node0
let k15 = ck15/node15
let k31 = ck31/node31
echo "k_code0 = $&k0"
echo "k_code15 = $&k15"
echo "k_code31 = $&k31"
let mr0 = cnode[0]/crep[0]
let mr15 = cnode[15]/crep[15]
let mr31 = cnode[31]/crep[31]
echo "x_over_replica_0 = $&mr0"
echo "x_over_replica_15 = $&mr15"
echo "x_over_replica_31 = $&mr31"
let par0 = 1e15*cgroundck[0]
let par31 = 1e15*cgroundck[31]
echo "ck_to_ground_code0_ff = $&par0"
echo "ck_to_ground_code31_ff = $&par31"

* monotonicity of the coupling
let falls = 0
let code = 1
while code < 32
  if ckimag[code] <= ckimag[code - 1]
    let falls = falls + 1
  end
  let code = code + 1
end
echo "ck_monotonic_falls = $&falls"

let code = 0
while code < 32
  let cc = 1e12*ckimag[code]/omega
  let cn = $fixed + 1e12*cnode[code]
  let kk = cc/cn
  let ll = 1000*ckreal[code]/ckimag[code]
  echo "code $&code ck_pf $&cc node_pf $&cn k $&kk loss_mrad $&ll"
  let code = code + 1
end

* group losses at the ends of the common-mode range
foreach level 0.9 1.2
  alter vnear dc = $level
  alter vfar dc = $level
  alter vc0 dc = 0
  alter vc1 dc = 0
  alter vc2 dc = 0
  alter vc3 dc = 0
  alter vc4 dc = 0
  ac lin 1 $frequency $frequency
  let zero[0] = real(i(vfar))
  let zero[1] = imag(i(vfar))
  alter vc4 dc = $supply
  ac lin 1 $frequency $frequency
  let zero[2] = 1000*(real(i(vfar)) - zero[0])/(imag(i(vfar)) - zero[1])
  alter vc4 dc = 0
  alter vc0 dc = $supply
  ac lin 1 $frequency $frequency
  let zero[3] = 1000*(real(i(vfar)) - zero[0])/(imag(i(vfar)) - zero[1])
  let lossl = zero[3]
  let loss = zero[2]
  echo "cm $level group0_loss_mrad $&lossl group4_loss_mrad $&loss"
  if $level = 0.9
    echo "ck_group4_loss_mrad_cm0p9 = $&loss"
  else
    echo "ck_group4_loss_mrad_cm1p2 = $&loss"
  end
end
.endc
.end

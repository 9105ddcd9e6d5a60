hadvane filter two-tone: IM3 of the core at the replica's lock, tail current held
.param fref=2e6 iguess=2u atone=0.02
.include spice/inputs.spice

vdd vdd 0 dc {vdd}

* tail current per unit pair into a tail-unit diode, and 1.1 times its half into a load-unit diode
iunit vdd isense dc {iguess}
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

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
let lock_ua = 1e6 * $itail
echo "lock_iu_ua = $&lock_ua"

save v(out_p) v(out_n)
tran 4n 60u 0 4n
linearize v(out_p) v(out_n)
let vd = v(out_p) - v(out_n)
let win = time ge 40u
let nwin = mean(win)
* tone and product amplitudes over the last 20 us, exactly one period of 50 kHz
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

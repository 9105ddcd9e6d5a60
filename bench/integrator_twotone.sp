Two-tone intermodulation of one integrator at the fast corner's lock currents
.param ilow=1.02u ilock=1.26u
.include spice/integrator.spice

vsupply vdd 0 {vdd}

* 1.02 and 1.26 uA per unit pair are the fast corner's locks at 1.8 and 2 MHz (filterac)
iunit vdd isense {ilow}
vsense isense vctl 0
xctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
fload vbp 0 vsense 0.55
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* sweep currents, read back in the control block
vlow low 0 dc {ilow}
vlock lock 0 dc {ilock}
rlow low 0 1meg
rlock lock 0 1meg

* 20 mV peak tones at 1.95 and 2.05 MHz, differential, on the output common mode
vtone1 tone1 0 dc 0 sin(0 20m 1.95meg)
vtone2 tones tone1 dc 0 sin(0 20m 2.05meg)
einp inp 0 vol='(v(outp)+v(outn))/2+v(tones)/2'
einn inn 0 vol='(v(outp)+v(outn))/2-v(tones)/2'

ecm cm 0 vol='(v(outp) + v(outn))/2'
xdut inp inn outp outn cm cm vctl vbp vdd 0 integrator
cloadp outp 0 5.6p
cloadn outn 0 5.6p

.save v(outp) v(outn)

.control
let case = 0
let ends = @vlow[dc]
set ilow = $&ends
let ends = @vlock[dc]
set ilock = $&ends
foreach iu $ilow $ilock
  alter iunit dc = $iu
  tran 2n 60u 0 5n
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  let win = time ge 40u
  let nwin = mean(win)
  * tone and product amplitudes over the last 20 us, exactly one period of 50 kHz
  let a1 = 2*sqrt(mean(win*vd*cos(2*pi*1.95e6*time))^2 + mean(win*vd*sin(2*pi*1.95e6*time))^2)/nwin
  let a2 = 2*sqrt(mean(win*vd*cos(2*pi*2.05e6*time))^2 + mean(win*vd*sin(2*pi*2.05e6*time))^2)/nwin
  let p1 = 2*sqrt(mean(win*vd*cos(2*pi*1.85e6*time))^2 + mean(win*vd*sin(2*pi*1.85e6*time))^2)/nwin
  let p2 = 2*sqrt(mean(win*vd*cos(2*pi*2.15e6*time))^2 + mean(win*vd*sin(2*pi*2.15e6*time))^2)/nwin
  * the outputs integrate the current, so each line is weighted by its frequency
  let r1 = p1*1.85/(a1*1.95)
  let r2 = p2*2.15/(a2*2.05)
  let im3 = r1
  if r2 > r1
    let im3 = r2
  end
  let im3_dbc = 20*log10(im3)
  let case = case + 1
  if case = 1
    echo "im3_lock_1p8mhz_dbc = $&im3_dbc"
  else
    echo "im3_lock_2mhz_dbc = $&im3_dbc"
  end
end
.endc
.end

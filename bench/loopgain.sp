hadvane loopgain: lock-loop gain by series injection at vtune, after lock
.param fref=2e6 tpd_release=2.02u tinj=40u tstart=80u tstop=160u ainj=2m fstep=12.5k
.include spice/hadvane_lvt.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_source 0 pwl(0 0 1u {vdd} {tpd_release - 20n} {vdd} {tpd_release} 0)
rpd pd_source pd 1k

* normal operation
vtest pd_test 0 dc 0
rtest0 pd_test tune_test0 1k
rtest1 pd_test tune_test1 1k

vrefp refs_p 0 sin(0.9 0.1 {fref})
vrefn refs_n 0 sin(0.9 -0.1 {fref})
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

vsigp sigs_p 0 dc 0.9
vsign sigs_n 0 dc 0.9
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k

xdut in_p in_n ref_p ref_n out_p out_n amp ctl pd tune_test0 tune_test1 vdd 0 hadvane_lvt_open

cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune amp 0 10p

* The band calibration holds vtune at vcal until about 32 us after pd falls, and the lock settles
* about 14 us later at slow and slow_cold, so the window opens at 80 us.
* Series injection between the loop amplifier's output (amp, with the pin load) and the V-to-I input
* (ctl). ngspice cannot linearize the detector, a switching mixer on the reference, so the loop gain
* is read from the transient: -amp/ctl at each tone over a window that holds whole periods of all.
* The tones start at tinj, after the search, whose trials they would move, and the window sees
* them in steady state once the loop has locked.
binj ctl amp v = {ainj} * (time > {tinj} ? 1 : 0) * (sin(2*pi*fstep*time) + sin(2*pi*2*fstep*time) + sin(2*pi*3*fstep*time)
+ + sin(2*pi*4*fstep*time) + sin(2*pi*6*fstep*time) + sin(2*pi*8*fstep*time)
+ + sin(2*pi*12*fstep*time) + sin(2*pi*16*fstep*time))

* record constants for the post script
vfref fref 0 dc {fref}
vrelease release 0 dc {tpd_release}
vtstart tstart 0 dc {tstart}
vtstop tstop 0 dc {tstop}
vfstep fstep 0 dc {fstep}

.options method=gear klu
.save v(fref) v(release) v(tstart) v(tstop) v(fstep) v(amp) v(ctl) v(xdut.hp_p) v(xdut.hp_n) v(xdut.refc_p) v(xdut.refc_n)
.tran 5n {tstop} 0 5n

.control
run
let hp = v(xdut.hp_p) - v(xdut.hp_n)
let refc = v(xdut.refc_p) - v(xdut.refc_n)
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat hp refc v(amp) v(ctl) v(fref) v(release) v(tstart) v(tstop) v(fstep)
.endc
.end

* Hadvane behavioural model
* Needs the OSDI of hadvane.va loaded, the .param values of one tail current and a passive subcircuit
* (the extracted MIM, wiring and bank switches at one band code) with the port order of xpassive
* below. Every node sits at 0 V, which stands for the common mode.

.model gmcell transconductor iu_ref={pair_iu_ref} gu_ref={pair_gu_ref} gu_exp={pair_gu_exp}
+ fp_ref={pair_fp_ref} fp_exp={pair_fp_exp} vod_ref={pair_vod_ref} vod_exp={pair_vod_exp}
+ vn2_ref={pair_vn2_ref} vn2_exp={pair_vn2_exp} vn2_count=7

.model followercell follower iu_ref={follower_iu_ref} gain_ref={follower_gain_ref}
+ gain_exp={follower_gain_exp} fp_ref={follower_fp_ref} fp_exp={follower_fp_exp}

* Terminated form: tie tp to outp and tn to outn. Unterminated form: tie both to 0.
* The termination unit's noise is part of the integrator's vn2, so its own is off.
.subckt integrator inp inn outp outn tp tn ctl
npair inp inn outp outn ctl gmcell count=7
nterm tp tn outn outp ctl gmcell count=1 vn2_ref=0
gop outp 0 outp 0 {integrator_go}
gon outn 0 outn 0 {integrator_go}
cinp inp 0 {integrator_cin}
cinn inn 0 {integrator_cin}
coutp outp 0 {integrator_cout}
coutn outn 0 {integrator_cout}
ctermp tp 0 {integrator_cin/7}
ctermn tn 0 {integrator_cin/7}
.ends integrator

.subckt buffer inp inn outp outn ctl
nfollow inp inn outp outn ctl followercell
cinp inp 0 {follower_cin}
cinn inn 0 {follower_cin}
.ends buffer

.subckt model_core inp inn outp outn refp refn hpp hpn twinp twinn ctl

* input transconductor, 2.5 units into x1
* Its drains and loads are not in the block runs, so they are taken as 2.5 of the 8 unit pairs of
* an integrator's own output conductance and capacitance.
ngin inp inn x1p x1n ctl gmcell count=2.5
cginp inp 0 {integrator_cin*2.5/7}
cginn inn 0 {integrator_cin*2.5/7}
ggip x1p 0 x1p 0 {integrator_go*2.5/8}
ggin x1n 0 x1n 0 {integrator_go*2.5/8}
cgop x1p 0 {integrator_cout*2.5/8}
cgon x1n 0 {integrator_cout*2.5/8}

* resonator 1, terminated at x1
xint_x1 y1n y1p x1p x1n x1p x1n ctl integrator
xint_y1 x1p x1n y1p y1n 0 0 ctl integrator

* resonator 2, terminated at x2
xint_x2 y2n y2p x2p x2n x2p x2n ctl integrator
xint_y2 x2p x2n y2p y2n 0 0 ctl integrator

* output buffer
xbuffer x2p x2n outp outn ctl buffer

* replica, terminated at hp
xint_x yrn yrp hpp hpn hpp hpn ctl integrator
xint_y hpp hpn yrp yrn 0 0 ctl integrator

* twin buffer and detector input
xtwin hpp hpn twinp twinn ctl buffer
cdetp hpp 0 {detector_cin}
cdetn hpn 0 {detector_cin}

* node capacitors, coupling and injection
xpassive x1p x1n y1p y1n x2p x2n y2p y2n hpp hpn yrp yrn inp inn refp refn outp outn twinp twinn passive

.ends model_core

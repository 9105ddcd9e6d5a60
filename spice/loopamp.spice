.subckt loopamp inp inn out pd hold floor vbias vdd vss

* loop filter
* input gm near 0.9 uS from 1.10 MOhm between the sources (1.25 MOhm res high); with cc and rz it keeps the gain above
* the zero below one at the highest-gain corner, so the crossover stays under the envelope pole
.param rdeg_length=1100
* rz 87.5 kOhm, zero near 75 kHz with cc (bench passives, tt)
.param rz_length=87
* cc 24 pF on a square mim
.param cc_side=110
* 290 kOhm, the acquisition pair steers its whole tail at 0.65 V
.param racq_length=290

* bias diode, eight units for the 5 uA from the bias block
xnb1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb6 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb7 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb8 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input stage
* four half units a side, 1.25 uA, so the degeneration and not the tail limits the
* current at the detector's full scale; the tails' mismatch current crosses the 1 MOhm, so
* less current in more area keeps it near 6 mV of offset
xntail_p1 srcp vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail_p2 srcp vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail_p3 srcp vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail_p4 srcp vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail_n1 srcn vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail_n2 srcn vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail_n3 srcn vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail_n4 srcn vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 128 um2 a side for offset, long for drain headroom at the top of the input range
xninp1 stage1 inp srcp vss sky130_fd_pr__nfet_01v8 w=3.2 l=20 ad=0.93 as=0.93 pd=7.98 ps=7.98
xninp2 stage1 inp srcp vss sky130_fd_pr__nfet_01v8 w=3.2 l=20 ad=0.93 as=0.93 pd=7.98 ps=7.98
xninn1 mirror inn srcn vss sky130_fd_pr__nfet_01v8 w=3.2 l=20 ad=0.93 as=0.93 pd=7.98 ps=7.98
xninn2 mirror inn srcn vss sky130_fd_pr__nfet_01v8 w=3.2 l=20 ad=0.93 as=0.93 pd=7.98 ps=7.98
* degeneration between the sources carries no dc current
xrdeg srcp srcn vss sky130_fd_pr__res_high_po_0p35 l={rdeg_length}

* mirror, large and degenerated, because pfet_01v8_lvt threshold mismatch
* otherwise dominates the offset; W/L of 4 and 61 kOhm leave drain room for the pair at 1.62 V
xpm1 mirror mirror mirror_src vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpm2 stage1 mirror stage1_src vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrm1 vdd mirror_src vss sky130_fd_pr__res_high_po_0p35 l=60
xrm2 vdd stage1_src vss sky130_fd_pr__res_high_po_0p35 l=60

* output stage
* vsg matched to the mirror for zero systematic offset (twice its width for twice its
* current), short to keep its gate small against rz
xpout out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
* sixteen units, 10 uA: vtune falls at about 0.4 V/us against 0.15 with eight; with eight,
* three pull units left two of eight fast mismatch samples in a limit cycle
xnsink1 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink2 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink3 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink4 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink5 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink6 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink7 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink8 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink9 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink10 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink11 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink12 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink13 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink14 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink15 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink16 out vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* acquisition path
* A second input pair, less degenerated, whose drain currents meet current thresholds. Its output
* into stage1 is zero until the detector output exceeds about 0.22 V, a third of its full scale,
* so the linear loop alone sets the lock and its stability.
xacqtail_p1 acq_srcp vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three bias units a side
xacqtail_p2 acq_srcp vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xacqtail_p3 acq_srcp vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xacqtail_n1 acq_srcn vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xacqtail_n2 acq_srcn vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xacqtail_n3 acq_srcn vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xacqin_p acq_zp inp acq_srcp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xacqin_n acq_zn inn acq_srcn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xacqdeg acq_srcp acq_srcn vss sky130_fd_pr__res_high_po_0p35 l={racq_length}

* thresholds: four pmos bias units feed each drain, and only the drain current beyond them reaches
* the diode beside them, which keeps the input device out of triode while it conducts
xpbsink pbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit
xpbdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pmos path unit
xacqth_p1 acq_zp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqth_p2 acq_zp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqth_p3 acq_zp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqth_p4 acq_zp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqth_n1 acq_zn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqth_n2 acq_zn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqth_n3 acq_zn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqth_n4 acq_zn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqdiode_p acq_zp acq_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqdiode_n acq_zn acq_zn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* negative error pushes stage1 up, so vtune falls; three units, as many as pull, since with
* the 10 uA sink five overshot into a limit cycle from the top of the range at fast
xacqpush1 stage1 acq_zn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqpush2 stage1 acq_zn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqpush3 stage1 acq_zn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* positive error pulls stage1 down through one more mirror, three units; the replica and
* detector answer about 3 us late, so five overshot into a limit cycle with a fast mismatch
* sample, and two were too slow from the floor at slow_cold
xacqcopy acq_turn acq_zp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacqturn acq_turn acq_turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nmos path unit
xacqpull1 stage1 acq_turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xacqpull2 stage1 acq_turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xacqpull3 stage1 acq_turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lag-lead network
xcc zero out sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrz stage1 zero vss sky130_fd_pr__res_high_po_0p35 l={rz_length}

* power-down
* pmos switches are pfet_01v8, because an off lvt device leaks more than
* the input stage current when hot
* minimum inverter
xipd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xind pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small switches, the pmos one long for leakage
xnbiasoff vbias pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* in power-down stage1 is held near vdd - vth of the output device, not at vdd: a diode-connected
* copy of the output device carries cc's charging current, so cc charges only to where the output
* device starts to conduct, however long pd is held, and the output device carries no more than
* that decaying current against the pull-down; at release stage1 need not slew through cc first
xpstageoff clamp pdbi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpclamp stage1 stage1 clamp vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=2 ad=6.09 as=6.09 pd=42.58 ps=42.58
* pulls vtune and its 10 pF to vss within tens of ns
xnoutoff out pdi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold preset
* While hold is high the clamp's diode, a copy of the output device, carries a copy of the output
* sink's current. stage1 then sits where the output stage neither sources nor sinks against the
* hold, cc charges to the held vtune, and at release the loop integrates on from there. With floor
* high the sink copy stays off and stage1 rests at the clamp as in power-down, with the output at vss.
xihold_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xihold_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcopyon_p1 copyon_mid holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyon_p2 copyon floor copyon_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyon_n1 copyon holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcopyon_n2 copyon floor vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wide, since its drop at the copy's current offsets stage1, and long, since at minimum length
* it leaks tens of pA into stage1 through the clamp at 27 C
xpclamphold clamp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink copy, sixteen units
xncopyswitch stage1 copyon copy_top vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy1 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy2 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy3 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy4 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy5 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy6 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy7 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy8 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy9 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy10 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy11 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy12 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy13 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy14 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy15 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncopy16 copy_top vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rz shorted while held, so cc follows stage1 well within a microsecond rather than over rz cc.
* The gate is lvt because stage1 sits 0.8 V (slow_cold) to 1.3 V (fast) above vss. Off, each gate
* is beyond the range of the nodes it switches, so neither device leaks onto stage1.
xpzeroshort stage1 holdb zero vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnzeroshort stage1 hold zero vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed release
* the amplifier is released about 2 us after pd falls, once the bias block's start-up
* surge has passed and the detector output is valid; pd rising still acts at once
xdelay_res pdb delayed vss sky130_fd_pr__res_high_po_0p35 l=1100  $ 1.10 Mohm, with the cap about 3 us
xdelay_cap delayed vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38  $ 2.9 pF
xdelay_reset delayed pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the cap at once on pd
xipdi pdi delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xindi pdi delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipdbi pdbi pdi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xindbi pdbi pdi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

cwire_vbias vbias vss 10f
cwire_srcp srcp vss 5f
cwire_srcn srcn vss 5f
cwire_stage1 stage1 vss 10f
cwire_mirror mirror vss 5f
cwire_stage1_src stage1_src vss 5f
cwire_mirror_src mirror_src vss 5f
cwire_zero zero vss 15f
cwire_acq_srcp acq_srcp vss 3f
cwire_acq_srcn acq_srcn vss 3f
cwire_acq_zp acq_zp vss 3f
cwire_acq_zn acq_zn vss 3f
cwire_acq_turn acq_turn vss 3f
cwire_pbias pbias vss 3f
cwire_out out vss 20f
cwire_pdb pdb vss 3f
cwire_delayed delayed vss 3f
cwire_pdi pdi vss 3f
cwire_pdbi pdbi vss 3f
cwire_clamp clamp vss 3f
cwire_holdb holdb vss 3f
cwire_copyon copyon vss 3f
cwire_copy_top copy_top vss 3f

.ends loopamp

hadvane bandcal_cosim: the band calibration RTL in d_cosim with an analog stand-in for the replica
.param fref=2e6 target=13 unit=0.1194 tstop=30u
* the stand-in resonates at strength / (1 + unit x code) MHz, half a step above the reference at the target
.param strength={fref / 1e6 * sqrt((1 + unit * target) * (1 + unit * (target + 1)))}

vclk clk 0 pulse(0 {vdd} 100n 10n 10n {0.5 / fref - 10n} {1 / fref})
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
vrefok ref_ok 0 pwl(0 0 1.5u 0 1.52u {vdd})
voutside outside 0 dc 0
vabove above 0 dc 0
vtest1 tune_test1 0 dc 0
vtest0 tune_test0 0 dc 0

* inputs
ain [above tune_test1 tune_test0 outside cmp ref_ok pd clk]
+ [above_d tune_test1_d tune_test0_d outside_d cmp_d ref_ok_d pd_d clk_d] input_bridge
* one threshold, because a band between in_low and in_high gives the RTL an unknown state, and
* 0 to x then x to 1 are two rising clock edges
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}

abandcal [above_d tune_test1_d tune_test0_d outside_d cmp_d ref_ok_d pd_d clk_d]
+ [awake_d done_d az_d preset1_d preset0_d hold_d code4_d code3_d code2_d code1_d code0_d] bandcal
.model bandcal d_cosim simulation="$ROOT/build/rtl/bandcal_cosim.so"

* outputs
aout [awake_d done_d az_d preset1_d preset0_d hold_d code4_d code3_d code2_d code1_d code0_d]
+ [awake done az preset1 preset0 hold code4 code3 code2 code1 code0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* replica stand-in: its frequency follows the code with a 300 ns lag, and the comparator
* compares it with the reference only while az is low
bcode code_value 0 v={(16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / vdd}
bfreq freq_drive 0 v={strength} / (1 + {unit} * v(code_value))
rfreq freq_drive freq 30k
cfreq freq 0 10p
bcmp cmp_drive 0 v={vdd} * (v(az) < {vdd / 2} ? (v(freq) > {fref / 1e6} ? 1 : 0) : 0)
rcmp cmp_drive cmp 10k
ccmp cmp 0 100f

.save v(clk) v(pd) v(code_value) v(freq) v(cmp) v(az) v(hold) v(done)
.tran 5n {tstop}
.meas tran code find v(code_value) at={tstop - 100n}
.meas tran done_time when v(done)={vdd / 2} rise=1
.end

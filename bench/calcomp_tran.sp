hadvane calcomp_tran: auto-zeroed clocked comparator, decisions on small steps and residual offset
.include spice/calcomp.spice
.param period=500n cycle={3 * period}
.param tstop={31 * cycle}

* bias output standing in for one of the bias block's own
vsupply_bias vdd_bias 0 {vdd}
vpd pd 0 0
xbias pd ib_vtoi ib_pdet ib_loop vdd_bias 0 bias
xload_vtoi ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_loop ib_loop ib_loop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector stand-in
* Six decisions at +2, -2, +5, -5, +20 and -20 mV, then a staircase from -6 to +6 mV in 0.5 mV
* steps whose first high decision gives the offset. Each value is applied at the start of its
* decision cycle, settles through 300 ns, and rides on the detector's common mode (its load drop
* below vdd) with a 4 MHz common-mode ripple of 30 mV.
bstep step 0 v=floor(time / {cycle}) < 6 ?
+ (floor(time / {cycle}) == 0 ? 2m : floor(time / {cycle}) == 1 ? -2m : floor(time / {cycle}) == 2 ? 5m :
+ floor(time / {cycle}) == 3 ? -5m : floor(time / {cycle}) == 4 ? 20m : -20m)
+ : -6m + 0.5m * (floor(time / {cycle}) - 6)
rsettle step settled 30k
csettle settled 0 10p
bsource_p source_p 0 v={vdd - 0.38} + 0.03 * sin(6.283185307 * 4e6 * time) + 0.5 * v(settled)
bsource_n source_n 0 v={vdd - 0.38} + 0.03 * sin(6.283185307 * 4e6 * time) - 0.5 * v(settled)
* the detector's output resistance and pole capacitor
rout_p source_p inp 1meg
rout_n source_n inn 1meg
cpole_p inp 0 40f
cpole_n inn 0 40f

* clocks with 5 ns edges through 1 kohm: the comparator clock rises half a period after az falls
vclk clk_source 0 pulse(0 {vdd} {period / 2} 5n 5n {period / 2 - 5n} {period})
rclk clk_source clk 1k
vaz az_source 0 pulse({vdd} 0 {2 * period} 5n 5n {period - 5n} {cycle})
raz az_source az 1k

vsupply vdd 0 {vdd}
xdut inp inn clk az out ib_pdet vdd 0 calcomp
cload out 0 10f

.csparam cycle={cycle}
.csparam period={period}
.csparam tstop={tstop}
.csparam supply={vdd}

.control
save v(out) v(settled) v(inp) v(inn) v(az) v(clk) i(vsupply)
tran 1n $&tstop

* each decision is read after its latching edge and before the next
let read_delay = 2 * period + period / 2 + 150n
let index = 0
let names = 0
foreach name p2mv n2mv p5mv n5mv p20mv n20mv
  let at = index * cycle + read_delay
  meas tran decision find v(out) at=$&at
  let bit = decision gt supply / 2
  echo "decision_$name = $&bit"
  let index = index + 1
end

* staircase: the first high decision
let offset_mv = 99
let step = 0
while step < 25
  let at = (6 + step) * cycle + read_delay
  meas tran decision find v(out) at=$&at
  if decision gt supply / 2
    if offset_mv gt 90
      let offset_mv = -6 + 0.5 * step - 0.25
    end
  end
  let step = step + 1
end
echo "offset_mv = $&offset_mv"

meas tran current avg i(vsupply) from=0 to=$&tstop
let supply_ua = -1e6 * current
echo "supply_ua = $&supply_ua"
.endc
.end

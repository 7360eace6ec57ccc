calibration logic in ngspice, scalp_logic co-simulated with a fixed comparator pattern

.include ip/scalp_logic.spice

* the edge counts below integrate |dv/dt|, which trapezoidal ringing on the gate outputs inflates
.option method=gear

.param per=8333.333n
.param trst={1.3*per}

vdd vdd 0 {vdd}

* clock, phases and reset from kit inverters
vclk clkn 0 pulse({vdd} 0 0 1n 1n {per/2-1n} {per})
vph1 ph1n 0 pulse({vdd} 0 50n 1n 1n {per/2-101n} {per})
vph2 ph2n 0 pulse({vdd} 0 {per/2+50n} 1n 1n {per/2-101n} {per})
vrst rstn 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
xiclk clk clkn vdd 0 sg13g2_inv_2
xiph1 ph1 ph1n vdd 0 sg13g2_inv_1
xiph2 ph2 ph2n vdd 0 sg13g2_inv_1
xirst rst_n rstn vdd 0 sg13g2_inv_1

* comparator stand-in, decisions 1 0 1 1 0 in active periods 16 to 20 (final code +6)
* each decision appears when the latch would resolve, 88 ns before clk falls
* active period p starts at (p + 2) periods, because reset is released in period 0 and run waits two edges
vcmp cmpn 0 pwl(0 {vdd}
+ {18.5*per-88n} {vdd} {18.5*per-87n} 0
+ {19.5*per-88n} 0 {19.5*per-87n} {vdd}
+ {20.5*per-88n} {vdd} {20.5*per-87n} 0
+ {22.5*per-88n} 0 {22.5*per-87n} {vdd})
xicmp cmp cmpn vdd 0 sg13g2_inv_1

xdut clk rst_n cmp run selp seln cfsel trim0 trim1 trim2 trim3 trim4 half cal cal_done decide vdd 0 scalp_logic

* next-stage gate loads
xl0 l0 run vdd 0 sg13g2_inv_1
xl1 l1 selp vdd 0 sg13g2_inv_1
xl2 l2 seln vdd 0 sg13g2_inv_1
xl3 l3 cfsel vdd 0 sg13g2_inv_1
xl4 l4 trim0 vdd 0 sg13g2_inv_1
xl5 l5 trim1 vdd 0 sg13g2_inv_1
xl6 l6 trim2 vdd 0 sg13g2_inv_1
xl7 l7 trim3 vdd 0 sg13g2_inv_1
xl8 l8 trim4 vdd 0 sg13g2_inv_1
xl9 l9 half vdd 0 sg13g2_inv_1
xl10 l10 cal vdd 0 sg13g2_inv_1
xl11 l11 cal_done vdd 0 sg13g2_inv_1
* the comparator's enable latch, gated by ph2 here because the bench has no ph2e
xl12 l12 decide ph2 vdd 0 sg13g2_dlhq_1

.save v(clk) v(ph1) v(ph2) v(rst_n) v(cmp) v(run) v(selp) v(seln) v(cfsel) v(half) v(cal) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(decide)

.control
tran 100n 233.34u

let vh = mean(v(vdd)) / 2
let per = 8333.333e-9

* reset state, half a period before release
meas tran reset_run find v(run) at=0.8*per
meas tran reset_cal find v(cal) at=0.8*per
meas tran reset_done find v(cal_done) at=0.8*per
meas tran reset_trim4 find v(trim4) at=0.8*per
meas tran reset_half find v(half) at=0.8*per
let reset_wrong = (reset_run gt vh) + (reset_cal lt vh) + (reset_done gt vh) + (reset_trim4 gt vh) + (reset_half gt vh)
echo "reset_outputs_wrong = $&reset_wrong"

* clk rising edges from reset release to cal_done
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_edge1 when v(clk)=$&vh rise=1 td=$&t_rst
meas tran t_done when v(cal_done)=$&vh rise=1
meas tran t_run when v(run)=$&vh rise=1
let cal_cycles = floor((t_done - t_edge1) / per + 0.5) + 1
let run_edge = floor((t_run - t_edge1) / per + 0.5) + 1
echo "cal_cycles = $&cal_cycles"
echo "run_edge = $&run_edge"

* trial code in the ph1 of each decision period, and the final code
let k = 16
while k le 21
  let at = (k + 2) * per + per / 4
  meas tran b0 find v(trim0) at=$&at
  meas tran b1 find v(trim1) at=$&at
  meas tran b2 find v(trim2) at=$&at
  meas tran b3 find v(trim3) at=$&at
  meas tran b4 find v(trim4) at=$&at
  meas tran bh find v(half) at=$&at
  let code = (b0 gt vh) + 2 * (b1 gt vh) + 4 * (b2 gt vh) + 8 * (b3 gt vh) - 16 * (b4 gt vh)
  let halfbit = bh gt vh
  echo "code_p$&k = $&code"
  echo "half_p$&k = $&halfbit"
  let k = k + 1
end
meas tran f0 find v(trim0) at=25.5*per
meas tran f1 find v(trim1) at=25.5*per
meas tran f2 find v(trim2) at=25.5*per
meas tran f3 find v(trim3) at=25.5*per
meas tran f4 find v(trim4) at=25.5*per
meas tran fh find v(half) at=25.5*per
let trim_final = (f0 gt vh) + 2 * (f1 gt vh) + 4 * (f2 gt vh) + 8 * (f3 gt vh) - 16 * (f4 gt vh)
let half_final = fh gt vh
echo "trim_final = $&trim_final"
echo "half_final = $&half_final"

* select edges while the select's own phase is high, trim edges outside the gap before ph2
* the total variation of a node over an edge is vdd, so integrating abs(deriv) counts edges
let in1 = v(ph1) gt vh
let in2 = v(ph2) gt vh
let busy = ((v(ph1) gt vh) + (v(ph2) gt vh) + (v(clk) gt vh)) gt 0
let wselp = abs(deriv(v(selp)))
let wseln = abs(deriv(v(seln)))
let wcfsel = abs(deriv(v(cfsel)))
let wtrim = abs(deriv(v(trim0))) + abs(deriv(v(trim1))) + abs(deriv(v(trim2))) + abs(deriv(v(trim3))) + abs(deriv(v(trim4))) + abs(deriv(v(half)))
let wselp1 = wselp * in1
let wseln2 = wseln * in2
let wcfsel2 = wcfsel * in2
let wtrimb = wtrim * busy
meas tran vselp1 integ wselp1 from=1.2*per
meas tran vseln2 integ wseln2 from=1.2*per
meas tran vcfsel2 integ wcfsel2 from=1.2*per
meas tran vtrimb integ wtrimb from=1.2*per
let selp_edges_in_ph1 = vselp1 / (2 * vh)
let seln_edges_in_ph2 = vseln2 / (2 * vh)
let cfsel_edges_in_ph2 = vcfsel2 / (2 * vh)
let trim_edges_outside_gap = vtrimb / (2 * vh)
echo "selp_edges_in_ph1 = $&selp_edges_in_ph1"
echo "seln_edges_in_ph2 = $&seln_edges_in_ph2"
echo "cfsel_edges_in_ph2 = $&cfsel_edges_in_ph2"
echo "trim_edges_outside_gap = $&trim_edges_outside_gap"

* strobe enable, changing only in the gap before ph1 and high at the end of ph2 in periods 16 to 20
let outside = ((v(ph1) gt vh) + (v(ph2) gt vh) + (v(clk) lt vh)) gt 0
let wdecide = abs(deriv(v(decide))) * outside
meas tran vdecide integ wdecide from=1.2*per
let decide_edges_outside_gap = vdecide / (2 * vh)
echo "decide_edges_outside_gap = $&decide_edges_outside_gap"
let decide_periods = 0
let k = 14
while k le 22
  let at = (k + 3) * per - 100n
  meas tran dk find v(decide) at=$&at
  let high = dk gt vh
  echo "decide_p$&k = $&high"
  let decide_periods = decide_periods + high
  let k = k + 1
end
echo "decide_periods = $&decide_periods"

* each select alternates between active periods 10 and 11
meas tran sp10 find v(selp) at=12.25*per
meas tran sp11 find v(selp) at=13.25*per
meas tran sn10 find v(seln) at=12.75*per
meas tran sn11 find v(seln) at=13.75*per
meas tran sc10 find v(cfsel) at=12.75*per
meas tran sc11 find v(cfsel) at=13.75*per
let selp_alternates = (sp10 gt vh) ne (sp11 gt vh)
let seln_alternates = (sn10 gt vh) ne (sn11 gt vh)
let cfsel_alternates = (sc10 gt vh) ne (sc11 gt vh)
echo "selp_alternates = $&selp_alternates"
echo "seln_alternates = $&seln_alternates"
echo "cfsel_alternates = $&cfsel_alternates"
.endc

.end

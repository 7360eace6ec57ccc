* clocks, run and selects, phase generator and bias for the integrator benches
.param per=8333.33n
.param fs={vdd < 1.19 ? 0.25 : 0.3}

vdd vdd 0 {vdd}

* phases from kit inverters; 0.2 ns source ramps keep the crossing times of 1 ns ones.
* Each early phase rises 0.5 ns ahead of its main phase, because two sources breaking at the
* same instant stopped the slow integ1 run under the sparse solver
vclkn clkn 0 pulse({vdd} 0 0 0.2n 0.2n {per/2-0.2n} {per})
vph1n ph1n 0 pulse({vdd} 0 49.9n 0.2n 0.2n {per/2-100.2n} {per})
vph1en ph1en 0 pulse({vdd} 0 49.4n 0.2n 0.2n {per/2-139.7n} {per})
vph2n ph2n 0 pulse({vdd} 0 {per/2+49.9n} 0.2n 0.2n {per/2-100.2n} {per})
vph2en ph2en 0 pulse({vdd} 0 {per/2+49.4n} 0.2n 0.2n {per/2-139.7n} {per})
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xiclk clk clkn vdd 0 sg13g2_inv_4
xiph1 ph1 ph1n vdd 0 sg13g2_inv_4
xiph1e ph1e ph1en vdd 0 sg13g2_inv_4
xiph2 ph2 ph2n vdd 0 sg13g2_inv_4
xiph2e ph2e ph2en vdd 0 sg13g2_inv_4
xiclkb clkb clk vdd 0 sg13g2_inv_1
xirst rstn rst vdd 0 sg13g2_inv_1

* run rises on the first clk rising edge, so every capacitor starts from its zero state
xthi thi vdd 0 sg13g2_tiehi
xfrun runq runqn clk thi rstn vdd 0 sg13g2_dfrbp_1
xbrun run runq vdd 0 sg13g2_buf_1

* copy selects toggled in the gap before their own phase, as the logic does
xfselp selpq selpqn clk selpqn rstn vdd 0 sg13g2_dfrbp_1
xfseln selnq selnqn clkb selnqn rstn vdd 0 sg13g2_dfrbp_1
xfcfsel cfselq cfselqn clkb cfselqn rstn vdd 0 sg13g2_dfrbp_1
xbselp selp selpq vdd 0 sg13g2_buf_1
xbseln seln selnq vdd 0 sg13g2_buf_1
xbcfsel cfsel cfselq vdd 0 sg13g2_buf_1

xpg ph1 ph2 ph1e ph2e run selp seln cfsel
+  z z_b p1 p1_b p2 p2_b e1 e1_b e2 e2_b p1z p1z_b p2z p2z_b e1z e1z_b park park_b
+  ap0s ap0s_b ap1s ap1s_b ap0se ap0se_b ap1se ap1se_b ap0dz ap0dz_b ap1dz ap1dz_b
+  an0s an0s_b an1s an1s_b an0se an0se_b an1se an1se_b an0dz an0dz_b an1dz an1dz_b
+  cfaon cfaon_b cfbon cfbon_b cfaclr cfaclr_b cfbclr cfbclr_b vdd 0 phasegen

* bias from 1 ua
ib vdd ibias dc 1u
rib vdd ibias 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias

* vcm through the source impedance
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k

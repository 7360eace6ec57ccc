supply current of the preamplifier while enabled, over two clock periods

.param per={1/120k}

vsupb vdd 0 {vdd}
vsupp vddp 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k

* phases with 50 ns gaps and ph1e falling 40 ns before ph1, each from a kit inverter
vph1n ph1n 0 pulse({vdd} 0 49.5n 1n 1n {per/2-101n} {per})
vph1en ph1en 0 pulse({vdd} 0 49.5n 1n 1n {per/2-141n} {per})
vph2n ph2n 0 pulse({vdd} 0 {per/2+49.5n} 1n 1n {per/2-101n} {per})
xiph1 ph1 ph1n vdd 0 sg13g2_inv_1
xiph1e ph1e ph1en vdd 0 sg13g2_inv_1
xiph2 ph2 ph2n vdd 0 sg13g2_inv_1
venn enn 0 0
xien en enn vdd 0 sg13g2_inv_1

xpre vcm vcm outp outn ph1 ph1e ph2 en vbn vddp 0 preamp

.save i(vsupp)

.tran 10n {3*per}
.meas tran idd_cal avg i(vsupp) from={per} to={3*per}
.end

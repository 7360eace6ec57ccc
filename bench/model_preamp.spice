supply current of the preamplifier while enabled, over two clock periods

.param per={1/120k}

vsupb vdd 0 {vdd}
vsupp vddp 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias
vvcm vcm 0 {vdd/2}

* phases with 50 ns gaps and ph1e falling 40 ns before ph1
vph1 ph1 0 pulse(0 {vdd} 50n 1n 1n {per/2-101n} {per})
vph1e ph1e 0 pulse(0 {vdd} 50n 1n 1n {per/2-141n} {per})
vph2 ph2 0 pulse(0 {vdd} {per/2+50n} 1n 1n {per/2-101n} {per})
ven en 0 {vdd}

xpre vcm vcm outp outn ph1 ph1e ph2 en vbn vddp 0 preamp

.save i(vsupp)

.tran 10n {3*per}
.meas tran idd_cal avg i(vsupp) from={per} to={3*per}
.end

ota settling in one capacitive transfer loop after a 10 mV input step

* the subcircuit loop, placed above this body, holds the loop's capacitors: integrating from out
* to s, inputs from s to step or vss, and the loads on out

vsupb vdd 0 {vdd}
vsupo vddo 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k

* The step kicks vcmi through the input pair, and vcmi recovers through its divider in 0.4 us,
* which leaves a tail of 1% of the step on the output. The filter's otas see the same kick, so
* the tail is kept and the time constant is taken from the 0.1% settling time.
xdut vcmi s out vbp vcp vcn vbn vddo 0 ota
xcaps out s step 0 loop
vstep steps vcm pwl(0 0 3u 0 3.001u 10m)
rstep steps step 1k

* reset as in the integrators, s on vret and out on vcm, released at 1 us by ideal switches, so
* no channel charge enters the loop
vrst rst 0 pwl(0 1 1u 1 1.001u 0)
srs s vret rst 0 reset
srout out vcm rst 0 reset
.model reset sw vt=0.5 vh=0.1 ron=1k roff=1e14

* The same loop without the step, with its own bias cell, is subtracted from the first. Leakage
* into s through the input gate and the solver's shunt moves out by about 1 uV/us, as much as
* the last 0.1% of the step, and the copy takes that drift out.
ib0 0 ibias0 dc 1u
rib0 ibias0 0 100meg
xbias0 ibias0 vbp0 vcp0 vcn0 vbn0 vcmi0 vret0 vdd 0 bias
xdut0 vcmi0 s0 out0 vbp0 vcp0 vcn0 vbn0 vddo 0 ota
xcaps0 out0 s0 vcm 0 loop
srs0 s0 vret0 rst 0 reset
srout0 out0 vcm rst 0 reset

.save v(out) v(out0) v(step)

.control
* steps of 1 ns at most for a 20 ns decay, and 15 us after the step for the output stage's 0.5 us
tran 1n 18u 0 1n
set wr_singlescale
set wr_vecnames
wrdata model_settle.dat v(out) v(out0) v(step)
.endc
.end

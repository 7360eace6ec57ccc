scalp step response

.include bench/stimulus.spice
.include ip/integ1.spice
.include ip/integ2.spice
.include ip/outstage.spice
.include ip/preamp.spice
.include ip/latch.spice
.include ip/scalp_logic.spice
.include ip/scalp.spice

* gear integration, truncation tolerance 3 and the configuration's reltol. Under the damped
* trapezoidal rule (xmu 0.49) every edge left the kit gates' outputs ringing from step to step
* (the trim dac's half-step drivers by +/-50 mv after ph2 rises, decaying 4% a step), and runs
* of this deck stopped on a newton solve that no step size could bring to converge; gear damps the
* ringing at once. The run counts its own calibration decisions, so a misread fails a row.
.option method=gear trtol=3

* full-scale step once calibration is done: 0.25 v at 1.08 v, 0.3 v from 1.2 v
.param step_sign=-1
.param vstep={step_sign*(vdd < 1.19 ? 0.25 : 0.3)}
* 29.5 periods after rst_n rises, 7.5 after cal_done
.param tstep={30.75*per}
vvin vins 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+1n} {vdd/2+vstep})
rvin vins vin 1k

xdut vin vcm ibias clk ph1 ph2 ph1e ph2e rstn vout caldone trim0 trim1 trim2 trim3 trim4 vdd 0 scalp

.save v(vdd) v(clk) v(ph1) v(ph1e) v(ph2) v(ph2e) v(sar) v(vout) v(xdut.cmp) v(xdut.xla.stb) v(vin) v(vcm) v(xdut.run) v(xdut.selp) v(xdut.seln)
+  v(xdut.xo.s3) v(xdut.xi2.ap0l) v(xdut.xi2.ap0r) v(xdut.xi2.ap1l) v(xdut.xi2.ap1r)
+  v(xdut.xi2.an0l) v(xdut.xi2.an0r) v(xdut.xi2.an1l) v(xdut.xi2.an1r)

.control
* 131.6 periods: 100 after the step for the fit, 7.4 time constants of the poles' envelope
tran 100n 1096.67u
let run = v(xdut.run)
let selp = v(xdut.selp)
let seln = v(xdut.seln)
let s3 = v(xdut.xo.s3)
let ap0 = v(xdut.xi2.ap0l) - v(xdut.xi2.ap0r)
let ap1 = v(xdut.xi2.ap1l) - v(xdut.xi2.ap1r)
let an0 = v(xdut.xi2.an0l) - v(xdut.xi2.an0r)
let an1 = v(xdut.xi2.an1l) - v(xdut.xi2.an1r)
let vdd = v(vdd)
let ph1 = v(ph1)
let ph1e = v(ph1e)
let clk = v(clk)
let ph2 = v(ph2)
let ph2e = v(ph2e)
let vout = v(vout)
let cmp = v(xdut.cmp)
let stb = v(xdut.xla.stb)
let sar = v(sar)
let vin = v(vin)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata step.dat vdd clk ph1 ph1e ph2 ph2e run selp seln sar vout cmp stb vin vcm s3 ap0 ap1 an0 an1

* cost of the run, for the ci composition table
shell env PYTHONPATH=$ROOT python3 -m scalp.cpu --times
rusage all
.endc
.end

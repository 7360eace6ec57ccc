scalp step response for the model's agreement row

.include bench/stimulus.spice
.include ip/integ1.spice
.include ip/integ2.spice
.include ip/outstage.spice
.include ip/preamp.spice
.include ip/latch.spice
.include ip/scalp_logic.spice
.include ip/scalp.spice

* the step deck's integration, so both benches read the same circuit the same way
.option method=gear trtol=3

.param step_sign=-1
.param vstep={step_sign*(vdd < 1.19 ? 0.25 : 0.3)}
.param tstep={30.75*per}
vvin vins 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+1n} {vdd/2+vstep})
rvin vins vin 1k

xdut vin vcm ibias clk ph1 ph2 ph1e ph2e rstn vout caldone trim0 trim1 trim2 trim3 trim4 vdd 0 scalp

.save v(vdd) v(clk) v(ph1) v(ph1e) v(ph2) v(ph2e) v(sar) v(vout) v(xdut.cmp) v(xdut.xla.stb) v(vin) v(vcm)
+  v(xdut.run) v(xdut.selp) v(xdut.seln) v(xdut.xo.s3)

.control
* 81.6 periods: the fit takes the 50 periods after the step
tran 100n 680u
let run = v(xdut.run)
let selp = v(xdut.selp)
let seln = v(xdut.seln)
let s3 = v(xdut.xo.s3)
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
wrdata step.dat vdd clk ph1 ph1e ph2 ph2e run selp seln sar vout cmp stb vin vcm s3
.endc
.end

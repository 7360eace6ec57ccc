scalp stopband

.include bench/stimulus.spice
.include ip/integ1.spice
.include ip/integ2.spice
.include ip/outstage.spice
.include ip/preamp.spice
.include ip/latch.spice
.include ip/scalp_logic.spice
.include ip/scalp.spice

* damped trapezoidal integration, truncation tolerance 3 and the configuration's reltol, as in the comparator bench
.option method=trap trtol=3 xmu=0.49

* 20 khz tone, 200 mv peak, from the start; the input mux holds vcm until calibration is done
vvin vins 0 sin({vdd/2} 0.2 20k 0 0 0)
rvin vins vin 1k

xdut vin vcm ibias clk ph1 ph2 ph1e ph2e rstn vout caldone trim0 trim1 trim2 trim3 trim4 vdd 0 scalp

.save v(vdd) v(clk) v(ph1) v(ph1e) v(ph2e) v(sar) v(vout) v(xdut.cmp) v(xdut.xla.stb) v(vin) v(vcm) v(xdut.run) v(xdut.xo.s3)

.control
* 93 periods: 66 to settle from the start of run, then four tone cycles
tran 100n 775u
let run = v(xdut.run)
let s3 = v(xdut.xo.s3)
let vdd = v(vdd)
let ph1 = v(ph1)
let ph1e = v(ph1e)
let clk = v(clk)
let ph2e = v(ph2e)
let vout = v(vout)
let cmp = v(xdut.cmp)
let stb = v(xdut.xla.stb)
let sar = v(sar)
let vin = v(vin)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata stopband.dat vdd clk ph1 ph1e ph2e run sar vout cmp stb vin vcm s3

* cost of the run, for the ci composition table
shell env PYTHONPATH=$ROOT python3 -m scalp.cpu --times
rusage all
.endc
.end

scalp cost of a whole-filter period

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

* input at vcm through calibration and on into the idle periods
vvin vins 0 {vdd/2}
rvin vins vin 1k

xdut vin vcm ibias clk ph1 ph2 ph1e ph2e rstn vout caldone trim0 trim1 trim2 trim3 trim4 vdd 0 scalp

.save v(sar)

.control
* 40 periods, reset and calibration included
tran 100n 333.333u
echo periods = 40

* cpu time of this ngspice process, read from /proc, because rusage here prints wall time
shell env PYTHONPATH=$ROOT python3 -m scalp.cpu --times
rusage all
.endc
.end

scalp offset trim

.include bench/stimulus.spice
.include ip/integ1.spice
.include ip/integ2.spice
.include ip/outstage.spice
.include ip/preamp.spice
.include ip/latch.spice
.include ip/scalp_logic.spice
.include ip/scalp.spice

* trapezoidal integration, truncation tolerance 3 and the configuration's reltol, under which the
* comparator bench decides +/-1 mV right at every corner. Left undamped: under xmu 0.49 one
* mismatch sample stopped on a ph2e fall, under gear two of the 60 stopped at 24% more cpu a run,
* and under this rule two of the 60 stop on a strobe (signoff/pending).
.option method=trap trtol=3

* input at vcm, so vout - vcm is the offset
vvin vins 0 {vdd/2}
rvin vins vin 1k

xdut vin vcm ibias clk ph1 ph2 ph1e ph2e rstn vout caldone trim0 trim1 trim2 trim3 trim4 vdd 0 scalp

.save v(vdd) v(clk) v(ph1) v(ph2e) v(rstn) v(caldone) v(sar) v(vout) v(xdut.cmp) v(xdut.xla.stb) v(xdut.xla.o1) v(xdut.xla.o2) v(vcm) v(xdut.run) v(xdut.cfsel)
+  i(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

.control
* 27.5 periods: the trimmed offset is read in periods 22 to 25, and the current over the two
* periods that end at 225 us
tran 100n 229.5u
let run = v(xdut.run)
let cfsel = v(xdut.cfsel)
let idd = -i(vdd)
let vdd = v(vdd)
let clk = v(clk)
let ph1 = v(ph1)
let ph2e = v(ph2e)
let rstn = v(rstn)
let caldone = v(caldone)
let sar = v(sar)
let vout = v(vout)
let cmp = v(xdut.cmp)
let stb = v(xdut.xla.stb)
let o1 = v(xdut.xla.o1)
let o2 = v(xdut.xla.o2)
let vcm = v(vcm)
let trim0 = v(trim0)
let trim1 = v(trim1)
let trim2 = v(trim2)
let trim3 = v(trim3)
let trim4 = v(trim4)
set wr_singlescale
set wr_vecnames
wrdata trim.dat vdd clk ph1 ph2e run rstn caldone cfsel sar vout cmp stb o1 o2 vcm idd trim0 trim1 trim2 trim3 trim4

* cost of the run, for the ci composition table
shell env PYTHONPATH=$ROOT python3 -m scalp.cpu --times
rusage all
.endc
.end

comparator decisions near zero, with and without the sar kick on its input

.include bench/stimulus.spice
.include ip/preamp.spice
.include ip/latch.spice

* the integration of the whole-filter decks: trapezoidal, truncation tolerance 3, the configuration's reltol and rshunt
.option method=trap trtol=3

xb ibias vbp vcp vcn vbn vcmi vret vdd 0 bias

* enable as the logic's cal output gives it, high from reset release
xen en rstn vdd 0 sg13g2_buf_2

* each input as the output stage drives it: 8 pf hold behind 20 kohm, so 0.2 us with the sar load
* the kicked input is the stimulus's vout, on which the sar load closes at every ph1 rise
* a new value arrives when clk falls, where the feedback capacitors swap
.param m=1m
vsig sig 0 pwl(0 {vdd/2}
+ {3.5*per} {vdd/2} {3.5*per+1n} {vdd/2+m}
+ {4.5*per} {vdd/2+m} {4.5*per+1n} {vdd/2-m}
+ {5.5*per} {vdd/2-m} {5.5*per+1n} {vdd/2-m}
+ {6.5*per} {vdd/2-m} {6.5*per+1n} {vdd/2+m}
+ {7.5*per} {vdd/2+m} {7.5*per+1n} {vdd/2+30*m}
+ {8.5*per} {vdd/2+30*m} {8.5*per+1n} {vdd/2-m}
+ {9.5*per} {vdd/2-m} {9.5*per+1n} {vdd/2-30*m}
+ {10.5*per} {vdd/2-30*m} {10.5*per+1n} {vdd/2+m}
+ {11.5*per} {vdd/2+m} {11.5*per+1n} {vdd/2+60*m}
+ {12.5*per} {vdd/2+60*m} {12.5*per+1n} {vdd/2-m}
+ {13.5*per} {vdd/2-m} {13.5*per+1n} {vdd/2-60*m}
+ {14.5*per} {vdd/2-60*m} {14.5*per+1n} {vdd/2+m}
+ {15.5*per} {vdd/2+m} {15.5*per+1n} {vdd/2-m})
rsk sig vout 20k
xhk vout 0 cap_cmim w=73u l=73u
rsq sig quiet 20k
xhq quiet 0 cap_cmim w=73u l=73u

* kicked comparator
xpk vout vcm pk nk ph1 ph1e ph2 en vbn vdd 0 preamp
xlk pk nk ph2e en ck vdd 0 latch
xbk ckl ck vdd 0 sg13g2_buf_1
cwk ck 0 5f

* quiet comparator
xpq quiet vcm pq nq ph1 ph1e ph2 en vbn vdd 0 preamp
xlq pq nq ph2e en cq vdd 0 latch
xbq cql cq vdd 0 sg13g2_buf_1
cwq cq 0 5f

.save v(vdd) v(clk) v(ph2e) v(rstn) v(vout) v(quiet) v(vcm) v(ck) v(cq)

.control
* 17 periods
tran 100n 141.67u
let vdd = v(vdd)
let clk = v(clk)
let ph2e = v(ph2e)
let rstn = v(rstn)
let kicked = v(vout)
let quiet = v(quiet)
let vcm = v(vcm)
let kicked_cmp = v(ck)
let quiet_cmp = v(cq)
set wr_singlescale
set wr_vecnames
wrdata comparator.dat vdd clk ph2e rstn vcm kicked quiet kicked_cmp quiet_cmp
rusage totcputime
.endc
.end

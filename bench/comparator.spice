comparator decisions near zero, with and without the sar kick on its input

.include bench/stimulus.spice
.include ip/preamp.spice
.include ip/latch.spice

* the integration of the whole-filter decks: trapezoidal, truncation tolerance 3, the configuration's reltol and rshunt.
* xmu 0.49 damps the ringing that the plain rule leaves on stiff nodes by 4% a step; runs stopped
* on it with "timestep too small" at slow and ss_bcs
.option method=trap trtol=3 xmu=0.49

xb ibias vbp vcp vcn vbn vcmi vret vdd 0 bias

* preamp enable as the logic's cal output gives it, high from reset release
xcal cal rstn vdd 0 sg13g2_buf_2

* strobe enable as the logic's decide output gives it: a register clocked on clk, high from the
* first clk rise after reset release, through the logic's output buffer
* d is tied to vdd because with d and reset on rstn together ngspice stopped at the release edge at fast
xdff decq decqb clk vdd rstn vdd 0 sg13g2_dfrbp_1
xdec decide decq vdd 0 sg13g2_buf_2
cwdec decide 0 5f

* each input as the output stage drives it: 8 pf hold behind 20 kohm, so 0.2 us with the sar load
* the kicked input is the stimulus's vout, on which the sar load closes at every ph1 rise
* a new value arrives when clk falls, where the feedback capacitors swap
* no input sits at zero, because a latch left balanced regenerates slowly and stopped the run at slow
.param m=1m
vsig sig 0 pwl(0 {vdd/2-m}
+ {3.5*per} {vdd/2-m} {3.5*per+1n} {vdd/2+m}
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
+ {15.5*per} {vdd/2+m} {15.5*per+1n} {vdd/2-m}
+ {16.5*per} {vdd/2-m} {16.5*per+1n} {vdd/2+0.3*m}
+ {17.5*per} {vdd/2+0.3*m} {17.5*per+1n} {vdd/2+m}
+ {18.5*per} {vdd/2+m} {18.5*per+1n} {vdd/2-0.3*m}
+ {19.5*per} {vdd/2-0.3*m} {19.5*per+1n} {vdd/2+30*m}
+ {20.5*per} {vdd/2+30*m} {20.5*per+1n} {vdd/2-0.3*m}
+ {21.5*per} {vdd/2-0.3*m} {21.5*per+1n} {vdd/2-30*m}
+ {22.5*per} {vdd/2-30*m} {22.5*per+1n} {vdd/2+0.3*m}
+ {23.5*per} {vdd/2+0.3*m} {23.5*per+1n} {vdd/2+m})
rsk sig vout 20k
xhk vout 0 cap_cmim w=73u l=73u
rsq sig quiet 20k
xhq quiet 0 cap_cmim w=73u l=73u

* kicked comparator
xpk vout vcm pk nk ph1 ph1e ph2 cal vbn vdd 0 preamp
xlk pk nk ph2e decide ck vdd 0 latch
xbk ckl ck vdd 0 sg13g2_buf_1
cwk ck 0 5f

* quiet comparator
xpq quiet vcm pq nq ph1 ph1e ph2 cal vbn vdd 0 preamp
xlq pq nq ph2e decide cq vdd 0 latch
xbq cql cq vdd 0 sg13g2_buf_1
cwq cq 0 5f

.save v(vdd) v(clk) v(ph2e) v(rstn) v(vout) v(quiet) v(vcm) v(ck) v(cq) v(xlk.stb) v(xlq.stb)

.control
* 24 periods, so the decision of the last input is registered
tran 100n 200.5u
let vdd = v(vdd)
let clk = v(clk)
let ph2e = v(ph2e)
let rstn = v(rstn)
let kicked = v(vout)
let quiet = v(quiet)
let vcm = v(vcm)
let kicked_cmp = v(ck)
let quiet_cmp = v(cq)
let kicked_stb = v(xlk.stb)
let quiet_stb = v(xlq.stb)
set wr_singlescale
set wr_vecnames
wrdata comparator.dat vdd clk ph2e rstn vcm kicked quiet kicked_cmp quiet_cmp kicked_stb quiet_stb
rusage totcputime
.endc
.end

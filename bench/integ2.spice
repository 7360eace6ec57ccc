integ2 charge balance with a full-scale input and v1 switched per half

.include bench/phases.spice
.include ip/integ1.spice
.include ip/integ2.spice

* v1 at vcm -/+ in_sign fs in ph1 and ph2, the levels of a settled full-scale input; v2 settles to
* the same levels (a/f = 1) in about 7 periods. v1 changes in the gap before each phase.
.param in_sign=1
.param din={in_sign*fs}
vv1 v1s 0 pulse({vdd/2-din} {vdd/2+din} {per/2-25n} 1n 1n {per/2-1n} {per})
rv1 v1s v1 1k

xdut v1 v2 vcm vcmi vret e1 e2 p1 p1_b p2 p2_b p1z p1z_b p2z p2z_b z z_b park park_b
+  ap0s ap0s_b ap0se ap0dz ap0dz_b ap1s ap1s_b ap1se ap1dz ap1dz_b
+  an0s an0s_b an0se an0dz an0dz_b an1s an1s_b an1se an1dz an1dz_b
+  vbp vcp vcn vbn vdd 0 integ2

* load on v2: integ1's c plates, in an integ1 whose input balances them, so its own output stays
* near vcm on an estimated load standing for the a copies
vvinl vinls 0 {vdd/2+din}
rvinl vinls vinl 1k
xload vinl v2 v1x vcm vcmi vret e1 e2 p1 p1_b p2 p2_b p1z p1z_b p2z p2z_b z z_b park park_b
+  vbp vcp vcn vbn vdd 0 integ1
cv1x v1x 0 0.4p

* load on v2: the output stage's cs, 600 ff, sampling v2 against vret in ph1 and transferring into
* ota3's summing node in ph2 up to ph2e falling. The summing node stands here as a source at the
* level of vcmi (0.3 vdd), and the trim dac's plates as one 46 ff plate.
xcs1 xfer v2 cap_cmim w=11.5u l=11.5u
xcs2 xfer v2 cap_cmim w=11.5u l=11.5u
xcs3 xfer v2 cap_cmim w=11.5u l=11.5u
xdac xfer 0 cap_cmim w=6.8u l=6.8u
xrxfer xfer vret e1z e1z_b vdd 0 tgate
xsxfer xfer s3 e2 e2_b vdd 0 tgate
vs3 s3 0 {0.3*vdd}
* est. plate and wire
cpcst xfer 0 1f
cpcsb v2 0 31f
cwxfer xfer 0 5f

.save v(vdd) v(ph1) v(ph2) v(ph1e) v(ph2e) v(run) v(vcm) v(v1) v(v2) v(vcmi) v(vret)
+  v(xdut.s2) v(xdut.bpt) v(xdut.bpb) v(xdut.bnt) v(xdut.bnb)

.control
* 25 periods, run from period 1
tran 100n 208.333u
let vdd = v(vdd)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph1e = v(ph1e)
let ph2e = v(ph2e)
let run = v(run)
let x = v(v1)
let vcm = v(vcm)
let y = v(v2)
let s = v(xdut.s2)
let tp = v(xdut.bpt)
let bp = v(xdut.bpb)
let tn = v(xdut.bnt)
let bn = v(xdut.bnb)
let vcmi = v(vcmi)
let vret = v(vret)
set wr_singlescale
set wr_vecnames
wrdata integ.dat vdd ph1 ph2 ph1e ph2e run x vcm y s tp bp tn bn vcmi vret
.endc
.end

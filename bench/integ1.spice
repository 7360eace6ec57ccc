integ1 charge balance with a full-scale input and v2 switched per half

.include bench/phases.spice
.include ip/integ1.spice
.include ip/integ2.spice
.include ip/outstage.spice

* vin held at vcm + in_sign fs; v2 at the level that balances each half (g/c = 1), so v1p - v1n
* drifts only by the charge errors. v2 changes in the gap before each phase.
* Periods 1 to 8 run balanced with v1 near vcm. In periods 9 to 14 v2 is pushed the other way,
* so that from period 15 v1p and v1n sit near vcm -/+ fs, the levels of a settled full-scale
* input, where the ota's finite gain adds to the drift and the summing node swings most.
.param in_sign=1
.param din={in_sign*fs}
.param bump={din*(5.4/6-0.4)/0.4+din}
vvin vins 0 {vdd/2+din}
rvin vins vin 1k
vv2 v2t 0 pulse({vdd/2-din} {vdd/2+din} {per/2-25n} 1n 1n {per/2-1n} {per})
vpre v2s v2t pwl(0 0
+ {9*per-25n} 0
+ {9*per-25n+1n} {+bump}
+ {9*per+per/2-25n} {+bump}
+ {9*per+per/2-25n+1n} {-bump}
+ {10*per-25n} {-bump}
+ {10*per-25n+1n} {+bump}
+ {10*per+per/2-25n} {+bump}
+ {10*per+per/2-25n+1n} {-bump}
+ {11*per-25n} {-bump}
+ {11*per-25n+1n} {+bump}
+ {11*per+per/2-25n} {+bump}
+ {11*per+per/2-25n+1n} {-bump}
+ {12*per-25n} {-bump}
+ {12*per-25n+1n} {+bump}
+ {12*per+per/2-25n} {+bump}
+ {12*per+per/2-25n+1n} {-bump}
+ {13*per-25n} {-bump}
+ {13*per-25n+1n} {+bump}
+ {13*per+per/2-25n} {+bump}
+ {13*per+per/2-25n+1n} {-bump}
+ {14*per-25n} {-bump}
+ {14*per-25n+1n} {+bump}
+ {14*per+per/2-25n} {+bump}
+ {14*per+per/2-25n+1n} {-bump}
+ {15*per-25n} {-bump}
+ {15*per-24n} 0)
rv2 v2s v2 1k

xdut vin v2 v1 vcm vcmi vret e1 e2 p1 p1_b p2 p2_b p1z p1z_b p2z p2z_b z z_b park park_b
+  vbp vcp vcn vbn vdd 0 integ1

* load on v1 and on the phase lines: integ2 with its four a copies, and behind it the output
* stage with the trim dac at code 0; integ1's own cp and cn, which sample v2 in the filter, stand
* as an estimated load on integ2's output
xload v1 v2x vcm vcmi vret e1 e2 p1 p1_b p2 p2_b p1z p1z_b p2z p2z_b z z_b park park_b
+  ap0s ap0s_b ap0se ap0dz ap0dz_b ap1s ap1s_b ap1se ap1dz ap1dz_b
+  an0s an0s_b an0se an0dz an0dz_b an1s an1s_b an1se an1dz an1dz_b
+  vbp vcp vcn vbn vdd 0 integ2
cv2x v2x 0 0.8p
xo v2x vout vcm vcmi vret xfer e1z e1z_b e2 e2_b cfbon cfbon_b cfaclr cfaclr_b cfbclr cfbclr_b
+  vbp vcp vcn vbn vdd 0 outstage
xlt t0 vdd vdd 0 sg13g2_inv_1
xd xfer t0 t0 t0 t0 t0 t0 p2 vcm vdd 0 trimdac

.save v(vdd) v(ph1) v(ph2) v(ph1e) v(ph2e) v(run) v(vin) v(vcm) v(v1) v(v2) v(vcmi) v(vret)
+  v(xdut.s1) v(xdut.dpt) v(xdut.dpb) v(xdut.dnt) v(xdut.dnb)

.control
* charge of the summing-side island in each phase: s1 with both d top plates, and the c top
* plate that joins them in that phase
shell env PYTHONPATH=$ROOT python3 -m scalp.island --deck run.sp --cells cells.spice --instance xdut --island s1:dpt:dnt:cpr --island s1:dpt:dnt:cnr
source island_saves.ng

* 23 periods, run from period 1, first with the input of one sign and then of the other
save $island_saves
tran 100n 191.667u
let vdd = v(vdd)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph1e = v(ph1e)
let ph2e = v(ph2e)
let run = v(run)
let x = v(v2)
let vcm = v(vcm)
let y = v(v1)
let s = v(xdut.s1)
let tp = v(xdut.dpt)
let bp = v(xdut.dpb)
let tn = v(xdut.dnt)
let bn = v(xdut.dnb)
let vcmi = v(vcmi)
let vret = v(vret)
set wr_singlescale
set wr_vecnames
wrdata integ_pos.dat vdd ph1 ph2 ph1e ph2e run x vcm y s tp bp tn bn vcmi vret
set island_file = island_pos.dat
source island_charge.ng

alterparam in_sign=-1
reset
save $island_saves
tran 100n 191.667u
let vdd = v(vdd)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph1e = v(ph1e)
let ph2e = v(ph2e)
let run = v(run)
let x = v(v2)
let vcm = v(vcm)
let y = v(v1)
let s = v(xdut.s1)
let tp = v(xdut.dpt)
let bp = v(xdut.dpb)
let tn = v(xdut.dnt)
let bn = v(xdut.dnb)
let vcmi = v(vcmi)
let vret = v(vret)
wrdata integ_neg.dat vdd ph1 ph2 ph1e ph2e run x vcm y s tp bp tn bn vcmi vret
set island_file = island_neg.dat
source island_charge.ng
.endc
.end

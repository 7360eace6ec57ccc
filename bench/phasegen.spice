phase generator functions against their inputs, in reset and running

.include bench/phases.spice

* in reset for the first period, then running with both selects toggling
.save v(vdd) v(ph1) v(ph2) v(ph1e) v(ph2e) v(run) v(selp) v(seln) v(cfsel)
+  v(z) v(z_b) v(p1) v(p1_b) v(p2) v(p2_b) v(e1) v(e1_b) v(e2) v(e2_b)
+  v(p1z) v(p1z_b) v(p2z) v(p2z_b) v(e1z) v(e1z_b) v(park) v(park_b)
+  v(ap0s) v(ap0s_b) v(ap1s) v(ap1s_b) v(ap0se) v(ap0se_b) v(ap1se) v(ap1se_b)
+  v(ap0dz) v(ap0dz_b) v(ap1dz) v(ap1dz_b)
+  v(an0s) v(an0s_b) v(an1s) v(an1s_b) v(an0se) v(an0se_b) v(an1se) v(an1se_b)
+  v(an0dz) v(an0dz_b) v(an1dz) v(an1dz_b)
+  v(cfaon) v(cfaon_b) v(cfbon) v(cfbon_b) v(cfaclr) v(cfaclr_b) v(cfbclr) v(cfbclr_b)

.control
* 6 periods
tran 10n 50u
set wr_singlescale
set wr_vecnames
wrdata phasegen.dat v(vdd) v(ph1) v(ph2) v(ph1e) v(ph2e) v(run) v(selp) v(seln) v(cfsel)
+  v(z) v(z_b) v(p1) v(p1_b) v(p2) v(p2_b) v(e1) v(e1_b) v(e2) v(e2_b)
+  v(p1z) v(p1z_b) v(p2z) v(p2z_b) v(e1z) v(e1z_b) v(park) v(park_b)
+  v(ap0s) v(ap0s_b) v(ap1s) v(ap1s_b) v(ap0se) v(ap0se_b) v(ap1se) v(ap1se_b)
+  v(ap0dz) v(ap0dz_b) v(ap1dz) v(ap1dz_b)
+  v(an0s) v(an0s_b) v(an1s) v(an1s_b) v(an0se) v(an0se_b) v(an1se) v(an1se_b)
+  v(an0dz) v(an0dz_b) v(an1dz) v(an1dz_b)
+  v(cfaon) v(cfaon_b) v(cfbon) v(cfbon_b) v(cfaclr) v(cfaclr_b) v(cfbclr) v(cfbclr_b)
.endc
.end

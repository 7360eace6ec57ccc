* scalp top level
.subckt scalp vin vcm ibias clk ph1 ph2 ph1e ph2e rst_n vout cal_done trim0 trim1 trim2 trim3 trim4 vdd vss

* bias and summing-node references
xb ibias vbp vcp vcn vbn vcmi vret vdd vss bias

* input tied to vcm while calibrating
xcali cal_b cal vdd vss sg13g2_inv_1
xmuxin vin fin cal_b cal vdd vss tgate
xmuxcm vcm fin cal cal_b vdd vss tgate
cwfin fin vss 5f

* switch controls
xpg ph1 ph2 ph1e ph2e run selp seln cfsel
+  z z_b p1 p1_b p2 p2_b e1 e1_b e2 e2_b p1z p1z_b p2z p2z_b e1z e1z_b park park_b
+  ap0s ap0s_b ap1s ap1s_b ap0se ap0se_b ap1se ap1se_b ap0dz ap0dz_b ap1dz ap1dz_b
+  an0s an0s_b an1s an1s_b an0se an0se_b an1se an1se_b an0dz an0dz_b an1dz an1dz_b
+  cfaon cfaon_b cfbon cfbon_b cfaclr cfaclr_b cfbclr cfbclr_b vdd vss phasegen

* filter
xi1 fin v2 v1 vcm vcmi vret e1 e2 p1 p1_b p2 p2_b p1z p1z_b p2z p2z_b z z_b park park_b
+  vbp vcp vcn vbn vdd vss integ1
xi2 v1 v2 vcm vcmi vret e1 e2 p1 p1_b p2 p2_b p1z p1z_b p2z p2z_b z z_b park park_b
+  ap0s ap0s_b ap0se ap0dz ap0dz_b ap1s ap1s_b ap1se ap1dz ap1dz_b
+  an0s an0s_b an0se an0dz an0dz_b an1s an1s_b an1se an1dz an1dz_b
+  vbp vcp vcn vbn vdd vss integ2
xo v2 vout vcm vcmi vret xfer e1z e1z_b e2 e2_b cfbon cfbon_b cfaclr cfaclr_b cfbclr cfbclr_b
+  vbp vcp vcn vbn vdd vss outstage
xd xfer trim0 trim1 trim2 trim3 trim4 half p2 vcm vdd vss trimdac

* comparator, on only while calibrating: auto-zeroed on vcm in ph1, vout in ph2
* strobed when ph2e falls in the five decision periods only
* cmp is high when vout is above vcm
xpa vout vcm pao pan ph1 ph1e ph2 cal vbn vdd vss preamp
xla pao pan ph2e decide cmp vdd vss latch
* est. wire, logic to latch
cwdec decide vss 5f
* est. wire, comparator to logic
cwcmp cmp vss 5f

* calibration logic
xl clk rst_n cmp run selp seln cfsel trim0 trim1 trim2 trim3 trim4 half cal cal_done decide vdd vss scalp_logic
.ends scalp

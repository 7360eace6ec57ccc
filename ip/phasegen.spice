* phasegen
.subckt phasegen ph1 ph2 ph1e ph2e run selp seln cfsel
+  z z_b p1 p1_b p2 p2_b e1 e1_b e2 e2_b p1z p1z_b p2z p2z_b e1z e1z_b park park_b
+  ap0s ap0s_b ap1s ap1s_b ap0se ap0se_b ap1se ap1se_b ap0dz ap0dz_b ap1dz ap1dz_b
+  an0s an0s_b an1s an1s_b an0se an0se_b an1se an1se_b an0dz an0dz_b an1dz an1dz_b
+  cfaon cfaon_b cfbon cfbon_b cfaclr cfaclr_b cfbclr cfbclr_b vdd vss

* each function is one gate and an inverter, the gate giving the complement

* reset state
xz z run vdd vss sg13g2_inv_1
xzb z_b z vdd vss sg13g2_inv_1

* gated phases
xp1 p1_b ph1 run vdd vss sg13g2_nand2_1
xp2 p2_b ph2 run vdd vss sg13g2_nand2_1
xe1 e1_b ph1e run vdd vss sg13g2_nand2_1
xe2 e2_b ph2e run vdd vss sg13g2_nand2_1
xp1i p1 p1_b vdd vss sg13g2_inv_1
xp2i p2 p2_b vdd vss sg13g2_inv_1
xe1i e1 e1_b vdd vss sg13g2_inv_1
xe2i e2 e2_b vdd vss sg13g2_inv_1

* phase or reset
xp1z p1z_b ph1 z vdd vss sg13g2_nor2_1
xp2z p2z_b ph2 z vdd vss sg13g2_nor2_1
xe1z e1z_b ph1e z vdd vss sg13g2_nor2_1
xp1zi p1z p1z_b vdd vss sg13g2_inv_1
xp2zi p2z p2z_b vdd vss sg13g2_inv_1
xe1zi e1z e1z_b vdd vss sg13g2_inv_1

* output park, neither phase or reset
xpk park_b p1_b p2_b vdd vss sg13g2_nand2_1
xpki park park_b vdd vss sg13g2_inv_1

* positive-half copies: copy 0 samples while selp is low and delivers while it is high
xselp selp_b selp vdd vss sg13g2_inv_1
xps0 ap0s p1_b selp vdd vss sg13g2_nor2_1
xps1 ap1s p1_b selp_b vdd vss sg13g2_nor2_1
xps0i ap0s_b ap0s vdd vss sg13g2_inv_1
xps1i ap1s_b ap1s vdd vss sg13g2_inv_1
xpe0 ap0se_b e1 selp_b z vdd vss sg13g2_a21oi_1
xpe1 ap1se_b e1 selp z vdd vss sg13g2_a21oi_1
xpe0i ap0se ap0se_b vdd vss sg13g2_inv_1
xpe1i ap1se ap1se_b vdd vss sg13g2_inv_1
xpz0 ap0dz_b p1 selp z vdd vss sg13g2_a21oi_1
xpz1 ap1dz_b p1 selp_b z vdd vss sg13g2_a21oi_1
xpz0i ap0dz ap0dz_b vdd vss sg13g2_inv_1
xpz1i ap1dz ap1dz_b vdd vss sg13g2_inv_1

* negative-half copies, the same on ph2 and seln
xseln seln_b seln vdd vss sg13g2_inv_1
xns0 an0s p2_b seln vdd vss sg13g2_nor2_1
xns1 an1s p2_b seln_b vdd vss sg13g2_nor2_1
xns0i an0s_b an0s vdd vss sg13g2_inv_1
xns1i an1s_b an1s vdd vss sg13g2_inv_1
xne0 an0se_b e2 seln_b z vdd vss sg13g2_a21oi_1
xne1 an1se_b e2 seln z vdd vss sg13g2_a21oi_1
xne0i an0se an0se_b vdd vss sg13g2_inv_1
xne1i an1se an1se_b vdd vss sg13g2_inv_1
xnz0 an0dz_b p2 seln z vdd vss sg13g2_a21oi_1
xnz1 an1dz_b p2 seln_b z vdd vss sg13g2_a21oi_1
xnz0i an0dz an0dz_b vdd vss sg13g2_inv_1
xnz1i an1dz an1dz_b vdd vss sg13g2_inv_1

* feedback capacitors: the held one stays on through the gap, the clear runs only inside phases.
* While running cfbon equals cfsel and cfaon its inverse, and in reset z sets both clears anyway.
xfa cfaon_b cfsel run vdd vss sg13g2_nand2b_1
xfb cfbon_b cfsel run vdd vss sg13g2_nand2_1
xfai cfaon cfaon_b vdd vss sg13g2_inv_1
xfbi cfbon cfbon_b vdd vss sg13g2_inv_1
xph ph12 ph1 ph2 vdd vss sg13g2_or2_1
xca cfaclr_b ph12 cfbon z vdd vss sg13g2_a21oi_1
xcb cfbclr_b ph12 cfaon z vdd vss sg13g2_a21oi_1
xcai cfaclr cfaclr_b vdd vss sg13g2_inv_1
xcbi cfbclr cfbclr_b vdd vss sg13g2_inv_1

* est. wire, 3 fF on each control net
cwz z vss 3f
cwz_b z_b vss 3f
cwp1 p1 vss 3f
cwp1_b p1_b vss 3f
cwp2 p2 vss 3f
cwp2_b p2_b vss 3f
cwe1 e1 vss 3f
cwe1_b e1_b vss 3f
cwe2 e2 vss 3f
cwe2_b e2_b vss 3f
cwp1z p1z vss 3f
cwp1z_b p1z_b vss 3f
cwp2z p2z vss 3f
cwp2z_b p2z_b vss 3f
cwe1z e1z vss 3f
cwe1z_b e1z_b vss 3f
cwpark park vss 3f
cwpark_b park_b vss 3f
cwap0s ap0s vss 3f
cwap0s_b ap0s_b vss 3f
cwap1s ap1s vss 3f
cwap1s_b ap1s_b vss 3f
cwap0se ap0se vss 3f
cwap0se_b ap0se_b vss 3f
cwap1se ap1se vss 3f
cwap1se_b ap1se_b vss 3f
cwap0dz ap0dz vss 3f
cwap0dz_b ap0dz_b vss 3f
cwap1dz ap1dz vss 3f
cwap1dz_b ap1dz_b vss 3f
cwan0s an0s vss 3f
cwan0s_b an0s_b vss 3f
cwan1s an1s vss 3f
cwan1s_b an1s_b vss 3f
cwan0se an0se vss 3f
cwan0se_b an0se_b vss 3f
cwan1se an1se vss 3f
cwan1se_b an1se_b vss 3f
cwan0dz an0dz vss 3f
cwan0dz_b an0dz_b vss 3f
cwan1dz an1dz vss 3f
cwan1dz_b an1dz_b vss 3f
cwcfaon cfaon vss 3f
cwcfaon_b cfaon_b vss 3f
cwcfbon cfbon vss 3f
cwcfbon_b cfbon_b vss 3f
cwcfaclr cfaclr vss 3f
cwcfaclr_b cfaclr_b vss 3f
cwcfbclr cfbclr vss 3f
cwcfbclr_b cfbclr_b vss 3f
.ends

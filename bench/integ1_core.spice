integ1 core charge balance with a full-scale input, v1 near vcm

* Every cell here is drawn or a kit cell: the phase generator, the bias devices, integ2's a copies
* and the switches that integ2 and the output stage hang on the phase lines are written out flat
* from ip/phasegen.spice, ip/bias.spice, ip/integ2.spice and ip/outstage.spice.

.param per=8333.33n
.param fs={vdd < 1.19 ? 0.25 : 0.3}
.param in_sign=1
.param din={in_sign*fs}

vdd vdd 0 {vdd}

* phases, run and selects from kit inverters; 0.2 ns source ramps, early phases rising 0.5 ns
* ahead of their main phase as in bench/phases.spice
* run rises at the start of period 1, selp with each odd clk rise, seln and cfsel half a period later
vph1n ph1n 0 pulse({vdd} 0 49.9n 0.2n 0.2n {per/2-100.2n} {per})
vph1en ph1en 0 pulse({vdd} 0 49.4n 0.2n 0.2n {per/2-139.7n} {per})
vph2n ph2n 0 pulse({vdd} 0 {per/2+49.9n} 0.2n 0.2n {per/2-100.2n} {per})
vph2en ph2en 0 pulse({vdd} 0 {per/2+49.4n} 0.2n 0.2n {per/2-139.7n} {per})
vrunn runn 0 pwl(0 {vdd} {per-0.1n} {vdd} {per+0.1n} 0)
vselpn selpn 0 pulse({vdd} 0 {per-0.1n} 0.2n 0.2n {per-0.2n} {2*per})
vselnn selnn 0 pulse({vdd} 0 {1.5*per-0.1n} 0.2n 0.2n {per-0.2n} {2*per})
xiph1 ph1 ph1n vdd 0 sg13g2_inv_4
xiph1e ph1e ph1en vdd 0 sg13g2_inv_4
xiph2 ph2 ph2n vdd 0 sg13g2_inv_4
xiph2e ph2e ph2en vdd 0 sg13g2_inv_4
xirun run runn vdd 0 sg13g2_inv_1
xiselp selp selpn vdd 0 sg13g2_inv_1
xiseln seln selnn vdd 0 sg13g2_inv_1
xicfsel cfsel selnn vdd 0 sg13g2_inv_1

* each function is one gate and an inverter, the gate giving the complement

* reset state
xz z run vdd 0 sg13g2_inv_1
xzb z_b z vdd 0 sg13g2_inv_1

* gated phases
xp1 p1_b ph1 run vdd 0 sg13g2_nand2_1
xp2 p2_b ph2 run vdd 0 sg13g2_nand2_1
xe1 e1_b ph1e run vdd 0 sg13g2_nand2_1
xe2 e2_b ph2e run vdd 0 sg13g2_nand2_1
xp1i p1 p1_b vdd 0 sg13g2_inv_1
xp2i p2 p2_b vdd 0 sg13g2_inv_1
xe1i e1 e1_b vdd 0 sg13g2_inv_1
xe2i e2 e2_b vdd 0 sg13g2_inv_1

* phase or reset
xp1z p1z_b ph1 z vdd 0 sg13g2_nor2_1
xp2z p2z_b ph2 z vdd 0 sg13g2_nor2_1
xe1z e1z_b ph1e z vdd 0 sg13g2_nor2_1
xp1zi p1z p1z_b vdd 0 sg13g2_inv_1
xp2zi p2z p2z_b vdd 0 sg13g2_inv_1
xe1zi e1z e1z_b vdd 0 sg13g2_inv_1

* output park, neither phase or reset
xpk park_b p1_b p2_b vdd 0 sg13g2_nand2_1
xpki park park_b vdd 0 sg13g2_inv_1

* positive-half copies: copy 0 samples while selp is low and delivers while it is high
xselp selp_b selp vdd 0 sg13g2_inv_1
xps0 ap0s p1_b selp vdd 0 sg13g2_nor2_1
xps1 ap1s p1_b selp_b vdd 0 sg13g2_nor2_1
xps0i ap0s_b ap0s vdd 0 sg13g2_inv_1
xps1i ap1s_b ap1s vdd 0 sg13g2_inv_1
xpe0 ap0se_b e1 selp_b z vdd 0 sg13g2_a21oi_1
xpe1 ap1se_b e1 selp z vdd 0 sg13g2_a21oi_1
xpe0i ap0se ap0se_b vdd 0 sg13g2_inv_1
xpe1i ap1se ap1se_b vdd 0 sg13g2_inv_1
xpz0 ap0dz_b p1 selp z vdd 0 sg13g2_a21oi_1
xpz1 ap1dz_b p1 selp_b z vdd 0 sg13g2_a21oi_1
xpz0i ap0dz ap0dz_b vdd 0 sg13g2_inv_1
xpz1i ap1dz ap1dz_b vdd 0 sg13g2_inv_1

* negative-half copies, the same on ph2 and seln
xseln seln_b seln vdd 0 sg13g2_inv_1
xns0 an0s p2_b seln vdd 0 sg13g2_nor2_1
xns1 an1s p2_b seln_b vdd 0 sg13g2_nor2_1
xns0i an0s_b an0s vdd 0 sg13g2_inv_1
xns1i an1s_b an1s vdd 0 sg13g2_inv_1
xne0 an0se_b e2 seln_b z vdd 0 sg13g2_a21oi_1
xne1 an1se_b e2 seln z vdd 0 sg13g2_a21oi_1
xne0i an0se an0se_b vdd 0 sg13g2_inv_1
xne1i an1se an1se_b vdd 0 sg13g2_inv_1
xnz0 an0dz_b p2 seln z vdd 0 sg13g2_a21oi_1
xnz1 an1dz_b p2 seln_b z vdd 0 sg13g2_a21oi_1
xnz0i an0dz an0dz_b vdd 0 sg13g2_inv_1
xnz1i an1dz an1dz_b vdd 0 sg13g2_inv_1

* feedback capacitors: the held one stays on through the gap, the clear runs only inside phases.
* While running cfbon equals cfsel and cfaon its inverse, and in reset z sets both clears anyway.
xfa cfaon_b cfsel run vdd 0 sg13g2_nand2b_1
xfb cfbon_b cfsel run vdd 0 sg13g2_nand2_1
xfai cfaon cfaon_b vdd 0 sg13g2_inv_1
xfbi cfbon cfbon_b vdd 0 sg13g2_inv_1
xph ph12 ph1 ph2 vdd 0 sg13g2_or2_1
xca cfaclr_b ph12 cfbon z vdd 0 sg13g2_a21oi_1
xcb cfbclr_b ph12 cfaon z vdd 0 sg13g2_a21oi_1
xcai cfaclr cfaclr_b vdd 0 sg13g2_inv_1
xcbi cfbclr cfbclr_b vdd 0 sg13g2_inv_1

* est. wire, 3 fF on each control net
cwz z 0 3f
cwz_b z_b 0 3f
cwp1 p1 0 3f
cwp1_b p1_b 0 3f
cwp2 p2 0 3f
cwp2_b p2_b 0 3f
cwe1 e1 0 3f
cwe1_b e1_b 0 3f
cwe2 e2 0 3f
cwe2_b e2_b 0 3f
cwp1z p1z 0 3f
cwp1z_b p1z_b 0 3f
cwp2z p2z 0 3f
cwp2z_b p2z_b 0 3f
cwe1z e1z 0 3f
cwe1z_b e1z_b 0 3f
cwpark park 0 3f
cwpark_b park_b 0 3f
cwap0s ap0s 0 3f
cwap0s_b ap0s_b 0 3f
cwap1s ap1s 0 3f
cwap1s_b ap1s_b 0 3f
cwap0se ap0se 0 3f
cwap0se_b ap0se_b 0 3f
cwap1se ap1se 0 3f
cwap1se_b ap1se_b 0 3f
cwap0dz ap0dz 0 3f
cwap0dz_b ap0dz_b 0 3f
cwap1dz ap1dz 0 3f
cwap1dz_b ap1dz_b 0 3f
cwan0s an0s 0 3f
cwan0s_b an0s_b 0 3f
cwan1s an1s 0 3f
cwan1s_b an1s_b 0 3f
cwan0se an0se 0 3f
cwan0se_b an0se_b 0 3f
cwan1se an1se 0 3f
cwan1se_b an1se_b 0 3f
cwan0dz an0dz 0 3f
cwan0dz_b an0dz_b 0 3f
cwan1dz an1dz 0 3f
cwan1dz_b an1dz_b 0 3f
cwcfaon cfaon 0 3f
cwcfaon_b cfaon_b 0 3f
cwcfbon cfbon 0 3f
cwcfbon_b cfbon_b 0 3f
cwcfaclr cfaclr 0 3f
cwcfaclr_b cfaclr_b 0 3f
cwcfbclr cfbclr 0 3f
cwcfbclr_b cfbclr_b 0 3f

* bias from 1 ua
ib vdd ibias dc 1u
rib vdd ibias 100meg
xmn0 ibias ibias 0 0 sg13_lv_nmos w=2.6667u l=4u ng=2
xmn1 vbp ibias 0 0 sg13_lv_nmos w=1.3333u l=4u ng=1
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1
xmp1 vbn vbp vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1
xmn6 vbn vcn nb 0 sg13_lv_nmos w=2.4u l=2u ng=1
xmn2 nb vbn 0 0 sg13_lv_nmos w=2.4u l=4u ng=1
xmp2 vcn vbp vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1
xmn3 vcn vcn 0 0 sg13_lv_nmos w=0.18u l=2u ng=1
xmn4 vcp ibias 0 0 sg13_lv_nmos w=1.3333u l=4u ng=1
xmp3 vcp vcp vdd vdd sg13_lv_pmos w=0.2u l=1u ng=1

* vcmi divider
xrt1 vdd rv1 0 rhigh w=0.5u l=44u
xrt2 rv1 rv2 0 rhigh w=0.5u l=44u
xrt3 rv2 rv3 0 rhigh w=0.5u l=44u
xrt4 rv3 rv4 0 rhigh w=0.5u l=44u
xrt5 rv4 rv5 0 rhigh w=0.5u l=44u
xrt6 rv5 rv6 0 rhigh w=0.5u l=44u
xrt7 rv6 vcmi 0 rhigh w=0.5u l=44u
xrb1 vcmi rv7 0 rhigh w=0.5u l=44u
xrb2 rv7 rv8 0 rhigh w=0.5u l=44u
xrb3 rv8 0 0 rhigh w=0.5u l=44u
xc1 vcmi 0 cap_cmim w=32u l=32u

* vret follower
xmp5 rtail vbp vdd vdd sg13_lv_pmos w=7.2u l=2u ng=4
xmp6 rm vcmi rtail vdd sg13_lv_pmos w=16u l=1u ng=4
xmp7 vret vret rtail vdd sg13_lv_pmos w=16u l=1u ng=4
xmn7 rm rm 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmn8 vret rm 0 0 sg13_lv_nmos w=2u l=4u ng=1
xc0 vret 0 cap_cmim w=44u l=44u

* est. plate and wire of the bias cell
cp0 vret 0 1f
cp1 vcmi 0 1f
cwvcmi vcmi 0 10f
cwvret vret 0 10f

* vin held at vcm + in_sign fs; v2 at the level that balances each half (g/c = 1), so v1p - v1n
* drifts only by the charge errors. v2 changes in the gap before each phase.
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k
vvin vins 0 {vdd/2+din}
rvin vins vin 1k
vv2 v2s 0 pulse({vdd/2-din} {vdd/2+din} {per/2-25n} 1n 1n {per/2-1n} {per})
rv2 v2s v2 1k

xdut vin v2 v1 vcm vcmi vret e1 e2 p1 p1_b p2 p2_b p1z p1z_b p2z p2z_b z z_b park park_b
+  vbp vcp vcn vbn vdd 0 integ1

* load on v1: integ2's four a copies, 800 ff each, sampling v1 against vret and delivering into
* integ2's summing node, which stands here as a source at the level of vcmi (0.3 vdd)
vs2 s2s 0 {0.3*vdd}
rs2 s2s s2 1k

xcap01 ap0r ap0l cap_cmim w=11.5u l=11.5u
xcap02 ap0r ap0l cap_cmim w=11.5u l=11.5u
xcap03 ap0r ap0l cap_cmim w=11.5u l=11.5u
xcap04 ap0r ap0l cap_cmim w=11.5u l=11.5u
xsap0ln ap0l ap0s v1 0 sg13_lv_nmos w=1u l=1u ng=1
xsap0lp ap0l ap0s_b v1 vdd sg13_lv_pmos w=4u l=1u ng=1
xsap0r ap0r ap0se vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xdap0r ap0r ap1se s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xdap0ln ap0l ap0dz vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xdap0lp ap0l ap0dz_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1

xcap11 ap1r ap1l cap_cmim w=11.5u l=11.5u
xcap12 ap1r ap1l cap_cmim w=11.5u l=11.5u
xcap13 ap1r ap1l cap_cmim w=11.5u l=11.5u
xcap14 ap1r ap1l cap_cmim w=11.5u l=11.5u
xsap1ln ap1l ap1s v1 0 sg13_lv_nmos w=1u l=1u ng=1
xsap1lp ap1l ap1s_b v1 vdd sg13_lv_pmos w=4u l=1u ng=1
xsap1r ap1r ap1se vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xdap1r ap1r ap0se s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xdap1ln ap1l ap1dz vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xdap1lp ap1l ap1dz_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1

xcan01 an0r an0l cap_cmim w=11.5u l=11.5u
xcan02 an0r an0l cap_cmim w=11.5u l=11.5u
xcan03 an0r an0l cap_cmim w=11.5u l=11.5u
xcan04 an0r an0l cap_cmim w=11.5u l=11.5u
xsan0ln an0l an0s v1 0 sg13_lv_nmos w=1u l=1u ng=1
xsan0lp an0l an0s_b v1 vdd sg13_lv_pmos w=4u l=1u ng=1
xsan0r an0r an0se vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xdan0r an0r an1se s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xdan0ln an0l an0dz vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xdan0lp an0l an0dz_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1

xcan11 an1r an1l cap_cmim w=11.5u l=11.5u
xcan12 an1r an1l cap_cmim w=11.5u l=11.5u
xcan13 an1r an1l cap_cmim w=11.5u l=11.5u
xcan14 an1r an1l cap_cmim w=11.5u l=11.5u
xsan1ln an1l an1s v1 0 sg13_lv_nmos w=1u l=1u ng=1
xsan1lp an1l an1s_b v1 vdd sg13_lv_pmos w=4u l=1u ng=1
xsan1r an1r an1se vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xdan1r an1r an0se s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xdan1ln an1l an1dz vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xdan1lp an1l an1dz_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1

* integ2's switches on the shared phase lines, each channel tied to the level it carries in the
* filter: summing side at s2, reset side at vret, signal side at v2 or vcm
xrs2 s2 z s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xpark2n v2 park v2 0 sg13_lv_nmos w=1u l=1u ng=1
xpark2p v2 park_b v2 vdd sg13_lv_pmos w=4u l=1u ng=1
xsbpt s2 e1 s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xsbpbn v2 p1 v2 0 sg13_lv_nmos w=1u l=1u ng=1
xsbpbp v2 p1_b v2 vdd sg13_lv_pmos w=4u l=1u ng=1
xrbpt vret z vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xrbpbn vcm z vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xrbpbp vcm z_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1
xsbnt s2 e2 s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xsbnbn v2 p2 v2 0 sg13_lv_nmos w=1u l=1u ng=1
xsbnbp v2 p2_b v2 vdd sg13_lv_pmos w=4u l=1u ng=1
xrbnt vret z vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xrbnbn vcm z vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xrbnbp vcm z_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1
xsfpln v2 p1 v2 0 sg13_lv_nmos w=1u l=1u ng=1
xsfplp v2 p1_b v2 vdd sg13_lv_pmos w=4u l=1u ng=1
xsfpr s2 e1 s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xrfpln vcm p2z vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xrfplp vcm p2z_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1
xrfpr vret p2z vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xsfnln v2 p2 v2 0 sg13_lv_nmos w=1u l=1u ng=1
xsfnlp v2 p2_b v2 vdd sg13_lv_pmos w=4u l=1u ng=1
xsfnr s2 e2 s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xrfnln vcm p1z vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xrfnlp vcm p1z_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1
xrfnr vret p1z vret 0 sg13_lv_nmos w=1u l=0.5u ng=1

* the output stage's switches on the same lines, s3 and xfer near vret, cf bottoms at vcm
xrxfer vret e1z vret 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsxfer vret e2 vret 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdxfer vret e2_b vret 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsela sela cfbon selb vdd 0 sg13g2_nor2_1
xselb selb cfbon_b sela vdd 0 sg13g2_nor2_1
xsela_b sela_b sela vdd 0 sg13g2_inv_1
xselb_b selb_b selb vdd 0 sg13g2_inv_1
xrcfat vret cfaclr vret 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrcfabn vcm cfaclr vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xrcfabp vcm cfaclr_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1
xrcfbt vret cfbclr vret 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrcfbbn vcm cfbclr vcm 0 sg13_lv_nmos w=1u l=1u ng=1
xrcfbbp vcm cfbclr_b vcm vdd sg13_lv_pmos w=4u l=1u ng=1

* est. plate of the a copies, and wire of v1 between the two integrators
cpap0t ap0r 0 1f
cpap0b ap0l 0 41f
cpap1t ap1r 0 1f
cpap1b ap1l 0 41f
cpan0t an0r 0 1f
cpan0b an0l 0 41f
cpan1t an1r 0 1f
cpan1b an1l 0 41f
cws2 s2 0 10f
cwv1 v1 0 20f

.save v(vdd) v(ph1) v(ph2) v(ph1e) v(ph2e) v(run) v(vin) v(vcm) v(v1) v(v2) v(vcmi) v(vret)
+  v(xdut.s1) v(xdut.dpt) v(xdut.dpb) v(xdut.dnt) v(xdut.dnb)

.control
* run rises at the start of period 1, and period 8 ends just before 9 periods
tran 100n 75.5u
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
wrdata integ.dat vdd ph1 ph2 ph1e ph2e run x vcm y s tp bp tn bn vcmi vret
.endc
.end

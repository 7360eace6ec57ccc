* auto-zeroed two-stage preamplifier for the offset comparator
.subckt preamp inp inn outp outn ph1 ph1e ph2 en vbn vdd vss

* input plate on inp only in ph2 while enabled, on inn in ph1 and whenever disabled
* the sar kick comes at ph1 rise, so the plate never sees it, and vout carries no toggling plate after calibration
* the auto-zero switches stay closed while disabled, so no gate floats
xga ampb ph2 en vdd vss sg13g2_nand2_1
xgai amp ampb vdd vss sg13g2_inv_1
xgr ref ph1 en vdd vss sg13g2_nand2b_1
xgri refb ref vdd vss sg13g2_inv_1
xgz zero ph1e en vdd vss sg13g2_nand2b_1
xgzi zerob zero vdd vss sg13g2_inv_1

* input plates, the negative side keeps two switches so that both gates see the same switch parasitics
* l 0.13u for low injection, the plates are driven from low impedance on both sides
xsan1 inp amp lp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsap1 inp ampb lp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsan2 inn ref lp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsap2 inn refb lp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsbn1 inn amp ln vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsbp1 inn ampb ln vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsbn2 inn ref ln vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsbp2 inn refb ln vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* input offset storage, 2 units a side, 0.1 mv rms of kt/c each
* bottom plates on the driven side, top plates on the floating gates
xci1 g1p lp cap_cmim w=11.5u l=11.5u
xci2 g1p lp cap_cmim w=11.5u l=11.5u
xci3 g1n ln cap_cmim w=11.5u l=11.5u
xci4 g1n ln cap_cmim w=11.5u l=11.5u
* est. plate
cpi1 lp vss 21f
cpi2 ln vss 21f
cpi3 g1p vss 2f
cpi4 g1n vss 2f

* first stage
* input pair in weak inversion (gm/id about 25), l 1u for headroom at the slow corner
xm1 d1n g1p s1 vss sg13_lv_nmos w=2u l=1u ng=1
xm2 d1p g1n s1 vss sg13_lv_nmos w=2u l=1u ng=1
* enable in series with the tail, so vbn is never switched
xm3 s1 en t1 vss sg13_lv_nmos w=1u l=0.13u ng=1
* tail 1 ua, two units of the bias sink reference
xm4 t1 vbn vss vss sg13_lv_nmos w=1.3333u l=4u ng=1
xm5 t1 vbn vss vss sg13_lv_nmos w=1.3333u l=4u ng=1
* diode loads set the output common mode, cross-coupled loads at 0.7 of their width cancel most of their conductance
xm6 d1n d1n vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xm7 d1p d1p vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xm8 d1n d1p vdd vdd sg13_lv_pmos w=0.35u l=2u ng=1
xm9 d1p d1n vdd vdd sg13_lv_pmos w=0.35u l=2u ng=1

* first-stage auto-zero, each input device diode-connected in ph1e
* it opens 40 ns before the second stage's, which then stores the first stage's injection
xz1n g1p zero d1n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xz1p g1p zerob d1n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xz2n g1n zero d1p vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xz2p g1n zerob d1p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* coupling to the second stage, one unit a side
xcc1 g2p d1p cap_cmim w=11.5u l=11.5u
xcc2 g2n d1n cap_cmim w=11.5u l=11.5u
* est. plate
cpc1 d1p vss 11f
cpc2 d1n vss 11f
cpc3 g2p vss 1f
cpc4 g2n vss 1f

* second stage, same as the first
xm11 outn g2p s2 vss sg13_lv_nmos w=2u l=1u ng=1
xm12 outp g2n s2 vss sg13_lv_nmos w=2u l=1u ng=1
xm13 s2 en t2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm14 t2 vbn vss vss sg13_lv_nmos w=1.3333u l=4u ng=1
xm15 t2 vbn vss vss sg13_lv_nmos w=1.3333u l=4u ng=1
xm16 outn outn vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xm17 outp outp vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xm18 outn outp vdd vdd sg13_lv_pmos w=0.35u l=2u ng=1
xm19 outp outn vdd vdd sg13_lv_pmos w=0.35u l=2u ng=1

* second-stage auto-zero in ph1
xz3n g2p ref outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xz3p g2p refb outn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xz4n g2n ref outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xz4p g2n refb outp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends preamp

* synthetic cells with known unit counts, 10u units unless noted

.subckt integ1 vin v2 v1 vcm vcmi vret e1 e2 p1 p1_b p2 p2_b
+  vbp vcp vcn vbn vdd vss
xota1 vcmi s1 v1 vbp vcp vcn vbn vdd vss ota
xsw1 dpt e1 s1 vss sg13_lv_nmos w=1u l=0.5u ng=1
* dp: five 10u units and one 5u unit
xcdp1 dpt dpb cap_cmim w=10u l=10u
xcdp2 dpt dpb cap_cmim w=10u l=10u
xcdp3 dpt dpb cap_cmim w=10u l=10u
xcdp4 dpt dpb cap_cmim w=10u l=10u
xcdp5 dpt dpb cap_cmim w=10u l=10u
xcdp6 dpt dpb cap_cmim w=5u l=5u
* dn: six units, one with its plates the other way round
xcdn1 dnt dnb cap_cmim w=10u l=10u
xcdn2 dnt dnb cap_cmim w=10u l=10u
xcdn3 dnt dnb cap_cmim w=10u l=10u
xcdn4 dnt dnb cap_cmim w=10u l=10u
xcdn5 dnt dnb cap_cmim w=10u l=10u
X6 dnb dnt cap_cmim l=10u w=10u
* g: two units, one across continuation lines and one with spaces around =
xcg1 s1
+ gl cap_cmim
+ w=10u l=10u
xcg2 gl s1 cap_cmim w = 10u l = 10u
* cp: one instance of two units
xccp1 cpr cpl cap_cmim w=10u l=10u m=2
xccn1 cnr cnl cap_cmim w=10u l=10u
xccn2 cnr cnl cap_cmim w=10u l=10u
* dummies
xdummy1 vss vss cap_cmim w=25u l=25u
xdummy2 vss vss cap_cmim w=25u l=25u
* s1 carries 14 ff: 10f, 2.5f and 1.5f
cws1 s1 vss 10f
Cw2 s1 dpt 2.5e-15
cw3 gl s1 1.5fF
cwv1 v1 vss 20f
cwdpb dpb vss 0.1p
.ends integ1

.subckt integ2 v1 v2 vcm vcmi vret vdd vss
xcap01 ap0r ap0l cap_cmim w=10u l=10u
xcap02 ap0r ap0l cap_cmim w=10u l=10u
xcap03 ap0r ap0l cap_cmim w=10u l=10u
xcap04 ap0r ap0l cap_cmim w=10u l=10u
xcap11 ap1r ap1l cap_cmim w=10u l=10u
xcap12 ap1r ap1l cap_cmim w=10u l=10u
xcap13 ap1r ap1l cap_cmim w=10u l=10u
xcap14 ap1r ap1l cap_cmim w=10u l=10u
xcan01 an0r an0l cap_cmim w=10u l=10u
xcan02 an0r an0l cap_cmim w=10u l=10u
xcan03 an0r an0l cap_cmim w=10u l=10u
xcan04 an0r an0l cap_cmim w=10u l=10u
xcan11 an1r an1l cap_cmim w=10u l=10u
xcan12 an1r an1l cap_cmim w=10u l=10u
xcan13 an1r an1l cap_cmim w=10u l=10u
xcan14 an1r an1l cap_cmim w=10u l=10u
xcbp1 bpt bpb cap_cmim w=10u l=10u
xcbp2 bpt bpb cap_cmim w=10u l=10u
xcbp3 bpt bpb cap_cmim w=10u l=10u
xcbp4 bpt bpb cap_cmim w=10u l=10u
xcbp5 bpt bpb cap_cmim w=10u l=10u
xcbp6 bpt bpb cap_cmim w=10u l=10u
xcbp7 bpt bpb cap_cmim w=10u l=10u
xcbp8 bpt bpb cap_cmim w=10u l=10u
xcbp9 bpt bpb cap_cmim w=10u l=10u
xcbp10 bpt bpb cap_cmim w=10u l=10u
xcbp11 bpt bpb cap_cmim w=10u l=10u
xcbp12 bpt bpb cap_cmim w=10u l=10u
xcbp13 bpt bpb cap_cmim w=10u l=10u
xcbp14 bpt bpb cap_cmim w=10u l=10u
xcbp15 bpt bpb cap_cmim w=10u l=10u
xcbp16 bpt bpb cap_cmim w=10u l=10u
xcbp17 bpt bpb cap_cmim w=10u l=10u
xcbp18 bpt bpb cap_cmim w=10u l=10u
xcbp19 bpt bpb cap_cmim w=10u l=10u
xcbp20 bpt bpb cap_cmim w=10u l=10u
xcbn1 bnt bnb cap_cmim w=10u l=10u
xcbn2 bnt bnb cap_cmim w=10u l=10u
xcbn3 bnt bnb cap_cmim w=10u l=10u
xcbn4 bnt bnb cap_cmim w=10u l=10u
xcbn5 bnt bnb cap_cmim w=10u l=10u
xcbn6 bnt bnb cap_cmim w=10u l=10u
xcbn7 bnt bnb cap_cmim w=10u l=10u
xcbn8 bnt bnb cap_cmim w=10u l=10u
xcbn9 bnt bnb cap_cmim w=10u l=10u
xcbn10 bnt bnb cap_cmim w=10u l=10u
xcbn11 bnt bnb cap_cmim w=10u l=10u
xcbn12 bnt bnb cap_cmim w=10u l=10u
xcbn13 bnt bnb cap_cmim w=10u l=10u
xcbn14 bnt bnb cap_cmim w=10u l=10u
xcbn15 bnt bnb cap_cmim w=10u l=10u
xcbn16 bnt bnb cap_cmim w=10u l=10u
xcbn17 bnt bnb cap_cmim w=10u l=10u
xcbn18 bnt bnb cap_cmim w=10u l=10u
xcbn19 bnt bnb cap_cmim w=10u l=10u
xcbn20 bnt bnb cap_cmim w=10u l=10u
xcfp1 fpr fpl cap_cmim w=10u l=10u
xcfp2 fpr fpl cap_cmim w=10u l=10u
xcfp3 fpr fpl cap_cmim w=10u l=10u
xcfp4 fpr fpl cap_cmim w=10u l=10u
xcfn1 fnr fnl cap_cmim w=10u l=10u
xcfn2 fnr fnl cap_cmim w=10u l=10u
xcfn3 fnr fnl cap_cmim w=10u l=10u
xcfn4 fnr fnl cap_cmim w=10u l=10u
* s2 carries 11 ff
cws2 s2 vss 10f
cs2b s2 bpt 1e-15
cwv2 v2 vss 20f
cpbpb bpb vss 200f
cpfpl fpl vss 40f
.ends integ2

.subckt outstage v2 vout vcm vcmi vret xfer vdd vss
xccx1 s3 vss cap_cmim w=10u l=10u
xccx2 s3 vss cap_cmim w=10u l=10u
xccx3 s3 vss cap_cmim w=10u l=10u
xccx4 s3 vss cap_cmim w=10u l=10u
xccx5 s3 vss cap_cmim w=10u l=10u
xccx6 s3 vss cap_cmim w=10u l=10u
xccx7 s3 vss cap_cmim w=10u l=10u
xccx8 s3 vss cap_cmim w=10u l=10u
xccs1 xfer v2 cap_cmim w=10u l=10u
xccs2 xfer v2 cap_cmim w=10u l=10u
xccs3 xfer v2 cap_cmim w=10u l=10u
xccfa1 cfat cfab cap_cmim w=10u l=10u
xccfa2 cfat cfab cap_cmim w=10u l=10u
xccfa3 cfat cfab cap_cmim w=10u l=10u
xccfa4 cfat cfab cap_cmim w=10u l=10u
xccfa5 cfat cfab cap_cmim w=10u l=10u
xccfa6 cfat cfab cap_cmim w=10u l=10u
xccfb1 cfbt cfbb cap_cmim w=10u l=10u
xccfb2 cfbt cfbb cap_cmim w=10u l=10u
xccfb3 cfbt cfbb cap_cmim w=10u l=10u
xccfb4 cfbt cfbb cap_cmim w=10u l=10u
xccfb5 cfbt cfbb cap_cmim w=10u l=10u
xccfb6 cfbt cfbb cap_cmim w=10u l=10u
* hold, ten 20u units
xchold1 vout vss cap_cmim w=20u l=20u
xchold2 vout vss cap_cmim w=20u l=20u
xchold3 vout vss cap_cmim w=20u l=20u
xchold4 vout vss cap_cmim w=20u l=20u
xchold5 vout vss cap_cmim w=20u l=20u
xchold6 vout vss cap_cmim w=20u l=20u
xchold7 vout vss cap_cmim w=20u l=20u
xchold8 vout vss cap_cmim w=20u l=20u
xchold9 vout vss cap_cmim w=20u l=20u
xchold10 vout vss cap_cmim w=20u l=20u
* s3 and xfer carry 16 ff, and their own coupling is left out
cws3 s3 vss 10f
cwxfer xfer vss 5f
cpcst xfer vss 1f
cxs s3 xfer 3f
cwvout vout vss 20f
cpcfab cfab vss 60f
.ends outstage

.subckt trimdac top trim0 trim1 trim2 trim3 trim4 half p2 vcm vdd vss
xdrv0 b0 trim0 pd vdd vss sg13g2_and2_1
* 1.2u units: 1, 2, 4, 8, 16, 16, 1
xcu01 top b0 cap_cmim w=1.2u l=1.2u
xcu11 top b1 cap_cmim w=1.2u l=1.2u
xcu12 top b1 cap_cmim w=1.2u l=1.2u
xcu21 top b2 cap_cmim w=1.2u l=1.2u
xcu22 top b2 cap_cmim w=1.2u l=1.2u
xcu23 top b2 cap_cmim w=1.2u l=1.2u
xcu24 top b2 cap_cmim w=1.2u l=1.2u
xcu31 top b3 cap_cmim w=1.2u l=1.2u
xcu32 top b3 cap_cmim w=1.2u l=1.2u
xcu33 top b3 cap_cmim w=1.2u l=1.2u
xcu34 top b3 cap_cmim w=1.2u l=1.2u
xcu35 top b3 cap_cmim w=1.2u l=1.2u
xcu36 top b3 cap_cmim w=1.2u l=1.2u
xcu37 top b3 cap_cmim w=1.2u l=1.2u
xcu38 top b3 cap_cmim w=1.2u l=1.2u
xcus1 top bs cap_cmim w=1.2u l=1.2u m=16
xcuf1 top bf cap_cmim w=1.2u l=1.2u m=8
xcuf2 top bf cap_cmim w=1.2u l=1.2u m=8
xcuh1 top bh cap_cmim w=1.2u l=1.2u
* top carries 12 ff
cptop top vss 7f
cwtop top vss 5f
.ends trimdac

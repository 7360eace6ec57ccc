* cascode bias generator and summing-node references
.subckt bias ibias vbp vcp vcn vbn vcmi vret vdd vss

* every branch is a mirror of the external ibias, so there is no zero-current state to start from

* input diode, 1 ua, two fingers of the ota sink unit (1.33u/4u)
xmn0 ibias ibias vss vss sg13_lv_nmos w=2.6667u l=4u ng=2

* pmos reference, one finger of the ota tail (1.8u/2u)
xmn1 vbp ibias vss vss sg13_lv_nmos w=1.3333u l=4u ng=1
xmp0 vbp vbp vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1

* sink reference, one finger of the ota sink (2.4u/4u)
* cascoded so that its vds matches the sinks', because the nmos mirror error moves the cascode current
xmp1 vbn vbp vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1
xmn6 vbn vcn nb vss sg13_lv_nmos w=2.4u l=2u ng=1
xmn2 nb vbn vss vss sg13_lv_nmos w=2.4u l=4u ng=1

* nmos cascode bias
* 0.18u/2u runs at 3.2 ua/um, 0.17 v more vgs than the ota cascode at gm/id 22
xmp2 vcn vbp vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1
xmn3 vcn vcn vss vss sg13_lv_nmos w=0.18u l=2u ng=1

* pmos cascode bias
* 0.2u/1u at 2.9 ua/um, 0.18 v more vsg than the ota cascode at gm/id 20
xmn4 vcp ibias vss vss sg13_lv_nmos w=1.3333u l=4u ng=1
xmp3 vcp vcp vdd vdd sg13_lv_pmos w=0.2u l=1u ng=1

* ota input reference, 0.3 vdd from ten equal rhigh units (7 over 3), 0.324 to 0.396 v.
* A diode reference moved from 0.39 v at ss -40 c to 0.26 v at ff 105 c; the ratio holds at
* every corner and stays under the 0.40 v that the ota input headroom allows at 1.08 v.
* 120 kohm units (88 squares), 1 ua at 1.2 v
xrt1 vdd rv1 vss rhigh w=0.5u l=44u
xrt2 rv1 rv2 vss rhigh w=0.5u l=44u
xrt3 rv2 rv3 vss rhigh w=0.5u l=44u
xrt4 rv3 rv4 vss rhigh w=0.5u l=44u
xrt5 rv4 rv5 vss rhigh w=0.5u l=44u
xrt6 rv5 rv6 vss rhigh w=0.5u l=44u
xrt7 rv6 vcmi vss rhigh w=0.5u l=44u
xrb1 vcmi rv7 vss rhigh w=0.5u l=44u
xrb2 rv7 rv8 vss rhigh w=0.5u l=44u
xrb3 rv8 vss vss rhigh w=0.5u l=44u
* about 1.5 pf, the divider's 250 kohm gives 0.4 us
xc1 vcmi vss cap_cmim w=32u l=32u

* return reference, vcmi through a unity-gain follower, so the charge that the reset, return and
* sampling switches put back never reaches the ota inputs
* tail four units, 4 ua. Each phase start returns about 1 pc from the integrators and the output
* stage; with two units vret was still 3.7 mv apart between the ends of ph1 and ph2 at ss -40 c,
* a signal-dependent error of 0.2 db in the dc gain.
xmp5 rtail vbp vdd vdd sg13_lv_pmos w=7.2u l=2u ng=4
* pmos pair near weak inversion, about 40 us each at 2 ua
xmp6 rm vcmi rtail vdd sg13_lv_pmos w=16u l=1u ng=4
xmp7 vret vret rtail vdd sg13_lv_pmos w=16u l=1u ng=4
* mirror sized so that its diode sits near vret, which keeps the follower's offset within 3 mv
xmn7 rm rm vss vss sg13_lv_nmos w=2u l=4u ng=1
xmn8 vret rm vss vss sg13_lv_nmos w=2u l=4u ng=1
* about 2.9 pf, holds vret through each return; the follower restores it within 0.5 us
xc0 vret vss cap_cmim w=44u l=44u

* est. plate
cp0 vret vss 1f
cp1 vcmi vss 1f
* est. wire
cwvcmi vcmi vss 10f
cwvret vret vss 10f
.ends bias

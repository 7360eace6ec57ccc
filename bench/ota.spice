ota dc gain against output voltage, gbw and idle current

vsup vdd 0 {vdd}
vsupo vddo 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias

* servo holds out at tgt at dc through a 1 gohm, 1 f low-pass, so ac and tran see the open loop
* its reference is ground, because any current into vcmi would move the ota input
* its output is held to 0..0.6 v, because an unbounded servo finds false operating points
xdut vcmi inn out vbp vcp vcn vbn vddo 0 ota
bservo sv 0 v=0.3+0.3*tanh(3333*(v(out)-v(tgt)))
rservo sv inn 1g
cservo inn acin 1
vac acin 0 dc 0 ac 1
vtgt tgt 0 {vdd/2}
* ota2 load
xcl out 0 cap_cmim w=36.5u l=36.5u

.save v(out) v(inn) v(vdd) i(vsupo) v(vcmi) v(xdut.f1) v(xdut.f2) v(xdut.x) v(xdut.tail) v(xdut.p2) v(vbp) v(vcp) v(vcn) v(vbn)

.control
op
echo "op out $&v(out) inn $&v(inn) vcmi $&v(vcmi) tail $&v(xdut.tail) f2 $&v(xdut.f2) p2 $&v(xdut.p2) x $&v(xdut.x)"
echo "op vbp $&v(vbp) vcp $&v(vcp) vcn $&v(vcn) vbn $&v(vbn)"
ac dec 20 10 1g
let gain_ac = db(v(out) / v(inn))
meas ac gain_lf_db find gain_ac at=10
meas ac gbw_hz when gain_ac=0
let gbw_mhz = gbw_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"

tran 100n 20u
meas tran idd_ota avg i(vsupo) from=10u to=20u
let idd_ota_ua = -idd_ota * 1e6
echo "idd_ota_ua = $&idd_ota_ua"

dc vtgt 0.15 1.2 2m
let gain = -deriv(v(out)) / deriv(v(inn))
let gain_db = db(abs(gain))
let vcm = v(vdd)[0] / 2
let lo = vcm - 0.3
let hi = vcm + 0.3
meas dc gain_min_db min gain_db from=$&lo to=$&hi
meas dc gain_mid_db find gain_db at=$&vcm
meas dc gain_lo_db find gain_db at=$&lo
meas dc gain_hi_db find gain_db at=$&hi
.endc
.end

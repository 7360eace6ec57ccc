ota input error against its output voltage, dc gain and gbw, held by a slow servo

vsupb vdd 0 {vdd}
vsupo vddo 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias
.csparam vcm={vdd/2}

* servo as in the ota bench: it holds out at tgt at dc through 1 gohm and 1 f, so the ac run
* sees the open loop, and its output is bounded to 0..0.6 v to keep off false operating points
xdut vcmi inn out vbp vcp vcn vbn vddo 0 ota
bservo sv 0 v=0.3+0.3*tanh(3333*(v(out)-v(tgt)))
rservo sv inn 1g
cservo inn acin 1
vac acin 0 dc 0 ac 1
vtgt tgt 0 {vdd/2}
* ota2 load, for the gbw
xcl out 0 cap_cmim w=36.5u l=36.5u

.save v(out) v(inn) v(vcmi) v(tgt)

.control
op
ac dec 20 1 1g
let gain_ac = db(v(out) / v(inn))
meas ac ota_gbw_hz when gain_ac=0

* the target swept over vcm +/- 0.35 v; points where the servo cannot hold it are dropped later
let low = vcm - 0.35
let high = vcm + 0.35
dc vtgt $&low $&high 1m
set wr_singlescale
set wr_vecnames
wrdata model_ota.dat v(tgt) v(out) v(inn) v(vcmi)
.endc
.end

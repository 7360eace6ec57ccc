supply current of the three otas and the bias cell, and the bias cell's references

vsup vdd 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias
vvcm vcm 0 {vdd/2}

* each ota held at vout = vcm by a slow servo, as in the ota bench
xota1 vcmi inn1 out1 vbp vcp vcn vbn vdd 0 ota
bservo1 sv1 0 v=0.3+0.3*tanh(3333*(v(out1)-v(vcm)))
rservo1 sv1 inn1 1g
cservo1 inn1 0 1
xota2 vcmi inn2 out2 vbp vcp vcn vbn vdd 0 ota
bservo2 sv2 0 v=0.3+0.3*tanh(3333*(v(out2)-v(vcm)))
rservo2 sv2 inn2 1g
cservo2 inn2 0 1
xota3 vcmi inn3 out3 vbp vcp vcn vbn vdd 0 ota
bservo3 sv3 0 v=0.3+0.3*tanh(3333*(v(out3)-v(vcm)))
rservo3 sv3 inn3 1g
cservo3 inn3 0 1

.save i(vsup) v(vret) v(vcmi) v(vcm) v(out1) v(out2) v(out3)

* the servo capacitors hold only from a converged operating point, so the outputs are printed
* and checked against vcm
.tran 100n 10u
.meas tran idd avg i(vsup) from=5u to=10u
.meas tran vret_avg avg v(vret) from=5u to=10u
.meas tran vcmi_avg avg v(vcmi) from=5u to=10u
.meas tran vcm_avg avg v(vcm) from=5u to=10u
.meas tran out1_avg avg v(out1) from=5u to=10u
.meas tran out2_avg avg v(out2) from=5u to=10u
.meas tran out3_avg avg v(out3) from=5u to=10u
.end

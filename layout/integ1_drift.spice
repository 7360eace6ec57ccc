integ1 drift per period with its input and feedback held at vcm

.param per=8333.33n

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* phases and run, each from a kit inverter fed by a 1 ns edge; run rises in the gap before ph1 of period 1
vph1n ph1n 0 pulse({vdd} 0 49.5n 1n 1n {per/2-101n} {per})
vph1en ph1en 0 pulse({vdd} 0 49.5n 1n 1n {per/2-141n} {per})
vph2n ph2n 0 pulse({vdd} 0 {per/2+49.5n} 1n 1n {per/2-101n} {per})
vph2en ph2en 0 pulse({vdd} 0 {per/2+49.5n} 1n 1n {per/2-141n} {per})
vrunn runn 0 pwl(0 {vdd} {per-25.5n} {vdd} {per-24.5n} 0)
xiph1 ph1 ph1n vddb 0 sg13g2_inv_4
xiph1e ph1e ph1en vddb 0 sg13g2_inv_4
xiph2 ph2 ph2n vddb 0 sg13g2_inv_4
xiph2e ph2e ph2en vddb 0 sg13g2_inv_4
xirun run runn vddb 0 sg13g2_inv_1
xiz z run vddb 0 sg13g2_inv_1

* switch functions and their complements
xap1 p1 ph1 run vddb 0 sg13g2_and2_1
xap2 p2 ph2 run vddb 0 sg13g2_and2_1
xae1 e1 ph1e run vddb 0 sg13g2_and2_1
xoe2z e2z ph2e z vddb 0 sg13g2_or2_1
xop1z p1z ph1 z vddb 0 sg13g2_or2_1
xop2z p2z ph2 z vddb 0 sg13g2_or2_1
xip1 p1_b p1 vddb 0 sg13g2_inv_1
xip2 p2_b p2 vddb 0 sg13g2_inv_1
xie1 e1_b e1 vddb 0 sg13g2_inv_1
xie2z e2z_b e2z vddb 0 sg13g2_inv_1
xip1z p1z_b p1z vddb 0 sg13g2_inv_1
xip2z p2z_b p2z vddb 0 sg13g2_inv_1
xizb z_b z vddb 0 sg13g2_inv_1

* references and signals through the source impedance
ib vddb ibias dc 1u
rib vddb ibias 100meg
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k
rvin vcms vin 1k
rv2 vcms v2 1k

* bias voltages from a copy of the bias cell's devices, so that every cell in this bench is drawn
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
xmp4 vcmi vbp vdd vdd sg13_lv_pmos w=1.8u l=2u ng=1
xmn5 vcmi vcmi 0 0 sg13_lv_nmos w=0.9u l=4u ng=1
xc0 vcmi 0 cap_cmim w=44u l=44u

xdut vin v2 v1 vcm vcmi e1 e1_b e2z e2z_b p1 p1_b p2 p2_b p1z p1z_b p2z p2z_b z z_b vbp vcp vcn vbn vdd 0 integ1

* next stage, one a capacitor of integ2
xca v1 vcm cap_cmim w=23u l=23u

.tran 100n {8*per}

* v1 at the end of each half's integrating phase, periods 3 and 7
.meas tran vp3 find v(v1) at={3*per+per/2-60n}
.meas tran vp7 find v(v1) at={7*per+per/2-60n}
.meas tran vn3 find v(v1) at={4*per-60n}
.meas tran vn7 find v(v1) at={8*per-60n}
.meas tran drift_p_mv param='(vp7-vp3)/4*1000'
.meas tran drift_n_mv param='(vn7-vn3)/4*1000'
.meas tran drift_mv param='max(abs(drift_p_mv),abs(drift_n_mv))'

.end

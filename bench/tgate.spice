tgate on-resistance and off leakage

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* gate drive from kit inverters
xion enon 0 vdd 0 sg13g2_inv_1
xionb enbon hi vdd 0 sg13g2_inv_1
xioff enoff hi vdd 0 sg13g2_inv_1
xioffb enboff 0 vdd 0 sg13g2_inv_1

* on switch, 10 mv across it
vsig sig 0 0
vdrop sigb sig 10m
xon sig sigb enon enbon vdd 0 tgate

* off switches from the swept node to vcmi, vcm and the upper signal level
vfix1 fix1 0 0.3
vfix2 fix2 0 {vdd/2}
vfix3 fix3 0 {vdd-0.3}
vm1 sig m1 0
vm2 sig m2 0
vm3 sig m3 0
xoff1 m1 fix1 enoff enboff vdd 0 tgate
xoff2 m2 fix2 enoff enboff vdd 0 tgate
xoff3 m3 fix3 enoff enboff vdd 0 tgate

* g's input switch, sized down so that its charge kicks s1 less
xong sig sigg enon enbon vdd 0 tgate nw=0.3u nl=0.5u pw=1.2u pl=0.5u
vdropg sigg sig 10m

* summing-side and return switches, nmos alone as in integ1 and integ2
xonn sig enon sign 0 sg13_lv_nmos w=1u l=0.5u ng=1
vdropn sign sig 10m
* off, from a floating top plate at the highest vret to the swept summing node
vplate plate 0 0.4
vm4 sig m4 0
xoffn plate enoff m4 0 sg13_lv_nmos w=1u l=0.5u ng=1

.dc vsig 0 {vdd-10m} 5m

.meas dc ron_max_kohm max par('1e-5/abs(i(vdrop))')

* charge over half a period, both sides of each off switch, within the signal range
.meas dc ia1 max par('abs(i(vm1))') from=0.25 to={vdd-0.25}
.meas dc ia2 max par('abs(i(vm2))') from=0.25 to={vdd-0.25}
.meas dc ia3 max par('abs(i(vm3))') from=0.25 to={vdd-0.25}
.meas dc ib1 max par('abs(i(vfix1))') from=0.25 to={vdd-0.25}
.meas dc ib2 max par('abs(i(vfix2))') from=0.25 to={vdd-0.25}
.meas dc ib3 max par('abs(i(vfix3))') from=0.25 to={vdd-0.25}
* nmos alone: on over the summing-node range up to 0.45 v (vcmi 0.40 v at most, plus its settling
* margin). Off from 0.2 v to 0.6 v, where s1 and s2 spend the phase; below 0.2 v the leakage rises
* a decade each 70 mv (14 na at 0 v at ff 105 c), and the short dips there at each phase start are
* held by the integrator benches' idle-plate figure and summing-node margin
.meas dc ron_n_max_kohm max par('1e-5/abs(i(vdropn))') from=0 to=0.45
.meas dc ron_g_max_kohm max par('1e-5/abs(i(vdropg))') from={vdd/2-0.3} to={vdd/2+0.3}
.meas dc ia4 max par('abs(i(vm4))') from=0.2 to=0.6
.meas dc leak_n_fc_per_phase param='ia4*4.1667e-6*1e15'
.meas dc leak_fc_per_phase param='max(max(max(max(ia1,ia2),max(ia3,ib1)),max(ib2,ib3)),ia4)*4.1667e-6*1e15'

.end

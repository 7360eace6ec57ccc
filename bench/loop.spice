loop gain of each ota in its integrating-phase loop

* each loop is broken at its ota output by middlebrook's double injection: a zero-volt source in
* series and a current source into the junction, each driven alone in its own ac run.
* the break sees every path from the output back to the ota, the summing node and vcmi alike.
* tv = -v(ota side) / v(load side) with the voltage source, ti = i(into ota) / i(into load) with the
* current source; scalp.loop combines them into t = (tv ti - 1) / (tv + ti + 2).
* a 1 mh inductor from a shifted copy of the output sets each summing node's dc point only, so every
* output sits at vcm; it is open above 1 khz.

vsup vdd 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias
vvcm vcmsrc 0 {vdd/2}
rvcm vcmsrc vcm 1k
vvin vinsrc 0 {vdd/2}
rvin vinsrc vin 1k

* switch enables from kit inverters
xon on 0 vdd 0 sg13g2_inv_1
xonb onb vdd vdd 0 sg13g2_inv_1

* integ1 in ph1: summing-side and return switches are nmos alone (1u/0.5u), g's input switch is the
* small gate, v1 carries the open park switch and the sampling a copy
xota1 vcmi s1 o1 vbp vcp vcn vbn vdd 0 ota
xg s1 gl cap_cmim w=16.3u l=16.3u
xsg gl vin on onb vdd 0 tgate nw=0.3u nl=0.5u pw=1.2u pl=0.5u
xsdt dpt on s1 0 sg13_lv_nmos w=1u l=0.5u ng=1
xd dpt dpb cap_cmim w=59.9u l=59.9u
xsdb dpb v1 on onb vdd 0 tgate
xscr cpr on s1 0 sg13_lv_nmos w=1u l=0.5u ng=1
xcp cpr cpl cap_cmim w=16.3u l=16.3u
xscl cpl vcm on onb vdd 0 tgate
xsz1 s1 0 vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xpark1 v1 vcm onb on vdd 0 tgate
xsal v1 al on onb vdd 0 tgate
xa1 ar al cap_cmim w=23u l=23u
xsar ar on vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
* est. plate of the a copy
cpat ar 0 1f
cpab al 0 41f
* wiring of the drawn integ1 core on these nets, from its extracted netlist (make layout)
.include build/layout/integ1_wires.spice
bfb1 fb1 0 v=v(v1)-v(vcm)+v(vcmi)
lbr1 fb1 s1 1meg
* break at the ota output: zero-volt series source and shunt current source, driven in turn
vinj1 v1 o1 dc 0 ac 0
iinj1 0 o1 dc 0 ac 0

* integ2 in ph1, switches as in integ1; the delivering a copy reaches s2 through an nmos alone
xota2 vcmi s2 o2 vbp vcp vcn vbn vdd 0 ota
xsbt bpt on s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xb bpt bpb cap_cmim w=57.7u l=57.7u
xsbb bpb v2 on onb vdd 0 tgate
xsfr fpr on s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xf fpr fpl cap_cmim w=23u l=23u
xsfl fpl v2 on onb vdd 0 tgate
xsdr adr on s2 0 sg13_lv_nmos w=1u l=0.5u ng=1
xad adr adl cap_cmim w=23u l=23u
xsdl adl vcm on onb vdd 0 tgate
xsz2 s2 0 vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
xpark2 v2 vcm onb on vdd 0 tgate
* loads on v2: cs of outstage with xfer at vret, cp of integ1 into s1
xcs2 xf2 v2 cap_cmim w=20u l=20u
xse1 xf2 vret on onb vdd 0 tgate
xdac2 xf2 0 cap_cmim w=6.8u l=6.8u
xscl2 v2 cpl2 on onb vdd 0 tgate
xcp2 cpr2 cpl2 cap_cmim w=16.3u l=16.3u
xscr2 cpr2 on vret 0 sg13_lv_nmos w=1u l=0.5u ng=1
* est. plate
cpbt bpt 0 1f
cpbb bpb 0 251f
cpft fpr 0 1f
cpfb fpl 0 41f
cpadt adr 0 1f
cpadb adl 0 41f
cpcs2t xf2 0 1f
cpcs2b v2 0 31f
cpcp2t cpr2 0 1f
cpcp2b cpl2 0 21f
* est. wire
cws2 s2 0 10f
cwv2 v2 0 20f
bfb2 fb2 0 v=v(v2)-v(vcm)+v(vcmi)
lbr2 fb2 s2 1meg
* break at the ota output: zero-volt series source and shunt current source, driven in turn
vinj2 v2 o2 dc 0 ac 0
iinj2 0 o2 dc 0 ac 0

* outstage transfer in ph2: cs and the dac from xfer into s3, cfa in feedback, hold capacitor on vout
xota3 vcmi s3 o3 vbp vcp vcn vbn vdd 0 ota
xcs3 xf3 cs3l cap_cmim w=20u l=20u
vcs3 cs3l vcm dc 0
xdac3 xf3 0 cap_cmim w=6.8u l=6.8u
xsx3 xf3 s3 on onb vdd 0 tgate
xsft3 s3 cft3 on onb vdd 0 tgate
xcf3 cft3 cfb3 cap_cmim w=28.2u l=28.2u
xsfb3 cfb3 vout3 on onb vdd 0 tgate
* cfb clearing: its off switches load s3 and vout
xsoff3a s3 cfo3t onb on vdd 0 tgate
xsoff3b cfo3b vout3 onb on vdd 0 tgate
xcfo3 cfo3t cfo3b cap_cmim w=28.2u l=28.2u
xsclr3a cfo3t vret on onb vdd 0 tgate
xsclr3b cfo3b vcm on onb vdd 0 tgate
xsz3 s3 vret onb on vdd 0 tgate
xhold3 vout3 0 cap_cmim w=73u l=73u
* est. plate
cpcs3t xf3 0 1f
cpcs3b cs3l 0 31f
cpcf3t cft3 0 1f
cpcf3b cfb3 0 61f
* est. wire
cws3 s3 0 10f
cwv3 vout3 0 20f
bfb3 fb3 0 v=v(vout3)-v(vcm)+v(vcmi)
lbr3 fb3 s3 1meg
* break at the ota output: zero-volt series source and shunt current source, driven in turn
vinj3 vout3 o3 dc 0 ac 0
iinj3 0 o3 dc 0 ac 0

* outstage hold in ph1: cf alone in feedback, xfer at vret, sar load behind its gate
xota4 vcmi s4 o4 vbp vcp vcn vbn vdd 0 ota
xcs4 xf4 cs4l cap_cmim w=20u l=20u
vcs4 cs4l vcm dc 0
xdac4 xf4 0 cap_cmim w=6.8u l=6.8u
xsx4 xf4 s4 onb on vdd 0 tgate
xse4 xf4 vret on onb vdd 0 tgate
xsft4 s4 cft4 on onb vdd 0 tgate
xcf4 cft4 cfb4 cap_cmim w=28.2u l=28.2u
xsfb4 cfb4 vout4 on onb vdd 0 tgate
xsoff4a s4 cfo4t onb on vdd 0 tgate
xsoff4b cfo4b vout4 onb on vdd 0 tgate
xcfo4 cfo4t cfo4b cap_cmim w=28.2u l=28.2u
xsclr4a cfo4t vret on onb vdd 0 tgate
xsclr4b cfo4b vcm on onb vdd 0 tgate
xsz4 s4 vret onb on vdd 0 tgate
xhold4 vout4 0 cap_cmim w=73u l=73u
xssar vout4 sar on onb vdd 0 tgate
xsar sar 0 cap_cmim w=36.5u l=36.5u
* est. plate
cpcs4t xf4 0 1f
cpcs4b cs4l 0 31f
cpcf4t cft4 0 1f
cpcf4b cfb4 0 61f
* est. wire
cws4 s4 0 10f
cwv4 vout4 0 20f
bfb4 fb4 0 v=v(vout4)-v(vcm)+v(vcmi)
lbr4 fb4 s4 1meg
* break at the ota output: zero-volt series source and shunt current source, driven in turn
vinj4 vout4 o4 dc 0 ac 0
iinj4 0 o4 dc 0 ac 0

.save v(v1) v(v2) v(vout3) v(vout4) v(o1) v(o2) v(o3) v(o4) v(vcm) i(vinj1) i(vinj2) i(vinj3) i(vinj4)

.control
op
echo "op v1 $&v(v1) v2 $&v(v2) vout3 $&v(vout3) vout4 $&v(vout4) vcm $&v(vcm)"
set wr_singlescale
* from 1 khz, above the corner of the dc-point inductors and the plates
alter @vinj1[acmag] = 1
ac dec 40 1k 1g
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 1k 1g
alter @iinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 40 1k 1g
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 1k 1g
alter @iinj2[acmag] = 0
alter @vinj3[acmag] = 1
ac dec 40 1k 1g
alter @vinj3[acmag] = 0
alter @iinj3[acmag] = 1
ac dec 40 1k 1g
alter @iinj3[acmag] = 0
alter @vinj4[acmag] = 1
ac dec 40 1k 1g
alter @vinj4[acmag] = 0
alter @iinj4[acmag] = 1
ac dec 40 1k 1g
alter @iinj4[acmag] = 0
* plots ac1..ac8 in run order
setplot ac1
let tv = -v(o1) / v(v1)
wrdata loop_int1_v.dat tv
setplot ac2
let ti = (1 + i(vinj1)) / (-i(vinj1))
wrdata loop_int1_i.dat ti
setplot ac3
let tv = -v(o2) / v(v2)
wrdata loop_int2_v.dat tv
setplot ac4
let ti = (1 + i(vinj2)) / (-i(vinj2))
wrdata loop_int2_i.dat ti
setplot ac5
let tv = -v(o3) / v(vout3)
wrdata loop_out_xfer_v.dat tv
setplot ac6
let ti = (1 + i(vinj3)) / (-i(vinj3))
wrdata loop_out_xfer_i.dat ti
setplot ac7
let tv = -v(o4) / v(vout4)
wrdata loop_out_hold_v.dat tv
setplot ac8
let ti = (1 + i(vinj4)) / (-i(vinj4))
wrdata loop_out_hold_i.dat ti
.endc
.end

loop gain of the output stage's ota in its ph2 transfer loop and its ph1 hold loop

* each loop is broken at the ota output by middlebrook's double injection, as in the loop bench:
* tv = -v(ota side) / v(load side) with the voltage source, ti = i(into ota) / i(into load) with the
* current source, each driven alone in its own ac run.
* cx, 1.6 pf from the summing node to vss, is one cap_cmim of the same area as its eight units.
* a 1e6 h inductor from a shifted copy of the output sets the summing node's dc point only.
* summing-side switches are nmos alone, as in the output stage.

vsup vdd 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias
vvcm vcmsrc 0 {vdd/2}
rvcm vcmsrc vcm 1k

* switch enables from kit inverters
xon on 0 vdd 0 sg13g2_inv_1
xonb onb vdd vdd 0 sg13g2_inv_1

* outstage transfer in ph2: cs and the dac from xfer into s3, cfa in feedback, hold capacitor on vout
xota3 vcmi s3 o3 vbp vcp vcn vbn vdd 0 ota
xcs3 xf3 cs3l cap_cmim w=20u l=20u
vcs3 cs3l vcm dc 0
xdac3 xf3 0 cap_cmim w=6.8u l=6.8u
xsx3 xf3 on s3 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsft3 s3 on cft3 0 sg13_lv_nmos w=1u l=0.13u ng=1
xcf3 cft3 cfb3 cap_cmim w=28.2u l=28.2u
xsfb3 cfb3 vout3 on onb vdd 0 tgate
* cfb clearing: its off switches load s3 and vout
xsoff3a s3 onb cfo3t 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsoff3b cfo3b vout3 onb on vdd 0 tgate
xcfo3 cfo3t cfo3b cap_cmim w=28.2u l=28.2u
xsclr3a cfo3t on vret 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsclr3b cfo3b vcm on onb vdd 0 tgate
xhold3 vout3 0 cap_cmim w=73u l=73u
xcx3 s3 0 cap_cmim w=32.5u l=32.5u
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

* outstage hold in ph1: cf alone in feedback, xfer at vcmi, sar load behind its gate
xota4 vcmi s4 o4 vbp vcp vcn vbn vdd 0 ota
xcs4 xf4 cs4l cap_cmim w=20u l=20u
vcs4 cs4l vcm dc 0
xdac4 xf4 0 cap_cmim w=6.8u l=6.8u
xsx4 xf4 onb s4 0 sg13_lv_nmos w=1u l=0.13u ng=1
xse4 xf4 on vret 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsft4 s4 on cft4 0 sg13_lv_nmos w=1u l=0.13u ng=1
xcf4 cft4 cfb4 cap_cmim w=28.2u l=28.2u
xsfb4 cfb4 vout4 on onb vdd 0 tgate
xsoff4a s4 onb cfo4t 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsoff4b cfo4b vout4 onb on vdd 0 tgate
xcfo4 cfo4t cfo4b cap_cmim w=28.2u l=28.2u
xsclr4a cfo4t on vret 0 sg13_lv_nmos w=1u l=0.13u ng=1
xsclr4b cfo4b vcm on onb vdd 0 tgate
xhold4 vout4 0 cap_cmim w=73u l=73u
xcx4 s4 0 cap_cmim w=32.5u l=32.5u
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

.save v(vout3) v(vout4) v(o3) v(o4) v(vcm) i(vinj3) i(vinj4)

.control
op
echo "op vout3 $&v(vout3) vout4 $&v(vout4) vcm $&v(vcm)"
set wr_singlescale
* from 1 khz, above the corner of the dc-point inductors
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
* plots ac1..ac4 in run order
setplot ac1
let tv = -v(o3) / v(vout3)
wrdata loop_out_xfer_v.dat tv
setplot ac2
let ti = (1 + i(vinj3)) / (-i(vinj3))
wrdata loop_out_xfer_i.dat ti
setplot ac3
let tv = -v(o4) / v(vout4)
wrdata loop_out_hold_v.dat tv
setplot ac4
let ti = (1 + i(vinj4)) / (-i(vinj4))
wrdata loop_out_hold_i.dat ti
.endc
.end

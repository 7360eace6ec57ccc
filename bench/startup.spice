bias start-up from a supply ramp

* vdd ramps from 0 in 2 us from t = 1 us, and ibias follows the supply that feeds it.
* the bias block drives its loads in the filter: the gates of three otas and the preamp's tails.
* scalp.startup reads the time from the ramp's start until every bias node is within 1% of its final value.

vdd vdd 0 pwl(0 0 1u 0 3u {vdd})
ib vdd ibias dc 1u
rib vdd ibias 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias

* three otas as unity followers of vcmi, each output loaded as in the filter
xota1 vcmi o1 o1 vbp vcp vcn vbn vdd 0 ota
xota2 vcmi o2 o2 vbp vcp vcn vbn vdd 0 ota
xota3 vcmi o3 o3 vbp vcp vcn vbn vdd 0 ota
xc1 o1 0 cap_cmim w=36.5u l=36.5u
xc2 o2 0 cap_cmim w=36.5u l=36.5u
xc3 o3 0 cap_cmim w=73u l=73u
* preamp tails, four units of the sink reference, enabled
xpt1 pt1 vbn 0 0 sg13_lv_nmos w=1.3333u l=4u ng=1
xpt2 pt1 vbn 0 0 sg13_lv_nmos w=1.3333u l=4u ng=1
xpt3 pt2 vbn 0 0 sg13_lv_nmos w=1.3333u l=4u ng=1
xpt4 pt2 vbn 0 0 sg13_lv_nmos w=1.3333u l=4u ng=1
xpl1 pt1 pt1 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xpl2 pt2 pt2 vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
* est. wire, bias lines across the filter
cwbp vbp 0 30f
cwbn vbn 0 30f
cwcp vcp 0 30f
cwcn vcn 0 30f

.save v(vbp) v(vbn) v(vcp) v(vcn) v(vcmi) v(vdd)

.control
tran 20n 40u uic
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let vbp = v(vbp)
let vbn = v(vbn)
let vcp = v(vcp)
let vcn = v(vcn)
let vcmi = v(vcmi)
wrdata startup.dat supply vbp vbn vcp vcn vcmi
.endc
.end

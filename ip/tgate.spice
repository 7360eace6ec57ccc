* transmission-gate switch
.subckt tgate a b en enb vdd vss nw=1u nl=1u pw=4u pl=1u
* 1u/1u, 14.8 kohm worst case at ss -40 c 1.08 v with the pmos
xmn a en b vss sg13_lv_nmos w={nw} l={nl} ng=1
* 4u/1u, carries mid-rail and above where the nmos is weak
xmp a enb b vdd sg13_lv_pmos w={pw} l={pl} ng=1
.ends tgate

ota noise at the summing nodes of the three otas, each in its own loop

* ngspice refuses .noise under klu, which the project's options select, so this deck takes the sparse solver
.option sparse

vsup vdd 0 {vdd}
ib 0 ibias dc 1u
rib ibias 0 100meg
xbias ibias vbp vcp vcn vbn vcmi vret vdd 0 bias
vvcm vcm 0 {vdd/2}

* switch enables from kit inverters
xon on 0 vdd 0 sg13g2_inv_1
xonb onb vdd vdd 0 sg13g2_inv_1

* ota1 in ph1: d in feedback, g and cp on the summing node, a sampling v1
* vref1 to vref3 only refer each noise to its ota input and carry no signal
vref1 inp1 vcmi dc 0 ac 1
xota1 inp1 s1 o1 vbp vcp vcn vbn vdd 0 ota
xd o1 s1 cap_cmim w=59.9u l=59.9u
xg s1 vcm cap_cmim w=16.3u l=16.3u
xc s1 vcm cap_cmim w=16.3u l=16.3u
xa1 o1 vcm cap_cmim w=23u l=23u
* est. plate and wire
cps1 s1 0 16f
cpo1 o1 0 337f
* fixture, not part of the filter: a noiseless 1 gohm sets the summing node's dc point and is open above 30 hz
rdc1 o1 s1 1g noisy=0

* ota2 in ph1: b and f in feedback, a delivering into the summing node, cs and cp on v2
vref2 inp2 vcmi dc 0 ac 1
xota2 inp2 s2 o2 vbp vcp vcn vbn vdd 0 ota
xb o2 s2 cap_cmim w=57.7u l=57.7u
xf o2 s2 cap_cmim w=23u l=23u
xa2 s2 vcm cap_cmim w=23u l=23u
xcs2 o2 vcm cap_cmim w=20u l=20u
xcp2 o2 vcm cap_cmim w=16.3u l=16.3u
* est. plate and wire
cps2 s2 0 13f
cpo2 o2 0 364f
* fixture, not part of the filter, as rdc1
rdc2 o2 s2 1g noisy=0

* ota3 holding vout in ph1: cf in feedback, hold capacitor and sar load behind its gate
vref3 inp3 vcmi dc 0 ac 1
xota3 inp3 s3 o3 vbp vcp vcn vbn vdd 0 ota
xcf o3 s3 cap_cmim w=28.2u l=28.2u
xhold o3 0 cap_cmim w=73u l=73u
xssar o3 sar on onb vdd 0 tgate
xsar sar 0 cap_cmim w=36.5u l=36.5u
* est. plate and wire
cps3 s3 0 14f
cpo3 o3 0 82f
* fixture, not part of the filter, as rdc1
rdc3 o3 s3 1g noisy=0

* no .save line, because any .save leaves the noise analysis without its data
.control
op
echo "op s1 $&v(s1) s2 $&v(s2) s3 $&v(s3) o1 $&v(o1) o2 $&v(o2) o3 $&v(o3) vcmi $&v(vcmi)"
set wr_singlescale
set wr_vecnames

noise v(s1) vref1 dec 20 1 1g
setplot noise1
wrdata noise_s1.dat onoise_spectrum inoise_spectrum

noise v(s2) vref2 dec 20 1 1g
setplot noise3
wrdata noise_s2.dat onoise_spectrum inoise_spectrum

noise v(s3) vref3 dec 20 1 1g
setplot noise5
wrdata noise_s3.dat onoise_spectrum inoise_spectrum
.endc
.end

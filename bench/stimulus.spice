* clocks, phases, references and the sar load around one scalp instance
.param per=8333.33n
.param release={1.25*per}

* supplies: the ip alone on vdd, so its current is read there
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clk and phases, each from a kit inverter fed by a 1 ns edge
* clk rises 4 ns after ph2 falls and falls 4 ns after ph1 falls, so each clk edge falls in the
* cluster of time steps that a phase edge has already opened. No two sources break at the same
* instant: ngspice stopped with "timestep too small" exactly where ph2 and ph2e began their ramps
* together, so each early phase leads by 0.5 ns and the sar reset keeps 2 ns from clk.
* clk starts high: started low with its first edge a rise, the co-simulated logic's falling-edge
* flops never switched, with no message in the log
vclkn clkn 0 pulse(0 {vdd} {per/2-46.5n} 1n 1n {per/2-1n} {per})
vph1n ph1n 0 pulse({vdd} 0 49.5n 1n 1n {per/2-101n} {per})
vph1en ph1en 0 pulse({vdd} 0 49.0n 1n 1n {per/2-140.5n} {per})
vph2n ph2n 0 pulse({vdd} 0 {per/2+49.5n} 1n 1n {per/2-101n} {per})
vph2en ph2en 0 pulse({vdd} 0 {per/2+49.0n} 1n 1n {per/2-140.5n} {per})
xiclk clk clkn vddb 0 sg13g2_inv_4
xiph1 ph1 ph1n vddb 0 sg13g2_inv_4
xiph1e ph1e ph1en vddb 0 sg13g2_inv_4
xiph2 ph2 ph2n vddb 0 sg13g2_inv_4
xiph2e ph2e ph2en vddb 0 sg13g2_inv_4

* reset released a quarter period into ph1, away from every clk edge
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
xirst rstn rst vddb 0 sg13g2_inv_1

* references through the source impedance
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k
ib vddb ibias dc 1u
rib vddb ibias 100meg

* sar load, closed while ph1 is high and reset to vss inside ph2, from 4 ns after ph2 rises to
* 2 ns after it falls, so the sample held after the ph1 fall stays until ph2 and the load is
* empty again at the next ph1
vsrn srn 0 pulse({vdd} 0 {per/2+53.5n} 1n 1n {per/2-103n} {per})
xisr sarrst srn vddb 0 sg13g2_inv_1
xiph1b ph1_b ph1 vddb 0 sg13g2_inv_1
xns vout ph1 sar 0 sg13_lv_nmos w=4u l=0.13u
xps vout ph1_b sar vddb sg13_lv_pmos w=8u l=0.13u
xnr sar sarrst 0 0 sg13_lv_nmos w=2u l=0.13u
xcsar sar 0 cap_cmim w=36.5u l=36.5u

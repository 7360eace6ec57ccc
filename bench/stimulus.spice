* clocks, phases, references and the sar load around one scalp instance
.param per=8333.33n
.param release={1.25*per}

* supplies: the ip alone on vdd, so its current is read there
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* clk and phases, each from a kit inverter fed by a 1 ns edge
* clk switches with the sar reset, 20 ns into each gap, so the two share one cluster of time steps.
* No two sources break at the same instant: ngspice stopped with "timestep too small" exactly
* where ph2 and ph2e began their ramps together, so clk and each early phase lead by 0.5 ns
vclkn clkn 0 pulse({vdd} 0 19.0n 1n 1n {per/2-51n} {per})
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

* sar load, closed while ph1 is high and reset to vss from 20 ns after it opens
vsrn srn 0 pulse(0 {vdd} 19.5n 1n 1n {per/2-51n} {per})
xisr sarrst srn vddb 0 sg13g2_inv_1
xiph1b ph1_b ph1 vddb 0 sg13g2_inv_1
xns vout ph1 sar 0 sg13_lv_nmos w=4u l=0.13u
xps vout ph1_b sar vddb sg13_lv_pmos w=8u l=0.13u
xnr sar sarrst 0 0 sg13_lv_nmos w=2u l=0.13u
xcsar sar 0 cap_cmim w=36.5u l=36.5u

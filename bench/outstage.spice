output stage with its phases, trim dac and sar load, v2 driven per half as integ2 drives it

.include bench/stimulus.spice
.include ip/outstage.spice

* the integration of the whole-filter decks: damped trapezoidal, truncation tolerance 3, the configuration's reltol and rshunt
.option method=trap trtol=3 xmu=0.49

* full scale at the output, and the sign of the first segment
.param fs={vdd < 1.1 ? 0.25 : 0.3}
.param sign=1

xb ibias vbp vcp vcn vbn vcmi vret vdd 0 bias

* logic outputs as the calibration logic gives them: run on the second clk rising edge after
* release, cfsel toggling on every clk falling edge from then, code 0 and no half step
vrunn runn 0 pwl(0 {vdd} {3*per} {vdd} {3*per+1n} 0)
vcfseln cfseln 0 pulse({vdd} 0 {3.5*per} 1n 1n {per-1n} {2*per})
xirun run runn vddb 0 sg13g2_inv_2
xicfsel cfsel cfseln vddb 0 sg13g2_inv_2
xlow low vddb vddb 0 sg13g2_inv_1

xpg ph1 ph2 ph1e ph2e run low low cfsel
+  z z_b p1 p1_b p2 p2_b e1 e1_b e2 e2_b p1z p1z_b p2z p2z_b e1z e1z_b park park_b
+  ap0s ap0s_b ap1s ap1s_b ap0se ap0se_b ap1se ap1se_b ap0dz ap0dz_b ap1dz ap1dz_b
+  an0s an0s_b an1s an1s_b an0se an0se_b an1se an1se_b an0dz an0dz_b an1dz an1dz_b
+  cfaon cfaon_b cfbon cfbon_b cfaclr cfaclr_b cfbclr cfbclr_b vdd 0 phasegen

* v2 of the positive half from ph1 rise and of the negative half from ph2 rise, through integ2's
* settling (0.2 us on its output node), so vout - vcm = (v2p - v2n) / 2
* periods 1 to 8 at sign * fs, 9 to 16 at -sign * fs, 17 to 24 at zero
vhalf half 0 pulse(1 -1 {per/2+50n} 1n 1n {per/2-1n} {per})
vseg seg 0 pwl(0 {sign} {11*per+25n} {sign} {11*per+26n} {-sign} {19*per+25n} {-sign} {19*per+26n} 0)
bv2 v2s 0 v={vdd/2 + fs * v(half) * v(seg)}
rv2 v2s v2 100k
xcv2 v2 0 cap_cmim w=36.5u l=36.5u

xo v2 vout vcm vcmi vret xfer e1z e1z_b e2 e2_b cfbon cfbon_b cfaclr cfaclr_b cfbclr cfbclr_b
+  vbp vcp vcn vbn vdd 0 outstage
xlt t0 vddb vddb 0 sg13g2_inv_1
xd xfer t0 t0 t0 t0 t0 t0 p2 vcm vdd 0 trimdac

.save v(vdd) v(clk) v(ph1) v(ph2e) v(run) v(cfsel) v(vout) v(sar) v(vcm) v(xo.s3) v(v2) v(vcmi) v(vret)
.save v(xo.cfat) v(xo.cfab) v(xo.cfbt) v(xo.cfbb)

* conduction and tunnelling currents of the devices on the s3 island
.save @n.xo.xota3.xm2.nsg13_lv_pmos[ige]
.save @n.xo.xsxfer.nsg13_lv_nmos[ise] @n.xo.xdxfer.nsg13_lv_nmos[ide] @n.xo.xdxfer.nsg13_lv_nmos[ise]
.save @n.xo.xscfat.nsg13_lv_nmos[ide] @n.xo.xscfat.nsg13_lv_nmos[ise] @n.xo.xrcfat.nsg13_lv_nmos[ide]
.save @n.xo.xscfbt.nsg13_lv_nmos[ide] @n.xo.xscfbt.nsg13_lv_nmos[ise] @n.xo.xrcfbt.nsg13_lv_nmos[ide]

.control
* 24 active periods and the clk edge after them
tran 100n 226u
let vdd = v(vdd)
let clk = v(clk)
let ph1 = v(ph1)
let ph2e = v(ph2e)
let run = v(run)
let cfsel = v(cfsel)
let vout = v(vout)
let sar = v(sar)
let vcm = v(vcm)
let s3 = v(xo.s3)
let v2 = v(v2)
let vcmi = v(vcmi)
let vret = v(vret)

* charge on the island plates, from the capacitances of the corner
let cs3 = @c.xo.cws3[capacitance]
foreach unit 1 2 3 4 5 6 7 8
  let cs3 = cs3 + @c.xo.xccx{$unit}.c1[capacitance]
end
let cfa = 0
let cfb = 0
foreach unit 1 2 3 4 5 6
  let cfa = cfa + @c.xo.xccfa{$unit}.c1[capacitance]
  let cfb = cfb + @c.xo.xccfb{$unit}.c1[capacitance]
end
let cta = @c.xo.cpcfat[capacitance] + @c.xo.cwcfat[capacitance]
let ctb = @c.xo.cpcfbt[capacitance] + @c.xo.cwcfbt[capacitance]
let qs3 = cs3 * v(xo.s3)
let qcfa = cta * v(xo.cfat) + cfa * (v(xo.cfat) - v(xo.cfab))
let qcfb = ctb * v(xo.cfbt) + cfb * (v(xo.cfbt) - v(xo.cfbb))

* device currents into the island nodes
* The kit's pmos reports its terminal currents out of the device, so ota3's input gate is added
* where the nmos currents are subtracted.
let ileaks3 = @n.xo.xota3.xm2.nsg13_lv_pmos[ige] - @n.xo.xsxfer.nsg13_lv_nmos[ise]
let ileaks3 = ileaks3 - @n.xo.xdxfer.nsg13_lv_nmos[ide] - @n.xo.xdxfer.nsg13_lv_nmos[ise]
let ileaks3 = ileaks3 - @n.xo.xscfat.nsg13_lv_nmos[ise] - @n.xo.xscfbt.nsg13_lv_nmos[ise]
let ileakcfa = -@n.xo.xscfat.nsg13_lv_nmos[ide] - @n.xo.xrcfat.nsg13_lv_nmos[ide]
let ileakcfb = -@n.xo.xscfbt.nsg13_lv_nmos[ide] - @n.xo.xrcfbt.nsg13_lv_nmos[ide]
set wr_singlescale
set wr_vecnames
wrdata outstage.dat vdd clk ph1 ph2e run cfsel vout sar vcm s3 v2 vcmi vret qs3 qcfa qcfb ileaks3 ileakcfa ileakcfb
.endc
.end

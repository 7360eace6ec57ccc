* calibration logic, scalp_ctrl co-simulated in icarus through d_cosim
.subckt scalp_logic clk rst_n cmp run selp seln cfsel trim0 trim1 trim2 trim3 trim4 half cal cal_done decide vdd vss

* input buffers, so each input sees a kit gate load
xbi0 clkb clk vdd vss sg13g2_buf_1
xbi1 rstb rst_n vdd vss sg13g2_buf_1
xbi2 cmpb cmp vdd vss sg13g2_buf_1

* analog to digital at vdd/2
* the bridge is an ideal comparator with no load, so the buffer above gives the real input
abridgein [clkb rstb cmpb] [dclk drst dcmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* rtl, ports in module order, vectors msb first
adut [dclk drst dcmp] [drun dselp dseln dcfsel dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dcal ddone ddecide] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scalp_ctrl.vvp"]

* digital to analog at the rails
* the bridge drives like an ideal source, so every output goes through a kit buffer for its real edge
abridgeout [drun dselp dseln dcfsel dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dcal ddone ddecide]
+ [arun aselp aseln acfsel atrim4 atrim3 atrim2 atrim1 atrim0 ahalf acal adone adecide] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* output buffers
xbo0 run arun vdd vss sg13g2_buf_2
xbo1 selp aselp vdd vss sg13g2_buf_2
xbo2 seln aseln vdd vss sg13g2_buf_2
xbo3 cfsel acfsel vdd vss sg13g2_buf_2
xbo4 trim4 atrim4 vdd vss sg13g2_buf_2
xbo5 trim3 atrim3 vdd vss sg13g2_buf_2
xbo6 trim2 atrim2 vdd vss sg13g2_buf_2
xbo7 trim1 atrim1 vdd vss sg13g2_buf_2
xbo8 trim0 atrim0 vdd vss sg13g2_buf_2
xbo9 half ahalf vdd vss sg13g2_buf_2
xbo10 cal acal vdd vss sg13g2_buf_2
xbo11 cal_done adone vdd vss sg13g2_buf_2
xbo12 decide adecide vdd vss sg13g2_buf_2
.ends scalp_logic

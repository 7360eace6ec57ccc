# SCALP

SCALP is a second-order switched-capacitor Butterworth low-pass filter with start-up offset trim,
placed ahead of the SAR ADC in a microcontroller's sensor input. It samples at 120 kHz, has a
2 kHz corner and unity inverting DC gain, and drives the ADC's 2 pF sampling capacitor. It is
built in IHP SG13G2 on sg13_lv devices and cap_cmim, for 1.08 to 1.32 V and -40 to 105 C.

Both integrators are pseudo-pseudo-differential (P2D). Each sample passes once as its positive
half in ph1 and once as its negative half in ph2 through the same single-ended OTA, each half on
its own capacitors, and the output stage subtracts the halves, so the OTA offsets cancel. At
start-up the input is tied to vcm and a five-step successive-approximation search sets a
cap_cmim trim DAC on the output stage's summing node, in 2 mV steps with a half step added after
the last decision. The code is then held, so the trimmed offset is met at the temperature and
supply of that calibration, and rst_n is pulsed again after either has changed. The comparator
reads vout in ph2, away from the SAR load's kick, and is strobed when ph2e falls in the five
decision periods only.

```
            vcm   ibias                                     2 pF SAR load
             |      |                                             |
 vin --[cal mux]--[ integ1 ]--v1--[ integ2 ]--v2--[ outstage + trimdac ]--+-- vout
                   OTA1,D,G,C      OTA2,B,F,A      OTA3, Cs/Cf, 5-bit DAC |
                      ^  C feedback from v2 |                  ^         |
                      +-------------------+                  trim[4:0]  [preamp + StrongARM]
 [bias: vbp vbn vcp vcn vcmi]                                   |           | cmp
 clk ph1 ph2 ph1e ph2e rst_n --[phase buffers]--[ scalp_ctrl (SV): parity, wait, SAR ]--> cal, cal_done
```

## Results

The integ1 core is drawn, and every whole-filter bench of `signoff/scalp.toml` simulates its
extracted netlist in place of its schematic; the other blocks are transistor schematics with
estimated wire and plate loads. The table's figures are from two clean-clone CI runs (`.ci/run`,
8 cores), each bench from a run of the deck as committed: the step rows from that of commit
fd45fb2, every other row from that of commit b6f78bc (116 minutes). In the run of b6f78bc every
row passed but the three trim rows that need all 60 mismatch samples, because two samples stop
(listed in `signoff/pending`), and `signoff/integ1.toml` was SIGNOFF PASS; the step rows passed
in both. Sparse solver; gear integration at
truncation tolerance 3 in the step and model step decks, the trapezoidal rule at truncation
tolerance 3 in the trim deck and damped by xmu 0.49 in the others. The
model rows come from the real-number model with parameters from block simulations at the same
corner, and the logic row from its testbench around the model. One bench at one corner is `signoff sim signoff/scalp.toml BENCH --corner C`.
tt is 1.2 V and 27 C, slow is ss at 1.08 V and -40 C, fast is ff at 1.32 V and 105 C.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| -3 dB frequency at 1.08 V, typical | 1.8 to 2.2 kHz | 2.013 | | | step |
| -3 dB frequency | 1.8 to 2.2 kHz | 2.013 | 2.013 | 2.012 | step |
| DC gain | +/-0.5 dB | -0.06 | -0.06 | -0.09 | step |
| attenuation at 20 kHz | 36 dB min | 39.1 | 39.1 | 39.1 | stopband |
| -3 dB frequency, model (project row) | 1.8 to 2.2 kHz | 2.002 | 2.001 | 2.001 | model_blocks (model) |
| DC gain, model (project row) | +/-0.5 dB | -0.04 | -0.05 | -0.07 | model_blocks (model) |
| model -3 dB frequency against the transistors | +/-3% | -0.56 | -0.61 | -0.54 | model |
| THD, 200 mV peak at 1 kHz (stretch) | -50 dBc max | -81.7 | -83.4 | -76.8 | model (model) |
| offset after trim, nominal devices | +/-3 mV | +0.85 | +0.63 | -1.59 | trim |
| SAR-load pedestal, nominal devices | printed | +0.04 | +0.30 | -0.02 | trim |
| offset after trim, 28 of 30 samples at -40 C | +/-3 mV | | -1.40 to +0.80 | | trim |
| offset after trim, 30 samples at 105 C | +/-3 mV | | -1.59 to +0.88 | | trim |
| offset before trim, 58 of 60 samples | printed | | -4.73 to +6.71 | | trim |
| offset before trim, nominal | printed | +4.11 | -0.45 | +9.61 | trim |
| calibration cycles | 40 max | 22 | 22 | 22 | trim |
| supply current, calibration idle | 50 uA max | 31.6 | 28.8 | 36.0 | trim |
| integ1 drift, v1 near vcm (extracted core) | 0.25% max | 0.037 | 0.060 | 0.055 | integ1 |
| phase margin, OTA1 (extracted wiring) | 60 deg min | 79.1 | 83.0 | 78.1 | loop |
| phase margin, OTA2 | 60 deg min | 80.9 | 83.2 | 80.1 | loop |
| phase margin, OTA3 (worse loop) | 60 deg min | 86.0 | 85.2 | 85.8 | loop |
| bias settled after supply ramp | 20 us max | 3.6 | 4.8 | 2.7 | startup |
| in-band noise, estimate (stretch) | 100 uV max | 67.2 | 58.1 | 77.2 | noise |
| logic failures, unknown outputs, codes, around the model | 0, 0, 32 | 0, 0, 32 | | | logic |
| flow violations, worst hold slack | 0, 0 ns | 0, 0.109 ns (fast) | | | flow |

In the run of b6f78bc 58 of the 60 mismatch trim runs go through, each with five comparator strobes and no
decision against an input beyond 0.5 mV; two stop with "timestep too small" on a strobe, so the
mismatch rows of the table cover the 58 (28 at -40 C). Each trim run calibrates at the temperature and supply at which it reads
the offset. The trimmed offset is vout as the SAR load samples it, against vcm read
5 ns before the ph1 fall, because the filter's switches kick vcm by about 2 mV through its
1 kOhm source as ph1 falls. The load's own pedestal is printed beside it (`sar_pedestal_mv`).
The project's own rows (summing nodes, integrator drift, the charge balance of the s1 and s3
islands, comparator decisions and strobes, output stage, switches) are in `signoff/scalp.toml`. `make crossings`
results and misses are in `doc/design_notes.rst`. The rising-step run at slow is outside CI
(`make falling` on the extracted core, last run before the decisions moved and the step deck
went to gear integration: 2.013 kHz, -0.05 dB, 0.230 V on s3, met). Every row that
misses or is not built stands in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | analog in | filter input, vcm +/- 0.25 V at 1.08 V, +/- 0.3 V from 1.2 V |
| vcm | analog in | common-mode reference, vdd/2, shared with the ADC |
| ibias | current in | 1 uA bias reference |
| clk | digital in | 120 kHz, rises in the gap before ph1 and falls in the gap before ph2 |
| ph1, ph2 | digital in | non-overlapping phases, positive and negative half |
| ph1e, ph2e | digital in | early phases for bottom-plate sampling, falling 40 ns ahead of ph1, ph2 |
| rst_n | digital in | active low, restarts calibration; the code found is held and meets the trimmed offset at that temperature and supply only, so pulse rst_n again after either has changed |
| vout | analog out | filtered output; settles in ph1 after the SAR load connects, valid at the end of ph1, where the load samples it |
| cal_done | digital out | high once the trim is set |
| trim0 to trim4 | digital out | trim code, two's complement, trim4 the sign |
| vdd, vss | supply | 1.08 to 1.32 V |

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| layout/ | integ1 core drawn with gdstk and the kit's PCells, own LU.b and wide-metal rule scripts |
| crossings/ | configuration of the corners between the sign-off corners, run by `make crossings` |
| rtl/ | calibration logic (scalp_ctrl.sv), its testbench around the model, and Makefile |
| model/ | real-number SystemVerilog model of the filter, its testbench and Makefile (Icarus and Verilator) |
| bench/ | ngspice decks, one a bench |
| scalp/ | measurement code run after each bench, and the gm/ID sweep |
| flow/ | OpenROAD flow script for the logic |
| signoff/ | sign-off configurations (scalp of kind models, integ1 of kind analog), the locked limits and the pending list |
| doc/ | design review, design notes and datasheet |
| tests/ | unit tests of the measurement and layout rule code, planted faults in tests/faults |

## Use

The tools are ngspice with the PDK's OSDI models, Icarus Verilog with ngspice's d_cosim
interface, Verilator 5 for the model and the logic testbench, KLayout with the kit's PCells, Magic and netgen for the drawn core,
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and
`signoff`, the project's sign-off command, which is required. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that
failed is listed in `signoff/pending`.

| Command | Does | Expected time |
|---|---|---|
| `make` | step response at tt and 1.08 V, figures in build/step.txt, plot in build/step.png | about 38 minutes at full load (131.6 periods under gear, 2,197 to 2,295 CPU s a run in the clean-clone CI run of fd45fb2) |
| `make test` | unit tests, logic testbench, the integ1 layout, then `signoff run` on every configuration | 116 minutes on 8 cores in the clean-clone CI run of b6f78bc, whose four step runs were 50 periods longer than the committed deck's, on a machine where a trim period cost about 13 CPU s at full load; about seven hours on 2 |
| `make cpu` | cost of a whole-filter period at tt, or at `CPU_CORNER=slow` (benchmark, outside CI) | 4 to 5 minutes |
| `make falling` | rising input step at slow (outside CI) | about 40 minutes |
| `make crossings` | each block's shortest bench at the corners between the sign-off corners (outside CI) | not timed as a whole; its outstage part takes 10 minutes on two cores |
| `make model` | the model's Icarus and Verilator images in build/model | about 10 seconds |
| `make response` | the model's frequency response from 10 Hz to 60 kHz against the ideal H(z), in build/response (outside CI) | about 90 seconds |
| `make gmid` | gm/ID tables of sg13_lv nmos and pmos at the three corners | a few seconds |
| `make layout` | the integ1 core, its device netlist, and its extracted wiring for the loop bench | about a minute |

The times come from the CPU table and the CI composition in `doc/design_notes.rst`.

`.ci/run` installs the packages it uses, runs `make test` and prints `signoff/pending`.

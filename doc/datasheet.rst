SCALP datasheet
===============

SCALP is a second-order switched-capacitor Butterworth low-pass filter for the input of a SAR
ADC. It samples at 120 kHz, has its -3 dB frequency at 2 kHz and an inverting DC gain of one, and
trims its own output offset at start-up. It is built in IHP SG13G2 on sg13_lv devices and
cap_cmim for 1.08 to 1.32 V and -40 to 105 C.

The integ1 core is drawn, and every whole-filter figure below simulates its extracted netlist.
The other blocks are transistor schematics with estimated wire and plate loads. Figures marked
model come from the real-number SystemVerilog model, whose parameters are block simulations at
the same corner. Each table names the command that produced it.

.. code-block:: text

               vcm   ibias                                     2 pF SAR load
                |      |                                             |
    vin --[cal mux]--[ integ1 ]--v1--[ integ2 ]--v2--[ outstage + trimdac ]--+-- vout
                      OTA1,D,G,C      OTA2,B,F,A      OTA3, Cs/Cf, 5-bit DAC |
                         ^  C feedback from v2 |                  ^         |
                         +-------------------+                  trim[4:0]  [preamp + StrongARM]
    [bias: vbp vbn vcp vcn vcmi]                                   |           | cmp
    clk ph1 ph2 ph1e ph2e rst_n --[phase buffers]--[ scalp_ctrl: parity, wait, SAR ]--> cal, cal_done

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin
     - analog in
     - filter input, vcm +/- 0.25 V at 1.08 V, +/- 0.3 V from 1.2 V
   * - vcm
     - analog in
     - common-mode reference, vdd/2, shared with the ADC
   * - ibias
     - current in
     - 1 uA bias reference
   * - clk
     - digital in
     - 120 kHz, rises in the gap before ph1 and falls in the gap before ph2
   * - ph1, ph2
     - digital in
     - non-overlapping phases (positive and negative half), gaps of 100 ns at least
   * - ph1e, ph2e
     - digital in
     - early phases for bottom-plate sampling, falling 40 ns ahead of ph1 and ph2
   * - rst_n
     - digital in
     - active low, holds every capacitor at its zero state and restarts calibration; the code
       found after it rises is held and meets the trimmed offset at that temperature and supply
       only, so rst_n is pulsed again after either has changed
   * - vout
     - analog out
     - filtered output into the 2 pF SAR load; settles in ph1 after the SAR load connects, and
       is valid at the end of ph1, where the load samples it
   * - cal_done
     - digital out
     - high once the trim is set
   * - trim0 to trim4
     - digital out
     - trim code, two's complement, trim4 the sign
   * - vdd, vss
     - supply
     - one supply for the analog blocks and the logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 105 C
   * - sample rate (clk)
     - 120 kHz
   * - bias current into ibias
     - 1 uA
   * - load on vout
     - 2 pF SAR sampling capacitor, connected through ph1
   * - source impedance of vin and vcm in every bench
     - 1 kOhm

Operation
---------

Both integrators are pseudo-pseudo-differential. The positive half of each sample is processed
in ph1 and the negative half in ph2 by the same OTA, each on its own capacitors, and the output
stage transfers the difference of the two halves onto one of two feedback capacitors in ph2 and
holds it on vout through the next ph1. The feedback capacitors alternate every period, so each
one is cleared while the other holds. An 8 pF hold capacitor on vout absorbs the charge of the
ADC's sampling capacitor.

Every capacitor is released summing side first, on the early phase (ph1e, ph2e), and signal side
on the main phase, so the signal-dependent charge of the later switch lands on a plate whose
other side already floats. Between phases each integrator output is parked at vcm. The OTA
inputs take their reference, vcmi (0.3 vdd), from a resistor divider, and every return and reset
switch at that level takes vret, a follower of vcmi, so returned charge does not move the OTA
inputs.

After rst_n rises the input is tied to vcm. The comparator auto-zeroes in ph1 with its input on
vcm, amplifies vout in ph2 while the output stage drives it and no SAR load is connected, and is
strobed when ph2e falls in the five decision periods only. The logic registers each decision on clk rising and sets the next trial
code on clk falling, so the trial's charge enters in the following ph2. Decisions are taken one
a period, sign first, in the filter's periods 16 to 20, counted from the first period in which it
runs, which starts at the second clk rise after rst_n rises because of the reset synchronizer.
The half step and the last bit are set on clk falling of period 21, when cal_done rises, the input
returns to vin and the comparator is switched off. The output settles in ph1 after the SAR load
connects, is valid at the end of ph1, where the load samples it, and carries one period of
latency beyond H(z).

.. list-table:: Capacitors (units of 200 fF)
   :header-rows: 1

   * - Capacitor
     - Value
     - Units
   * - D (each half)
     - 5.4 pF
     - 27
   * - B (each half)
     - 5.0 pF
     - 25
   * - A (four copies)
     - 800 fF
     - 4
   * - C (each half), G (shared)
     - 400 fF
     - 2
   * - F (each half)
     - 800 fF
     - 4
   * - Cs, Cfa, Cfb
     - 600 fF, 1.2 pF, 1.2 pF
     - 3, 6, 6
   * - Cx, s3 to vss
     - 1.6 pF
     - 8
   * - hold on vout
     - 8 pF
     - 40
   * - trim step, half step
     - 2.22 fF, 2.22 fF
     - below the unit

Performance
-----------

Every figure comes from a clean-clone CI run (``.ci/run``) of the bench's deck as committed: the
step rows from that of commit fd45fb2, the others from that of commit b6f78bc. In the run of
b6f78bc every row passed but the three trim rows that need all 60 mismatch samples, because two
samples stop with "timestep too small" on a strobe (``signoff/pending``); the mismatch rows below
cover the other 58. The step rows passed in both runs. integ1 is on its extracted netlist and
the other blocks on their schematics, with ngspice's Sparse solver, gear integration at a truncation tolerance of 3 in the step and model
step decks, and trapezoidal integration at a truncation tolerance of 3 in the trim deck and
damped by xmu 0.49 in the others (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V,
105 C). The model rows come from the model bench of the run of b6f78bc, and the logic row from
the testbench around the model. The trimmed offset is vout as the SAR load samples it, after a calibration at the
same temperature and supply (Calibration). The rows that miss or are not measured are listed in
``signoff/pending``.

.. list-table:: Results at each corner
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Bench
     - Source
   * - -3 dB frequency at 1.08 V, typical
     - 1.8 to 2.2 kHz
     - 2.013
     -
     -
     - step
     - extracted integ1
   * - -3 dB frequency
     - 1.8 to 2.2 kHz
     - 2.013
     - 2.013
     - 2.012
     - step
     - extracted integ1
   * - DC gain
     - +/-0.5 dB
     - -0.06
     - -0.06
     - -0.09
     - step
     - extracted integ1
   * - attenuation at 20 kHz
     - 36 dB min
     - 39.1
     - 39.1
     - 39.1
     - stopband
     - extracted integ1
   * - -3 dB frequency, model (project row)
     - 1.8 to 2.2 kHz
     - 2.002
     - 2.001
     - 2.001
     - model_blocks
     - model
   * - DC gain, model (project row)
     - +/-0.5 dB
     - -0.04
     - -0.05
     - -0.07
     - model_blocks
     - model
   * - model -3 dB frequency against the transistors
     - +/-3%
     - -0.56
     - -0.61
     - -0.54
     - model
     - model, extracted integ1
   * - THD, 200 mV peak at 1 kHz (stretch)
     - -50 dBc max
     - -81.7
     - -83.4
     - -76.8
     - model
     - model
   * - offset after trim, nominal devices
     - +/-3 mV
     - +0.85
     - +0.63
     - -1.59
     - trim
     - extracted integ1
   * - offset after trim, 28 of 30 samples at -40 C
     - +/-3 mV
     -
     - -1.31 to +0.81
     -
     - trim
     - extracted integ1
   * - offset after trim, 30 samples at 105 C
     - +/-3 mV
     -
     - -1.48 to +0.95
     -
     - trim
     - extracted integ1
   * - offset before trim, nominal
     - printed
     - +4.11
     - -0.45
     - +9.61
     - trim
     - extracted integ1
   * - calibration cycles
     - 40 max
     - 22
     - 22
     - 22
     - trim
     - extracted integ1
   * - supply current, calibration idle
     - 50 uA max
     - 31.6
     - 28.8
     - 36.0
     - trim
     - extracted integ1
   * - phase margin, OTA1 (extracted wiring)
     - 60 deg min
     - 79.1
     - 83.0
     - 78.1
     - loop
     - extracted wiring
   * - phase margin, OTA2
     - 60 deg min
     - 80.9
     - 83.2
     - 80.1
     - loop
     - schematic
   * - phase margin, OTA3 (worse loop)
     - 60 deg min
     - 86.0
     - 85.2
     - 85.8
     - loop
     - schematic
   * - bias settled after supply ramp
     - 20 us max
     - 3.6
     - 4.8
     - 2.7
     - startup
     - schematic
   * - in-band noise, estimate (stretch)
     - 100 uV max
     - 67.2
     - 58.1
     - 77.2
     - noise
     - schematic
   * - logic failures, unknown outputs, codes
     - 0, 0, 32
     - 0, 0, 32
     -
     -
     - logic
     - RTL around the model
   * - flow violations, worst hold slack
     - 0, 0 ns
     - 0, 0.109 ns (fast)
     -
     -
     - flow
     - RTL through the flow

Step response
-------------

.. image:: step.png

Step response at tt and 1.08 V with the extracted integ1 core (step bench, ``signoff sim
signoff/scalp.toml step --corner tt --at vdd=1.08``, the deck that CI runs, from the clean-clone
CI run of commit fd45fb2). The upper plot is vout as the SAR load holds it, against the ideal
H(z) driven by the same input; the marks in periods 18 to 21 are the trial codes of the
calibration. The lower plot is the magnitude of the second-order fit, whose -3 dB frequency is
2.013 kHz, with a DC gain of -0.06 dB.

Noise
-----

ngspice has no periodic noise analysis, so the in-band noise (10 Hz to 2 kHz) is an estimate:
kT/C of every sampling switch, and each OTA's summing-node noise from ``.noise`` in its own loop,
folded by the 120 kHz sampling and carried through H(z) (``signoff sim signoff/scalp.toml noise
--corner tt,slow,fast``, schematic). The P2D subtraction removes the part of OTA1's and OTA2's
noise that is common to their two samples half a period apart, which is most of their flicker
noise. The single-ended rows give the same OTAs in one half alone at twice the output gain, as a
plain single-ended filter of the same capacitors would take them.

.. list-table:: In-band noise estimate (uV rms)
   :header-rows: 1

   * - Part
     - tt
     - slow
     - fast
   * - kT/C, every capacitor
     - 36.2
     - 31.9
     - 40.6
   * - OTA1, P2D
     - 41.9
     - 35.4
     - 49.0
   * - OTA1, single-ended estimate
     - 51.9
     - 44.8
     - 59.9
   * - OTA2, P2D
     - 20.1
     - 17.0
     - 23.6
   * - OTA2, single-ended estimate
     - 31.1
     - 26.6
     - 36.1
   * - OTA3 (never subtracted)
     - 32.4
     - 28.5
     - 36.8
   * - total (stretch limit 100)
     - 67.2
     - 58.1
     - 77.2

Model
-----

The real-number model (``model/scalp_model.sv``) solves the charge balance of each transfer on
each summing island with the OTA's measured error curve, settles each transfer with the time
constant of its own loop, subtracts the halves onto the alternating feedback capacitors with the
trim DAC's charge, and runs the calibration logic unchanged. It carries the one period of latency
between the ph2 transfer and the SAR read. The model bench takes every capacitor from the
netlists that the bench simulates (integ1 extracted), and the OTA's curve, offset and settling,
vret - vcmi and the supply currents from block runs at the same corner. The comparator's offset
and resolution are 0, because no block run gives them yet. Icarus and Verilator give the same
samples.

.. image:: response.png

Frequency response of the model at tt against the ideal z^-1 H(z) (``make response``: 31 tones
of 100 mV from 10 Hz to 59.97 kHz, each over whole periods after calibration, with the
parameters of the model_blocks bench at tt), and the transistor tones at 20 kHz at the three
corners (stopband bench, integ1 extracted), both from the clean-clone CI run of commit b6f78bc.
The model is within 0.057 dB of the ideal in the pass band and over the sweep, and reads
39.21 dB at 20 kHz against 39.11 to 39.13 dB for the transistors. Its -3 dB point from the sweep is
1.999 kHz.

Calibration
-----------

The filter runs from the second clk rise after rst_n rises. The output stage's offset appears at
once, while the part that enters at the integrators' summing nodes rises like the step response
of H(z). That part is small, because each OTA's offset cancels between the halves. It is budgeted
at 0.9 mV, which leaves at most 0.3 mV of it unsettled at the first decision. The five decisions
fall in the filter's periods 16 to 20 (17 to 21 counted from the rising edge of rst_n), and
cal_done rises in its period 21, the 22nd after rst_n rises, against the limit of 40. One trim step is
Cu vdd / Cf (2.0 mV at 1.08 V, 2.2 mV at 1.2 V) and the half step adds Cu vcm / Cf after the last
decision, so the output ends within half a step of vcm as the comparator reads it in ph2,
across the +/-30 mV range. As the SAR load samples it, the trimmed offset can lie beyond half a
step (results table). The logic testbench runs the search around the model in Icarus and
Verilator at every one of the 32 codes, each with offsets of both signs inside its bin, and with
rst_n asserted again in the middle of a search (``make -C rtl test``: 0 failures, 0 unknown outputs, 32 codes in both).

The code is found once, after rst_n rises, and then held. The trimmed offset is met at the
temperature and supply of that calibration. A held code can leave the output offset beyond the
+/-3 mV limit once the temperature or the supply has moved across its range, so rst_n is pulsed
again after either has changed. The trim bench calibrates at the temperature and supply at which
it reads the offset, and no run holds a code while either moves.

.. image:: offsets.png

Trimmed offset against the pre-trim offset on the transistors (trim bench, integ1 extracted,
clean-clone CI run of commit b6f78bc, ``python3 -m scalp.plot offsets``): the mismatch samples at
the slow corner at -40 C (28 of 30; two stop on a strobe) and at 105 C (30), and the nominal tt,
slow and fast runs. Every trimmed offset lies between -1.59 and +0.88 mV.

Layout
------

.. image:: integ1_layout.png

The integ1 core (OTA1 with its input pair split m1 m2 m2 m1, the switch bank mirrored about
its reset switch, and the D, G and C units in one common-centroid array with a dummy ring) is
drawn by ``layout/integ1.py``. Both halves are wired as mirror images, each phase pair on one
track row, and s1 runs between grounded shields. It passes KLayout DRC, LVS and the own LU.b and
wide-metal scripts with no violation, on 62,078 um2 with 1,351 fF of extracted wiring
(``signoff run signoff/integ1.toml``, SIGNOFF PASS).

.. list-table:: integ1 on its extracted netlist
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - drift, v1 near vcm, whole filter (% of the input charge)
     - 0.25 max
     - 0.037
     - 0.060
     - 0.055
   * - drift, v1 at full scale, whole filter (%)
     - 1.15 max
     - 0.52
     - 0.50
     - 0.75
   * - s1 island charge balance (pA)
     - 40 max
     - 3.9
     - 3.9
     - 5.9
   * - phase margin, OTA1, with the extracted wiring (deg)
     - 60 min
     - 79.1
     - 83.0
     - 78.1

The whole-filter figures are from ``signoff sim signoff/scalp.toml integ1 loop --corner
tt,slow,fast``, each the worse of the two input signs.

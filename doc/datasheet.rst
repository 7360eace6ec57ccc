SCALP datasheet
===============

SCALP is a second-order switched-capacitor Butterworth low-pass filter for the input of a SAR
ADC. It samples at 120 kHz, has its -3 dB frequency at 2 kHz and an inverting DC gain of one, and
trims its own output offset at start-up. It is built in IHP SG13G2 on sg13_lv devices and
cap_cmim for 1.08 to 1.32 V and -40 to 105 C.

The integ1 core is drawn, and every whole-filter figure below simulates its extracted netlist.
The other blocks are transistor schematics with estimated wire and plate loads. Each table names
the command that produced it.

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
a period, sign first, in periods 30 to 34 counted from the rising edge of rst_n. The half step and
the last bit are set on clk falling of period 35, when cal_done rises, the input returns to vin
and the comparator is switched off. The output is valid through ph1 and carries one period of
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

The step and stopband figures come from ``signoff sim signoff/scalp.toml step stopband`` runs of
the committed decks, and the rest from the clean-clone CI run of commit a7d785a, whose trim, loop,
startup, integ1 and noise decks are unchanged, with integ1 on its extracted netlist and the other blocks on their
schematics, ngspice's Sparse solver and trapezoidal integration at a truncation tolerance of 3,
damped by xmu 0.49 in every deck but the trim deck (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C;
fast: ff, 1.32 V, 105 C). The trimmed offset is vout as the SAR load samples it. The rows that
miss or are not measured are listed in ``signoff/pending``.

.. list-table:: Results at each corner (integ1 extracted, the rest schematic)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - -3 dB frequency at 1.08 V, typical
     - 1.8 to 2.2 kHz
     - 2.014
     -
     -
     - step
   * - -3 dB frequency
     - 1.8 to 2.2 kHz
     - 2.014
     - 2.012
     - 2.010
     - step
   * - DC gain
     - +/-0.5 dB
     - -0.06
     - -0.06
     - -0.10
     - step
   * - attenuation at 20 kHz
     - 36 dB min
     - 39.1
     - 39.1
     - 39.1
     - stopband
   * - offset after trim, nominal devices
     - +/-3 mV
     - +0.96
     - +0.77
     - -1.51
     - trim
   * - offset after trim, 30 samples at -40 C
     - +/-3 mV
     -
     - -1.31 to +0.81
     -
     - trim
   * - offset after trim, 30 samples at 105 C
     - +/-3 mV
     -
     - -1.47 to +0.96
     -
     - trim
   * - offset before trim, nominal
     - printed
     - +4.16
     - -0.35
     - +9.63
     - trim
   * - calibration cycles
     - 40 max
     - 36
     - 36
     - 36
     - trim
   * - supply current, calibration idle
     - 50 uA max
     - 31.6
     - 28.8
     - 36.0
     - trim
   * - phase margin, OTA1 (extracted wiring)
     - 60 deg min
     - 79.1
     - 83.0
     - 78.1
     - loop
   * - phase margin, OTA2
     - 60 deg min
     - 80.9
     - 83.2
     - 80.1
     - loop
   * - phase margin, OTA3 (worse loop)
     - 60 deg min
     - 86.0
     - 85.2
     - 85.8
     - loop
   * - bias settled after supply ramp
     - 20 us max
     - 3.6
     - 4.8
     - 2.7
     - startup
   * - in-band noise, estimate (stretch)
     - 100 uV max
     - 67.2
     - 58.1
     - 77.2
     - noise
   * - logic failures, unknown outputs, codes
     - 0, 0, 32
     - 0, 0, 32
     -
     -
     - logic
   * - flow violations, worst hold slack
     - 0, 0 ns
     - 0, 0.113 ns (fast)
     -
     -
     - flow

Step response
-------------

.. image:: step.png

Step response at tt and 1.08 V with the extracted integ1 core (step bench, ``signoff sim
signoff/scalp.toml step --corner tt --at vdd=1.08``, the deck that CI runs). The upper plot is
vout as the SAR load holds it, against the ideal H(z) driven by the same input; the marks near
period 31 are the trial codes of the calibration. The lower plot is the magnitude of the
second-order fit, whose -3 dB frequency is 2.014 kHz, with a DC gain of -0.07 dB.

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

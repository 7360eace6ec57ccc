Design notes
============

Failures met while building the filter, each with its cause and fix. Figures come from the
schematic unless stated, and each names the run that made it. ``signoff sim`` runs are written
as the bench and corner, for example ``step --corner tt --at vdd=1.08``; they were made with the
configuration as committed at the time.

Loop gain broken at the wrong node
----------------------------------

The first loop bench broke each OTA loop at the inverting input with an inductor and a
capacitor, and read T = -v(summing node)/v(input). It printed phase margins of 313 to 420
degrees at tt (``signoff sim signoff/scalp.toml loop --corner tt``), which no real loop has. The
A capacitor samples v1 against vcmi, and vcmi is the non-inverting input of every OTA, so a
second path runs from the output through A into vcmi and back. With the inverting input held by
the break, that path alone forms a positive loop, and the ratio was no loop gain at all.

The bench now breaks each loop at the OTA output by Middlebrook's double injection, a zero-volt
source in series and a current source into the junction, each driven in its own AC run. Every
path from the output passes the break, and the ratio is exact whatever the impedance on either
side. The same run gives 77.4, 80.2 and 87.3 degrees for OTA1, OTA2 and OTA3.

Stop time written as an expression
----------------------------------

The whole-filter benches gave ``tran 100n {344.6*per}`` inside ``.control``, where ngspice does
not expand braces. The analysis was refused ("unknown parameter on .tran") and no data was
written. The stop times are now plain numbers, with the period count in a comment beside them.

Kit cells included twice
------------------------

The configuration listed the standard-cell netlist under ``[spice] include``, while ``signoff``
already supplies the cells that a deck uses, so every cell was defined twice and ngspice warned
on each. The include was dropped.

DC gain above one
-----------------

The first step run at tt and 1.08 V gave a DC gain of +0.66 dB for the falling input step and
+1.01 dB for the rising one, while the shape of the response matched H(z). A block bench of
integ1 with v2 held at vcm -/+ 0.25 V showed v1p - v1n drifting 2.82 and 1.73 mV a period, 7.6%
and 4.7% of the signal charge. Both plates of D and C opened on the same edge of p1 or p2, and
the signal side lost that race because its pmos gate is one inverter ahead, while G's input
switch opened on e1 while D still integrated. A 1u/1u plus 4u/1u transmission gate moves 35 to
43 fF of channel charge per volt of signal, about 10% of G or C.

Every capacitor now opens its summing side on the early phase and its signal side on the main
phase, G's input switch opens on p1 and its vcm switch on p2z, and each A copy delivers through
a switch on the early phase. The integrator benches hold the residual drift (rows
``integ1_drift``, ``integ1_drift_full`` and ``integ2_drift``), and the planted fault
``dp_switch_order`` puts Dp's summing side back on p1 and fails ``integ1_drift`` at every corner
(1.08% at tt against 0.0007% without it, integ1 bench with ``--at in_sign=1``).

OTA outputs at a rail between phases
------------------------------------

With the release order above, every whole-filter run stopped with "timestep too small" (gear at
275 us, trap at 579 and 738 us). From the early edge to the next phase no integrating capacitor
is connected, so each OTA runs open loop, its output runs to a rail (v1 reached 1.03 V) and the
next phase kicks its summing node. A switch that holds the summing node at a reference in that
window would pass the input switch's charge out of the island and bring the gain error back.

A park switch (``xpark``) now holds v1 and v2 at vcm from one gate after each main phase falls
until the next phase rises. By then every plate on v1 and v2 floats on its other side, because
the summing sides opened on the early phase 40 ns before, so no charge leaves the island. The
phase-generator bench holds the park's delay after the early phase (40.0 ns against a 25 ns
row). G's switches were also cut to a seventh of the standard gate (0.3u/0.5u and 1.2u/0.5u,
41 kOhm at most at slow), which shrinks the kick that each phase start gives the summing node.

Integrator benches that hid the switch error
--------------------------------------------

A balanced integ1 bench keeps v1 at vcm, so it never showed the summing-node excursions that a
full-scale input gives. Six preset periods now drive v1 to vcm -/+ full scale, and a second
window measures there. At full scale the drift is mostly the OTA's finite gain (0.2 to 0.4 mV a
period), which hid the switch error: a single misplaced switch moved it only from 0.21 to
0.40 mV. The rows therefore read two windows, near vcm (switch charge alone, 0.25% of the input
charge) and at full scale (1.15%, half of the 0.2 dB budget), as a share of the input charge.

References
----------

vret, the reference of every return and reset switch, first came from a follower with a 1 uA
tail. Each phase start kicked it by -120 and +90 mV, and its two phase ends were 1.3 mV apart
in the integ2 bench at slow, 3.7 mV in the whole filter, which cost 0.23 dB of DC gain. The
follower now runs at 4 uA and its phase ends agree within 0.1 mV (row ``vcmi_settled``).

vcmi now comes from a divider of ten 120 kOhm units, 0.3 vdd, so it sits at 0.324, 0.360 and
0.396 V at slow, tt and fast, where the old nmos diode gave 0.394 to 0.263 V. While the output
stage still returned its charge into vcmi, the divider was kicked by +/-90 mV and a slow-corner
step estimate read +0.43 dB. With every return on vret it holds within 0.01 mV.

Comparator decisions and the integration method
-----------------------------------------------

In the first fast trim run the latch decided low at the strobes of periods 32 to 34 with preamp
outputs of -497, -317 and +105 mV, and the preamp and latch alone at fast, under trapezoidal
integration at reltol 1e-3, read high for every -20 mV input. The comparator bench (bias,
preamp, latch and real phases, inputs of +/-1 mV to +/-60 mV with and without the SAR kick)
gave these counts of decisions against a clear input:

.. list-table::
   :header-rows: 1

   * - Integration
     - tt
     - slow
     - fast
   * - gear, reltol 1e-3
     - 0
     - 0
     - 5 (8 on the repaired circuit)
   * - trap, reltol 1e-3, trtol 7
     - 0
     - 0, or a stop
     - 14 (12 on the repaired circuit)
   * - trap, xmu 0.2, reltol 1e-3
     - 6
     - 0
     - 18
   * - trap or gear, reltol 3e-4
     - 0
     - 0
     - 0
   * - trap, reltol 1e-3, trtol 3
     - 0
     - 0
     - 0
   * - trap, reltol 1e-3, trtol 3, xmu 0.499
     - 0
     - 0
     - 0
   * - trap, reltol 1e-3, trtol 3, xmu 0.49
     - 0
     - 0
     - 0

At reltol 1e-3 the error allowed on the comparator's floating nodes is near a millivolt, and a
tighter truncation tolerance keeps the step size small enough around each strobe. Reltol 3e-4
costs 2.5 times as many iterations in the whole filter (cost table below), so every deck in which
the latch acts runs trapezoidal integration with trtol 3 (``set xtrtol=3`` where the co-simulated
logic is present). Every such deck but the trim deck is damped by xmu 0.49, for the stops
described below under the step at slow. The trim, step and tone
benches count their own decisions against a clear input, so a run in which the comparator misreads
fails a row.

Preamplifier gates floating while disabled
------------------------------------------

With the auto-zero moved to ph1 the comparator bench found no operating point at slow: while the
preamp was disabled its auto-zeroed gates floated. The auto-zero switches now stay closed while
the preamp is off.

Output stage: tunnelling, swap order and swap step
--------------------------------------------------

At fast (ff, 1.32 V, 105 C) the output-stage bench read offsets of -27.0 and -24.4 mV on Cfa and
Cfb, vout drifted 3.7 mV/us while held, and the comparator and the SAR load read 9.8 mV apart. A
DC probe of every device kind on the s3 island found gate tunnelling in the on 1u/1u nmos
switches (the kit's PSP model has tox 2.24 nm): 0.64 nA from each side of one switch, 3.3 nA on
the island in ph2, 2.75 mV/us on 1.2 pF. Every switch on s3 is now a 1u/0.13u nmos alone
(62 pA), and the offsets read +0.85 and +0.80 mV at fast.

Cfa's connect switches were driven by ``cfbon_b`` and Cfb's by ``cfbon``, one inverter later, so
the swap broke before making in one direction and made before breaking in the other, and the two
offsets differed by 2.13 mV at tt. Two cross-coupled nor2 gates now give both capacitors the
same break-before-make, and the difference is 0.04 mV (row ``output_cf_offset_difference``).

Inserting a cleared Cf while vout holds the previous output stepped s3 by 0.74 (vout - vcm), to
0.075 V at tt for a -0.3 V output. A 1.6 pF capacitor from s3 to vss shares that step (0.37) and
halves the dip at the SAR kick, and s3 stays at 0.151 V or more (row
``output_summing_node_min``). It lowers OTA3's loop bandwidth from 0.76 to 0.39 MHz and raises
its noise gain by an estimated 1.7 times.

The transfer switch first opened exactly at the strobe, and its channel charge moved vout by
2.6 mV between what the comparator saw and what the SAR load held. It is an nmos with a
half-width dummy on s3, and the two now read within 0.5 to 1 mV, most of which is the bench's
own SAR-load gate. The tunnelling and this charge were also behind the first fast trim run's
+3.93 mV trimmed offset, where the comparator and the SAR load read 3 to 5 mV apart.

At fast the Cf offset difference and the hold change missed, by more with the first segment
of negative sign (1.24 and 2.05 mV) than positive (0.59 and 1.38 mV), so both rows now run both
signs. Periods held by Cfb repeated within 1 uV, while in periods held by Cfa vout ramped by 0.8
to 1.1 mV/us through ph2 and ph1, about 1 nA leaving the s3 island. Neither reltol 1e-4, gear
nor xmu 0.3 removed it, and 0 V probes on every device terminal of s3 did, which pointed at the
solution rather than the circuit. The cause was ngspice's KLU solver, which broke the charge
balance of the floating island with no warning in the log.

Every configuration now runs the Sparse solver. The outstage bench compares the island's charge
change over each ph1 hold, taken from the plate voltages and the corner's capacitances, with the
DC terminal currents that the kit's PSP models report for the devices on the island (note that
the kit's pmos reports its terminal currents out of the device). Under Sparse the two agree
within 8 to 13 pA in every hold at tt, slow and fast, which is the shunt conductance at the
island's nodes and OTA3's gate charge, neither counted. A copy of the fast deck with ``klu`` in
the options read up to 362 pA in single Cfa holds, and the project row
``output_island_balance`` (40 pA) fails it. Under Sparse the Cf offset difference reads 0.15 to
0.19 mV at tt, 0.06 mV at slow and 0.23 mV at fast, and the hold change 0.003, 0.06 and 0.20 mV
(``signoff sim signoff/scalp.toml outstage --corner C --at sign=1,-1``, schematic, with the
SAR-load gate below). vcmi - vret is 2.65 mV in every period on both capacitors, so it adds to
the common offset, which the trim removes, and does not split them.

SAR-load pedestal
-----------------

The bench's SAR load first sat behind a 4u nmos and 8u pmos gate, whose channel charge added
+0.8 to +1.1 mV to the held sample when the gate opened, and the trimmed offset was read on that
sample. The gate is now 2u and 4u with half-width dummies on the load side, as an ADC's sampling
switch would be balanced, and its pedestal is +0.04, +0.01 and -0.02 mV at tt, slow and fast in
the outstage bench. The trimmed offset is the filter's own output, vout 2 ns before the ph1 fall
against vcm 5 ns before it, and the trim bench prints the load's pedestal beside it
(``sar_pedestal_mv``). In the trim bench at slow the pedestal reads +0.32 mV, because the slow
gate lags the fall of vout described next. The step, tone and output-stage figures keep the SAR
sample, which the ADC converts: f3db, DC gain and attenuation are ratios, the pedestal varies by
under 0.03 mV over vcm +/- 0.3 V, and the Cf difference is taken on the same load.

vout falls by 0.5 mV at tt, 0.4 mV at slow and 0.9 mV at fast between the strobe and the
sampling instant, almost all of it in the 40 ns after ph1e falls, where vcmi steps by about
-2.6 mV and stays about 2 mV low, and OTA3 follows it. The ADC therefore samples vout below what
the comparator judged. The trimmed offset carries this step and is measured with it, and no row
holds the step itself yet.

The half step was measured against the whole step at the final code (``signoff sim
signoff/scalp.toml trim --corner C --samples 0``): 1.04 to 1.08 mV against 1.107 mV at tt,
0.97 to 0.99 against 0.99 mV at slow and 1.19 to 1.23 against 1.22 mV at fast, read to about
0.03 mV because the integrator part still drifts across those periods. The DAC gives exactly
half a unit's swing, so it was left unchanged.

Stops at coinciding source edges
--------------------------------

After the source edges were sharpened, trim runs at slow stopped with "timestep too small" at
87.55 us and the comparator bench at 12.55 us, both exactly where ph2 and ph2e began their ramps
together ("trouble with node ph1"). Two sources breaking at the same instant leave the step
control a step of a few units of rounding. The early phases and clk now start 0.5 ns ahead of
their partners, and the same deck runs through. The source edges went back from 0.2 ns to 1 ns
while the stops were traced and were not tried again.

Stops where ph2e falls at the slow corner
-----------------------------------------

The trim and step runs at slow then stopped at 174.91 us, where ph2e falls ("cause
unrecorded"). The latch's inner nodes carried 1 fF each. With 4 fF, a wire
estimate for the routing between the cross-coupled pairs, the same deck runs through; so did
copies with gmin 1e-11, rshunt 1e11 or xtrtol 2, which shows how close to the edge of the step
control these runs sit.

Operating point at the slow corner
----------------------------------

At slow and -40 C the mismatch samples found no operating point (gmin and source stepping
failed, "trouble with node clk"), and the fallback transient operating point stopped or left the
latch metastable. ``rshunt=1e12`` lets dynamic gmin stepping complete. It adds 1 pA a volt at
every node, 0.011 fC in one phase on a plate at 1.32 V (``rshunt --corner fast``), and the
project row ``solver_leakage`` holds it under 0.1 fC.

Drawn integ1 core
-----------------

The core (``make -C layout``, ``signoff run signoff/integ1.toml``) passes KLayout DRC and matches
its schematic in LVS (102 devices, 26 ports), with 918 fF of extracted wiring on 53,332 um2. Its
drift bench, built from kit gates and inline bias devices because every cell of a bench of kind
analog must be drawn, reads 0.59 to 1.35% of the input charge a period on the extracted netlist
at tt, slow and fast, against the 0.25% that the schematic meets with room (0.03 to 0.12% in the
same bench without the estimated loads). Removing groups of extracted capacitors from a copy of
the tt netlist located it: with all 511 wiring capacitors removed the drift is 0.015%, with the
109 on dpt, dnt, cpr and cnr removed 0.19%. The largest terms are the coupling of s1 to e1 and
e2 (2.3 fF each, which nearly cancel), the unequal plate lines of G and the two C (2.5 to
3.3 fF), and the idle top plates, which float about 80 mV above vcmi, seen through 5 to 7 fF.
That estimate explains 0.23 of the 0.61 mV a period, and the rest is not analysed.

Removing and rescaling extracted capacitors in copies of the tt deck split the drift into a part
that follows the input's sign (0.41 mV a period), set by the balance of the summing side's
coupling to the G plate against the Cp and Cn bottom plates and v2, and a part that does not
(0.14 mV), set by phase lines that ran side by side (p2z beside p2z_b and p2_b, with nothing of
the kind on p1z). The track field now runs the bottom-plate tracks nearest the array, the quiet
bias lines, then the summing-side tracks, then the phase lines, with a grounded Metal4 shield
between every two of them and mirrored places and spans for each Cp and Cn, Dp and Dn pair. The
Metal5 bottom-plate exits no longer cross a summing-side track. G's plate line runs one empty
slot from s1, which gives it the coupling that Cp and Cn get from their own wiring; right beside
s1 it overshot. Equal spans on the phase lines as well overshot the other part to -0.12 mV, so
they keep their own spans. The core is 58,004 um2 with 1,201 fF of extracted wiring, and its
drift reads 0.113 and 0.071% at tt, 0.041 and 0.204% at slow and 0.065 and 0.061% at fast for
in_sign +1 and -1 (``signoff run signoff/integ1.toml``), within 0.25%.

The integrator bench of ``signoff/scalp.toml``, which drives the core from the real bias and
phase generator, then read 0.305% at tt with in_sign -1 on that extracted core (0.002% at +1),
and 0.300% under the Sparse solver. The next section gives the cause and the fix.

s1 first ran beside v1 on the full-width Metal4 track (14.3 fF), which alone predicted 3.2 mV of
the 3.54 mV a period of full-scale drift. The track order now gives s1 and the top-plate tracks
quiet neighbours (vcmi, vret, the bias lines), and s1 to v1 fell to 5.1 fF.

Other layout failures: the kit's pmos PCell lists each Metal1 strip and gate twice, so strips
that overlap in x are now read as one; LVS refused a schematic holding the estimated plain
capacitors, so it compares against a device-only netlist that ``layout/devices.py`` writes from
the ip/ files; and the own rule scripts, as command benches of kind analog, check that the GDS
labels every port of the netlist they are run for.

Drawn core with balanced halves
-------------------------------

The 0.30% drift of the whole filter on the extracted core split into a part that does not follow
the input's sign (alpha, -0.067 mV a period) and a part that does (beta, +0.067 mV), which added
at in_sign -1. The two halves were wired differently. Each summing-side switch had s1 on the
strip next to its own gate riser, and e1's track sat two pitches above e2's, so e1 coupled 3.96 fF
onto s1 against e2's 3.66 fF. Only the positive half's top-plate tracks lay above s1, so cpr's
risers crossed s1 (7.06 fF) while cnr's did not (3.30 fF), and the array's exits crossed one Dp
row against two Dn rows. The core's own bench missed this because it drove the phase lines with
3 fF estimates, so e1 fell in 148 ps there against 178 ps in the filter.

The switch bank is now mirrored about xrs1, with the negative half drawn flipped in the slots
opposite the positive half's. Each phase pair (e1 and e2, p1 and p2, p1z and p2z and their
complements) shares one track row, split at the centre into equal segments, and s1 sits on the
strip away from every gate. The four top-plate tracks run above s1, which has a grounded shield on
each side. Dp and Dn join in the two gaps beside the centre column, and each Cp, G and Cn unit of
the centre row leaves sideways on its own line, with G's line between Cp's and Cn's. The
couplings onto s1 now match within 0.4 fF between the halves (e1 and e2 0.16 fF each, cpr and cnr
17.2 and 17.6 fF, dpt and dnt 2.45 fF each).

With the halves balanced, beta turned out to be a layout term too: it follows the coupling
between G's top-plate and bottom-plate wiring against Cp's and Cn's, about 0.12 mV a period for
each femtofarad. With s1 shielded from gl it read +0.19 mV (0.45%) at tt. A 16 um stretch of gl
beside s1, left of the bank (``GL_TRIM``), adds the 1.6 fF that balances it. The core is
62,078 um2 with 1,351 fF of extracted wiring (``signoff run signoff/integ1.toml``, SIGNOFF PASS).

The core's own bench now writes the phase generator out flat and hangs integ2's and the output
stage's switches on the phase lines, each channel tied to the level it carries in the filter, so
e1 falls in 149 ps there against 148 ps in the filter. The whole filter's integrator bench gained
the output stage and the trim DAC behind integ2, which load e2, e2_b and e1z as in the filter.
Drift on the extracted core, in mV a period and as a share of the input charge:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - in_sign -1
     - in_sign +1
     - alpha
     - beta
   * - whole filter (``signoff sim signoff/scalp.toml integ1``)
     - tt
     - 0.037%
     - 0.022%
     - +0.003
     - -0.013
   * -
     - slow
     - 0.004%
     - 0.060%
     - -0.012
     - -0.010
   * -
     - fast
     - 0.055%
     - 0.010%
     - +0.010
     - -0.015
   * - core (``signoff run signoff/integ1.toml``)
     - tt
     - 0.018%
     - 0.017%
     - +0.008
     - -0.000
   * -
     - slow
     - 0.003%
     - 0.065%
     - -0.013
     - -0.012
   * -
     - fast
     - 0.025%
     - 0.062%
     - +0.019
     - +0.008

The full-scale drift reads 0.50 to 0.75% against 1.15%. Every whole-filter bench of
``signoff/scalp.toml`` now simulates the extracted core, which loses its estimated wire loads
there. The extracted netlist costs about 12% more CPU time a period than the schematic (8.38
against 7.47 CPU s at tt on a loaded machine, ``signoff sim crossings/scalp.toml cpu`` with and
without ``--schematic``), with 2% more iterations. The planted fault ``dp_switch_order`` now puts
the wrong phase on Dp's summing-side switch in the schematic and the drawn core together, so LVS
still matches and the drift row fails (2.04% at tt).

Step at slow stops on the extracted core
----------------------------------------

In the first clean-clone CI run with the whole filter on the extracted core (``.ci/run`` on a
clean clone of commit d3c6950) every run went through except the step at slow, which stopped with
"timestep too small" at 1021.06 us, in period 123, 177 ns after ph2 rises and far from any
strobe ("trouble with node ph1"). Its written waveforms show ph1, ph2 and the other phase nodes
alternating by 4 to 30 uV at every time step for the microseconds before the stop, the
undamped ringing that trapezoidal integration leaves on stiff nodes. The same deck ran through on
the schematic core, so the extracted netlist moved the stop rather than caused it. Its five rows
at slow (``f3db``, ``dc_gain``, ``summing_node_min_step``, ``a_copy_droop``,
``step_wrong_decisions``) stand in ``signoff/pending`` with the figures met at tt and fast. The
candidate fixes are the ones that removed the comparator stop at ss_bcs (a damped trapezoidal
rule, gear, or tighter tolerances), each of which changes every whole-filter figure and needs a
full run of the mismatch samples. The second clean-clone CI run (commit a7d785a) stopped at the
same instant, so the stop is repeatable.

A first attempt ran a copy of the step deck with ``.option method=trap trtol=3 xmu=0.499``, a
trapezoidal rule damped by a fraction of a percent a step (``signoff sim signoff/scalp.toml step
--corner slow`` in a scratch copy, on a machine loaded by a CI run). It ran through: 2.012 kHz,
-0.07 dB, 0.267 V on s3, 0.012 mV of A-copy droop and no decision against its input, in 2,533
CPU s of user time for the 345 periods (7.3 s a period), where the undamped run of the second CI
run had used 861 CPU s of user time to reach period 123 (7.0 s a period), so the damping costs
about as much a period. The
comparator table above found xmu 0.499 free of wrong decisions at tt, slow and fast, so it is the
candidate for every whole-filter deck, once a full run with the 60 mismatch samples has been
made with it.

The second attempt put xmu 0.499 into the step deck itself and ran it at every corner
(``signoff sim signoff/scalp.toml step --corner tt,slow,fast``, on a quiet machine). The run at
tt, which the plain rule takes through, stopped at 671.10 us, in period 80, 215 ns after ph2
rises, again with "trouble with node ph1" and after 12 successive cuts of the step from about
25 ns to 1.25e-19 s. The phase nodes still rang at every step before it, ph1 by +/-2.5 uV with
almost no decay, because 0.499 damps the trapezoidal rule's stiff modes by only 0.4% a step. A
Newton solve that fails even at a step of 1e-18 s points at an iteration that does not settle
rather than at the step control, and both stops come in the same quiet stretch of ph2, where
the step has grown to 20 to 30 ns.

The third attempt damps the rule ten times harder, with xmu 0.49 (4% a step), in the step deck
(``signoff sim signoff/scalp.toml step --corner tt,slow,fast``, five decks on the machine). All
four runs went through. The figures agree with the plain rule's at tt and fast within 0.002 kHz
and 0.01 dB, and the damping costs no iterations: 708,527 at tt against 740,023 for the plain
rule in the CI run of a7d785a.

.. list-table::
   :header-rows: 1

   * - Corner
     - f3db (kHz)
     - DC gain (dB)
     - s3 minimum (V)
     - A-copy droop (mV)
     - Wrong decisions
     - User CPU s a period
   * - tt
     - 2.0140
     - -0.065
     - 0.292
     - 0.016
     - 0
     - 6.73
   * - tt at 1.08 V
     - 2.0137
     - -0.071
     - 0.265
     - 0.014
     - 0
     - 6.49
   * - slow
     - 2.0125
     - -0.065
     - 0.267
     - 0.012
     - 0
     - 6.70
   * - fast
     - 2.0105
     - -0.097
     - 0.323
     - 0.355
     - 0
     - 6.87

The rising step at slow (``make falling``, the same deck) also went through: 2.0134 kHz,
-0.050 dB and 0.230 V on s3, with no decision against its input. The comparator bench under xmu
0.49 decides every input right at tt, slow and fast, and at all five crossing corners, including
ss_bcs, where the plain rule stopped at 191.58 us (``signoff sim crossings/scalp.toml comparator
--corner ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs``). The stopband runs went through with it
(39.13, 39.13 and 39.12 dB at tt, slow and fast). The trim deck with its 60 mismatch samples was
run with xmu 0.49 as well (``signoff sim signoff/scalp.toml trim stopband outstage comparator``),
and sample 16 at 105 C stopped at 299.91 us, on the ph2e fall of the fifth strobe, while the
latch regenerated ("cause unrecorded"), the class of stop described above under stops where ph2e
falls. Under the plain rule all 60 samples went through in both CI runs on the extracted core, so
the trim deck keeps it. The step, stopband, outstage, comparator and cost decks run with xmu
0.49.

Summing-side island on the extracted core
-----------------------------------------

The drift of the first extracted core in the integrator bench was about 90 pA on Dp, the size of
the charge errors that the KLU solver made on the s3 island, so the bench now checks charge
conservation on the s1 island as the outstage bench does on s3. ``scalp/island.py`` reads the
netlist that the run simulates (schematic or extracted), finds every capacitor with one plate on
the island and every kit transistor with a terminal on it, and writes two ngspice scripts that
the deck sources: one names the vectors to save, the other totals the island's charge and the
static device currents into it. The island is s1 with both D top plates and, in each phase, the C
top plate that joins them. It is read from 1.5 us after each early phase rises to 5 ns before it
falls, where no switch on it changes state. The first run (``signoff sim signoff/scalp.toml integ1
--corner tt``, extracted core) read a steady 26 pA short in every phase: the simulator's
``rshunt`` of 1e12 draws about 0.36 pA from each of the island's 4 nodes and from the inner plate
node of each of its 58 MIM units. With those counted the worst phase reads 3.9 pA over both input
signs, and the project row ``summing_island_balance`` holds it at 40 pA, the s3 island's limit
(0.25% of the drift row is 72 pA). The same run read the drift as before under KLU (0.300%
against 0.305%), so that drift was the circuit's and not the solver's. On the balanced core the
worst phase reads 3.9, 3.9 and 5.9 pA at tt, slow and fast.

The deck now runs both input signs in one ngspice run (``alterparam`` and ``reset``), and its
figures give each sign's drift and their split into a part that does not follow the sign
(``drift_alpha_mv``) and a part that does (``drift_beta_mv``). The rows read the worse sign.

OTA1's loop with the extracted wiring
-------------------------------------

The loop bench builds OTA1's ph1 loop from separate OTA, switch and MIM instances, so its wiring
was an estimate (11 fF on s1, 20 fF on v1). ``make layout`` now extracts the drawn core
(``signoff extract``) and ``scalp/wires.py`` writes the extracted wiring of s1, gl, dpt, dpb, cpr,
cpl and v1 into ``build/layout/integ1_wires.spice``, which the loop bench includes in place of the
estimates: couplings between these nets are kept, and the rest goes to ground. The extracted core
first drawn core put 69 fF on s1 and 44 fF on v1, and the balanced core puts 93 fF on s1 (to
ground or to nets outside the loop) and 41 fF on v1. OTA1's phase margin reads 79.1, 83.0 and
78.1 degrees at tt, slow and fast on the balanced core (``signoff sim signoff/scalp.toml loop
--corner tt,slow,fast``), against 78.8, 83.5 and 77.7 with the estimates.

Trimmed offset biased low at the slow corner: vcm read inside its own kick
--------------------------------------------------------------------------

In the 30-sample run at slow (CI run of ``signoff run signoff/scalp.toml``) every sample trimmed
low, -3.13 to -0.73 mV at -40 C and -2.44 to -0.10 mV at 105 C, so the worst samples missed the
+/-3 mV limit. The first reading of sample 6 blamed the SAR load's own gate. A later run
(``signoff sim signoff/scalp.toml trim --corner slow --samples 6 --at temp=-40``) printed vout,
the load and vcm at every time point around the gate's opening, and found otherwise. As ph1
falls, the filter's switches on vcm dump charge into it through the bench's 1 kOhm source (which
of them gives most was not measured): vcm rises by 12 mV for a fraction of a nanosecond and is still
about 2 mV high 10 to 100 ns later, and settles within 0.05 mV by 300 ns. vout itself moves by
under 0.1 mV. The measurement read vcm at the same instant as the load, 10 ns after the gate
opens, so the figure took about -2 mV that is vcm's kick, not the output's. A copy of the deck
without the SAR load's gate showed the same step in vout - vcm, which rules the gate out.

The held output is now the load 10 ns after its gate opens against vcm 5 ns before it, where vcm
has settled through ph1, which is the reference an ADC converting later in the period sees
(``sampling.held_output``; the synthetic runs of the tests carry a +3 mV, 300 ns vcm kick at every
ph1 fall, and ten tests fail with the old reading). Recomputed from the same waveforms, samples 1,
2, 4 and 5 at -40 C read +0.56, +1.20, +0.80 and +1.79 mV against -2.00, -1.46, -1.98 and -0.89 mV
before, close to vout - vcm at the end of ph2, where the comparator reads (-0.07 mV on sample 1). The
new reading moves every held-output figure (trim, step, tone and output-stage benches); the
figures in the README come from the CI run named there.

In the next clean-clone CI run the 57 mismatch runs that went through read -0.45 to +1.80 mV at
-40 C and -0.31 to +2.01 mV at 105 C, and the nominal runs +1.87, +1.50 and +2.41 mV at tt, slow
and fast, all within the limit; the same three runs stopped as before, so the row stays in
``signoff/pending``. The offsets now sit high by about 1 to 2 mV; the cause of that bias was not
analysed (the output-stage rows ``output_hold_change`` and ``output_cf_offset_difference`` show
changes of that size between the strobe and the load's opening at fast).

The kick itself stays: the filter moves its vcm input by about 2 mV for some 100 ns after each
ph1 fall, through 1 kOhm. An ADC that samples its input against vcm at that instant would see
it; one that converts later in the period does not. It is not held by a row yet.

Stops in the mismatch runs
--------------------------

Three of the 60 mismatch trim runs in the clean-clone CI run still stopped with "timestep too
small": sample 3 at -40 C at 124.91 us and sample 7 at 105 C at 108.24 us, both where ph2e falls,
and sample 12 at -40 C at 345.81 us, 23 ns after ph1 falls, where the SAR load's reset closes.
These stops had been put down to the latch strobe, but in sample 3 the latch is still held in
reset at that edge (its strobe stays at 0 V), because calibration starts later.

A copy of the sample 3 deck with every node saved stops at the same instant. Over its last
accepted points, the nodes of the trim DAC's delay cell and plate drivers, which sit at a rail,
alternate in sign from step to step (-0.9, +0.8, -0.7 mV), the ringing of trapezoidal
integration on nodes that carry almost no capacitance. A slight damping of the trapezoidal rule
(ngspice's ``xmu`` at 0.499 in place of 0.5) runs all three decks through, and they trim to
+0.13, +0.81 and +1.06 mV (samples 3, 7 and 12) with no decision against its input, while copies
cut to end just after the stop still stop at 0.5 (ngspice runs of copies of the CI decks). At 0.49 the benchmark deck took 27% more iterations a period, at 0.499 1.7% more
(cost table below). The comparator bench under xmu 0.499 decides every input right at tt, slow
and fast (``signoff sim signoff/scalp.toml comparator --corner tt,slow,fast``, 0 wrong and 9
small decisions at each corner).

Every trapezoidal deck then set ``xmu=0.499`` for one clean-clone CI run. In it samples 3 and 12
at -40 C went through (+0.13 and +1.06 mV) before the run was ended, but the step run at tt, which had always run through, stopped at
2479.42 us ("trouble with node ph1", 200 ns into ph2), so the damping moves the stops rather
than removing them. The CI run was ended there, the decks went back to plain trapezoidal
integration, and the three samples stand in ``signoff/pending``. This was the third attempt at
these stops, after the 4 fF latch loads and the staggered source edges above.

With the latch strobed only in the five decision periods and 6 fF on o1 and o2, all 60 mismatch
trim runs of the clean-clone CI run (commit 37b5f54) went through, each with five strobes and no
decision against an input beyond 0.5 mV, and so did the nominal runs at tt, slow and fast and
every step and tone run. The three samples that had stopped trimmed to -0.74 mV (sample 3 at
-40 C) and within the limit (samples 12 at -40 C and 7 at 105 C).

In the same CI run the integrator bench at slow with in_sign +1 stopped at 87.55 us ("trouble
with node ph1"), which it had not done under KLU. That instant is a ph2 rise, where the integrator
benches' own stimulus started ph2 and ph2e on exactly the same instant, the hazard that the
whole-filter stimulus had already removed. The early phases of the integrator stimulus now rise
0.5 ns ahead of their main phases, with their falling edges where they were, and the integ1,
integ2 and phasegen benches run through and meet their rows at tt, slow and fast (``signoff sim
signoff/scalp.toml integ1 integ2 phasegen --corner tt,slow,fast``, schematic).

Latch memory and five strobes a calibration
-------------------------------------------

The StrongARM outputs o1 and o2 drove the set-reset NAND pair directly. That pair loads its
inputs differently in its two states, so the latch resolved toward its previous decision by
about 0.2 mV referred to the input, and the fast trim run decided +0.2 mV low in period 32 after
a low decision and ended at code 3. Each output now drives two ``sg13g2_inv_1`` in series into
the pair, so o1 and o2 see one inverter input whatever the pair's state. The comparator bench
adds inputs of +/-0.3 mV, each strobed right after a decision of the other sign, and decides all
of them right at tt, slow and fast with and without the SAR kick, and the fast trim run now ends
at code 4 (``signoff sim signoff/scalp.toml comparator`` and ``trim --samples 0`` at each
corner, schematic).

The latch was strobed at every ph2e fall from reset release, about 35 times where five decisions
are needed, and every stop of the earlier runs came during a regeneration. The logic's new
output ``decide`` is high in the five decision periods only and enables the strobe. It changes on clk
rising, and both clk edges come while ph2e is low, so an enable taken straight into the strobe
gate would fire the latch on the clk edge. A ``sg13g2_dlhq_1`` transparent while ph2e is high
passes the enable, and the strobe (ph2e low and enable high) can then rise only when ph2e falls.
With that latch bypassed (planted fault ``strobe_enable_unlatched``) the comparator bench counts
strobes off a ph2e fall, which the row ``comparator_off_edge_strobes`` holds at zero. The trim
bench counts five strobes a run at every corner and on every mismatch sample.

With the estimated 4 fF on o1 and o2, the comparator bench at slow stopped 2 ns after a ph2e fall
on a +0.3 mV input and the trim run at tt stopped on its first strobe, while the same netlist
with two capacitor lines in another order ran through, so these stops depend on the solver's
ordering as much as on the circuit. With 6 fF on each output every listed run went through,
including the slow mismatch samples 3 at -40 C and 7 at 105 C, which had stopped in CI. The
layout must give o1 and o2 at least 6 fF each, matched.

The decision inputs were read on the strobe edge, where vcm steps by 0.1 to 0.3 mV and the
strobe kicks vout - vcm by up to 3.7 mV within 0.5 ns. They are now the mean of vout - vcm over
the 200 ns that end 5 ns before each ph2e fall. A single point 5 ns before the edge read up to
0.34 mV off in the comparator bench, where vcm carries +/-0.2 mV of trapezoidal ringing from
point to point, and the mean is within 0.04 mV. Decisions are counted against the sign of any
input beyond 0.5 mV, a quarter step.

Trim run of 50 periods
----------------------

The trimmed offset was first read over periods 60 to 69, which made each trim run 74 periods
long, and the 60 mismatch runs took two thirds of CI. From period 38 the step response of H(z)
is within 4.3% of its final value, and the integrator-path part of the offset is small (the
held output moved by -0.34 to +0.16 mV between periods 2 and 28 over 16 mismatch samples at
slow), so the offset is now read over periods 38 to 47 and the run ends after 50 periods. The
two windows were compared once on the 74-period deck (``signoff sim signoff/scalp.toml trim
--corner slow --samples 6 --at temp=-40`` and ``--samples 2 --at temp=105``, schematic, as
committed before the change, both windows read from the same waveforms by ``scalp.trim``).
Sample 3 at -40 C stopped at 124.91 us and has no figure.

.. list-table::
   :header-rows: 1

   * - Sample
     - Pre-trim (mV)
     - Periods 38 to 47 (mV)
     - Periods 60 to 69 (mV)
     - Difference (mV)
   * - 1 at -40 C
     - -2.573
     - +0.533
     - +0.562
     - -0.029
   * - 2 at -40 C
     - +6.177
     - +1.241
     - +1.205
     - +0.036
   * - 4 at -40 C
     - -4.149
     - +0.819
     - +0.797
     - +0.022
   * - 5 at -40 C
     - -9.136
     - +1.858
     - +1.791
     - +0.067
   * - 6 at -40 C
     - +0.467
     - -0.472
     - -0.452
     - -0.020
   * - 1 at 105 C
     - +0.164
     - +1.298
     - +1.317
     - -0.018
   * - 2 at 105 C
     - +8.027
     - +1.090
     - +1.084
     - +0.007

The two windows agree within 0.07 mV, against the 0.3 mV that the offset budget gives the
unsettled integrator part. The run was later cut to 44 periods, with the offset read over periods
38 to 41 (CI on a slower machine, below), and then to 27.5 periods with the decisions moved to
periods 16 to 20 (Earlier decisions, below).

Real-number model
-----------------

``model/scalp_model.sv`` solves one charge balance a transfer on each summing island, in the
order that the switches freeze the charge: at each ph1e fall OTA2's positive half takes the A
copy that selp selects, then OTA1 takes G's sample of vin and Cp's sample of v2, and the other A
copy samples v1; at each ph2e fall the negative half does the same with G's charge returned, and
OTA3 moves Cs (v2p - v2n) and the trim DAC's charge onto the cleared Cf. The OTA's static input
error against its output comes from a DC sweep, and each transfer settles from its start with
the time constant of its own loop over the time from the phase's rise to the early phase's fall.
The model instantiates ``rtl/scalp_ctrl.sv`` unchanged, so it runs the same calibration as the
transistors, and it gives the same samples to the last digit in Icarus and Verilator.

The model bench (``python3 -m scalp.model``) takes every parameter from the netlists and from
short block runs at its own corner (``scalp/model_params.py`` and ``bench/model_*.spice``):
each capacitor is the sum of its cap_cmim units at the capacitance that a 1 V/us ramp measures
for their size, the summing islands carry the C elements on them (the extracted wiring on s1),
and the OTA's error curve, its gain, its offset and the supply currents come from servo-held
runs of one OTA with the bias cell. The three settling time constants come from a 10 mV step in
a copy of each transfer loop with kit capacitors of the measured values. Leakage into the held
summing node moved that loop's output by about 1 uV/us, as much as the last 0.1% of the step, so
each loop runs beside a copy without the step and the difference is read. The step also kicks
vcmi through the input pair, and vcmi recovers through its divider with a 0.4 us time constant,
which leaves a tail of about 1% of the step. A first version of the deck held the OTA's reference
input on vcmi through an ideal buffer, so that a single exponential fitted. That buffer stood
between two of the IP's blocks, and it hid a kick that the filter's OTAs see as well, so it was
removed: the deck now takes vcmi from the bias cell, and the time constant is the one that puts
the model's 0.1% point (exp(-t/tau) from the start of the transfer) where the deck's output
enters the 0.1% band for the last time. With the tail in it, the time constants are several times
those of the loops alone. The model's figures moved little between the two decks (at slow
2.0022 to 2.0010 kHz and -0.038 to -0.052 dB, at tt unchanged to 0.0001 kHz and 0.001 dB,
``signoff sim signoff/scalp.toml model_blocks --corner tt,slow,fast`` with each deck). The
comparator's offset and resolution are 0 in the model, because no
block run gives them yet, and that part stands in ``signoff/pending``.

.. list-table:: Block-simulated parameters (``signoff sim signoff/scalp.toml model``)
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - 11.5 um cap_cmim unit (fF)
     - 200.2
     - 220.0
     - 180.4
   * - OTA gain at vcm (dB)
     - 60.0
     - 61.3
     - 57.0
   * - OTA1, OTA2, OTA3 time constant (ns)
     - 190, 199, 413
     - 529, 534, 837
     - 141, 147, 504
   * - vret - vcmi (mV)
     - -0.73
     - +0.87
     - -2.67
   * - three OTAs and bias (uA)
     - 30.9
     - 28.2
     - 34.2

The model against the transistors, each at its own corner (model bench of the clean-clone CI run
of commit fd45fb2; the transistor step is the step deck cut to 81.6 periods under gear
integration, integ1 extracted, the model steps by the deck's own 0.25 or 0.3 V, and both fits
take the 50 periods after the step):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - model -3 dB frequency (kHz)
     - 2.0020
     - 2.0008
     - 2.0011
   * - transistor -3 dB frequency (kHz)
     - 2.0133
     - 2.0130
     - 2.0119
   * - model_agreement (%, limit +/-3)
     - -0.56
     - -0.61
     - -0.54
   * - model DC gain (dB)
     - -0.045
     - -0.050
     - -0.066
   * - transistor DC gain (dB)
     - -0.059
     - -0.061
     - -0.089
   * - THD, 200 mV peak at 1 kHz, model (dBc)
     - -81.7
     - -83.4
     - -76.8

Each of the three transistor steps reached its 680 us end, made no decision against its input
and kept s3 at 0.291, 0.267 and 0.323 V (read from their step.dat files with the step bench's
own functions). The table below it is the earlier one, from the 145-period transistor steps
under the damped trapezoidal rule with 100-period fits and the model stepping by 0.3 V at every
corner (``signoff sim signoff/scalp.toml model --corner tt,slow,fast``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - model -3 dB frequency (kHz)
     - 2.0018
     - 2.0010
     - 2.0009
   * - transistor -3 dB frequency (kHz)
     - 2.0139
     - 2.0126
     - 2.0105
   * - model_agreement (%, limit +/-3)
     - -0.60
     - -0.58
     - -0.48

In that earlier run the 100-period fit of the transistor step agreed with the step bench's
300-period fit (2.0140, 2.0125 and 2.0105 kHz) within 0.0001 kHz. The model reads 11 to 12 Hz lower than the transistors
at every corner and 0.01 to 0.02 dB less DC loss (CI run of fd45fb2). The model holds no switch charge, which the
transistor benches show as a few tenths of a percent of drift (integ1 and integ2 rows), and it
takes the OTA gain at DC, so this residue is not analysed further.

Reading the samples of the CI run's model bench beside the transistor step showed that the
model's step is 0.3 V at every corner (the testbench default), while the transistor deck steps
by 0.25 V at 1.08 V, so at slow the two responses end at 298 and 248 mV. At tt and fast, where both
step by 0.3 V, the responses agree within 0.72 and 1.15 mV over the whole record. The slow
agreement (-0.58%) therefore compares fits to steps of different size, with the model's output
beyond the vcm +/- 0.25 V range of that supply. The bench now passes the deck's step to the
model (``+step_v``, 0.25 V at 1.08 V), and at slow the model reads 2.0008 kHz against 2.0128 kHz
for the transistors, -0.598% (``signoff sim signoff/scalp.toml model --corner slow``, schematic of
the other blocks, integ1 extracted, 70-period fits).

The model bench prints no decision count or summing-node minimum for its own transistor step.
Read from the step.dat files of the CI run of 490132f with the step bench's own functions, each
of the three runs reached its 1205 us end, made no decision against its input, and kept s3 at
0.292, 0.267 and 0.323 V at tt, slow and fast (at least 0.1 V). The preamplifier's current deck
leaves its outputs unloaded, because the latch that follows draws no DC current from them.

At slow OTA3's loop in that deck enters its 0.1% band 5.8 us after the step, later than the
3.5 us of the settling budget, because of vcmi's tail. In the filter the output-stage rows on the
settled output (``output_settled_at_strobe``, 0.5 mV at most) are met at every corner on the
transistors, so the deck's kick is harsher than the filter's, and the model is pessimistic there.

The first planted fault for the model drew the nmos cascode bias diode ten times wider (1.8u for
0.18u). The OTA's gain fell to 16 V/V, the settling fit found the output still moving by 0.05 to
0.18% of its step at the end of the run, and the model bench stopped with that message at every
corner, so the fault was caught by a failed measurement and not by a row on a model figure. The
planted fault (``cascode_bias_diode_wide``) draws the diode five times wider instead (0.9u): the
OTA's gain falls to 73, 111 and 56 V/V at tt, slow and fast, and the model's DC gain reads -0.60,
-0.39 and -0.80 dB, so ``model_dc_gain`` fails at tt and fast (``signoff sim
signoff/scalp.toml model_blocks --corner tt,slow,fast`` on a patched copy).

Cost of a whole-filter period
-----------------------------

The benchmark deck (``make cpu``, 40 periods with the input at vcm, calibration included) reads
ngspice's iteration and point counts and the user and system time of the ngspice process from
/proc. The ngspice build on this machine takes its ``rusage`` times from the wall clock, so those
are not used. Iteration counts repeat exactly from run to run, and CPU seconds depend on the
machine's load (2.7 to 3.9 ms an iteration at load averages of 4 to 13). The rows below are
``signoff sim crossings/scalp.toml cpu --corner C`` under the Sparse solver with abstol 1e-10
and vntol 1e-5, trapezoidal integration at trtol 3, on the circuit before the five-strobe latch
and the balanced SAR-load gate.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU s a period (user and system)
     - Time points a period
     - Rejected a period
     - Iterations a period
   * - tt
     - 6.06 and 6.77
     - 480
     - 75
     - 1921
   * - tt at 1.08 V
     - 5.61
     - 461
     - 66
     - 1841
   * - slow
     - 6.46
     - 450
     - 62
     - 1875
   * - slow at 105 C
     - 4.95
     - 459
     - 70
     - 1838
   * - fast
     - 6.50
     - 517
     - 91
     - 2010

abstol and vntol took the fast corner from 3,077 iterations a period to 2,010, and the other
corners by 2 to 6%. Moving each clk edge 4 ns after a phase fall, with the SAR load's reset
inside ph2, left the iterations unchanged (1920 against 1921 at tt, 1850 against 1875 at slow,
2032 against 2010 at fast), and 1.5 ns after the phase fall saved only 3.9%, because each clk
edge starts its own logic edges and feedback-capacitor swap whatever the step size it meets. The
stimulus keeps its former edges. Source ramps of 0.2 ns saved 1.8% of the iterations and added
4.9% of the points. In one trial stimulus clk stayed low until its first rise 8.3 us in, and the
co-simulated logic's falling-edge registers never switched: the deck cost 10% less with seln,
cfsel and the code frozen, and nothing in the log said so. The stimulus's clk rises 20 ns in,
and a clk that starts high also works.

The table below is the earlier one, read from ngspice's ``rusage``, which is elapsed time: its
seconds are not CPU seconds, and only its points and iterations compare.

.. list-table::
   :header-rows: 1

   * - Circuit and integration (KLU)
     - Elapsed s a period
     - Time points a period
     - Iterations a period
   * - first circuit, gear, reltol 1e-3
     - 6.54
     - 487
     - 1833
   * - first circuit, trap, reltol 1e-3, trtol 7
     - 6.15
     - 375
     - 1483
   * - repaired circuit, gear, reltol 1e-3
     - 10.9
     - 450
     - 3106
   * - repaired circuit, trap, reltol 1e-3, trtol 7
     - 4.69
     - 332
     - 1316
   * - repaired circuit, trap, reltol 3e-4
     - 11.8
     - 505
     - 3240
   * - repaired circuit, trap, reltol 1e-3, trtol 3
     - 6.41
     - 418
     - 2004
   * - same, run again on the current circuit (as committed)
     - 5.76
     - 480
     - 2053
   * - current circuit, trap, trtol 3, xmu 0.49
     - 7.83
     - 483
     - 2608
   * - current circuit, trap, trtol 3, xmu 0.499
     - 5.27
     - 481
     - 2088

The repaired top level has 518 MOS devices against 615 before (same count over its
subcircuits), 180 of them in the phase generator against 258. The target of 4 CPU seconds a
period is not met under the integration that the comparator bench proves. The attempts were: a
phase generator cut to the 24 functions it must give and nmos-only switches at the summing-node
level; 0.2 ns source edges, 13% fewer iterations under trap on the first circuit, taken back
while the stops above were traced; clk edges on the SAR reset's instants; and trap at trtol 7,
which reaches 4.7 s but misreads the comparator at fast and stops at slow.

The clean-clone CI run of the circuit with the five-strobe latch (``.ci/run`` on a clean clone of
commit 37b5f54, 8 cores) took 80 minutes of wall time, against 98 to 113 minutes for the runs
before it and the 60 aimed at. Its whole-filter runs, read from the CPU time and iteration
counts that each deck prints, were:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods
     - CPU minutes
     - CPU s a period
     - Iterations a period
   * - step (tt, tt at 1.08 V, slow, fast)
     - 4
     - 1,378
     - 151.6
     - 6.60
     - 2,062
   * - stopband (tt, slow, fast)
     - 3
     - 462
     - 46.4
     - 6.03
     - 1,951
   * - trim, nominal (tt, slow, fast)
     - 3
     - 150
     - 13.4
     - 5.35
     - 1,920
   * - trim, 30 samples at slow and -40 C
     - 30
     - 1,500
     - 148.6
     - 5.94
     - 1,840
   * - trim, 30 samples at slow and 105 C
     - 30
     - 1,500
     - 128.8
     - 5.15
     - 1,792
   * - total
     - 70
     - 4,990
     - 488.8
     - 5.88
     - 1,899

The longest run is the step at fast, 39.1 CPU minutes, and the four step runs start first and
run side by side, so they set about 40 minutes of the wall time on their own. On 8 cores the
rest of the whole-filter work fills the other cores, and the short benches, the layout, the
flow and the planted faults take the remaining 10 to 15 minutes. With every core busy a CPU
second costs about 3.1 ms an iteration against 2.4 ms on a quiet machine, so the same work on a
machine of 2 cores would take about four hours, over the two-hour limit of a CI run. Under 60
minutes on 8 cores needs about 4 CPU s a period at full load, a third less than now.

The model bench added three transistor steps of 145 periods. In the clean-clone CI run of
commit 490132f each took 15.5 to 16.1 minutes of elapsed time at full load, and the whole CI run
took 87 minutes of wall time and 611 CPU minutes of user time, with the spec stage of ``signoff
run`` at 77 minutes.

With the whole filter on the extracted integ1 core (clean-clone CI run of commit a7d785a) the
whole-filter runs took 572 minutes of elapsed time at full load, read from each run's log, and
the spec stage of ``signoff run`` took 73 minutes, so CI was bound by the total work on 8 cores
and no longer by the longest run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods
     - Iterations a period
     - Elapsed s a period at full load
     - Elapsed minutes
   * - step (tt, tt at 1.08 V, slow to its stop, fast)
     - 4
     - 1,378
     - 1,937
     - 6.92
     - 158.9
   * - stopband
     - 3
     - 462
     - 1,995
     - 7.71
     - 59.4
   * - trim, nominal
     - 3
     - 150
     - 1,950
     - 6.74
     - 16.9
   * - trim, 30 samples at slow and -40 C
     - 30
     - 1,500
     - 1,875
     - 7.37
     - 184.2
   * - trim, 30 samples at slow and 105 C
     - 30
     - 1,500
     - 1,823
     - 6.11
     - 152.6

A ``perf`` profile of the step run at tt (20 s of samples) put 64% of the time in the kit's
PSP model (57% in its evaluation, 7% in loading its Jacobian and right-hand side), 15% in the
maths library's pow, log and exp that the model calls, and most of the rest in ngspice's own
solver and bookkeeping. The kit ships its PSP model compiled for a generic x86-64 without FMA.
The same Verilog-A source compiled by OpenVAF for x86-64-v3 (AVX2 and FMA) ran the first 12
periods of the step deck in 74.6 CPU s of user time against 73.3 s with the kit's build, with
the same 22,268 iterations, so the model is used as shipped. The cost is set by the iteration
count times the number of transistors (600 in the top level, 180 of them in the phase
generator), and a CI run under 60 minutes needs the whole-filter work cut by about 45%.

CI on a slower machine
----------------------

The clean-clone CI run of commit 8c0b6ba took 131 minutes of wall time and 921 CPU minutes of
user time, over the two-hour limit of a CI run, on a machine where each CPU second was about 1.5
times as long as before: the step at tt made the same 708,527 transient iterations as in earlier
runs, and the step at fast took 3,473 s of ngspice user time against 39.1 minutes before. The
spec stage took 6,985 s and the planted faults 692 s after it. The elapsed times of that run's
benches, read from the dates of each run's command and last file, were: trim 462 minutes (63
runs), step 226 (4), stopband 80 (3), model 69 (3), integ1 18, integ2 15, outstage 13, and under
6 for each of the others. signoff starts runs in the order of the rows that read them, the
locked rows first, so the model bench's three transistor steps started after the 60 trim samples,
92 minutes in, and ran in the tail with three to five of the 8 cores busy. The faults stage was
set by ``dp_switch_order``, whose row ``integ1_drift`` runs the whole filter for 46 periods a
corner; its run at fast took 11.5 minutes.

Four cuts were made, each checked on the waveforms of that CI run before it was made:

* Trim runs of 44 periods, with the trimmed offset read over periods 38 to 41 (two periods on
  each feedback capacitor) in place of 38 to 47. On the 63 trim runs the four-period figure lies
  within 0.015 mV of the ten-period one (-1.520 to +0.945 mV against -1.509 to +0.959 mV).
* Stopband runs of 107 periods, with the tone read over four tone cycles from period 80 in place
  of eight from period 100. The input mux passes the tone from period 36. On the three stopband
  runs the attenuation reads 39.129, 39.127 and 39.122 dB at tt, slow and fast, against 39.130,
  39.127 and 39.123 dB.
* Model transistor steps of 115 periods, with both the model's and the transistors' fits over the
  70 periods after the step in place of 100. On the three transistor steps the fit gives 2.0139,
  2.0129 and 2.0103 kHz at tt, slow and fast, against 2.0139, 2.0126 and 2.0104 kHz.
* ``dp_switch_order`` moved to ``signoff/integ1.toml``, where it fails the core's own drift row
  (the core bench, 9 periods). ``signoff run signoff/integ1.toml --only faults`` caught it with
  1.81 to 3.97% at tt, slow and fast and both input signs against the 0.25% limit, and took 228 s
  for its three faults with four other simulations on the machine.

Together they take about 700 of the 5,650 whole-filter periods out of a CI run. On the changed
decks (schematic of the other blocks, integ1 extracted): ``signoff sim signoff/scalp.toml trim
--corner tt,fast --samples 0`` read trimmed offsets of +0.945 and -1.520 mV, 36 cycles to
cal_done, 5 strobes and no wrong decision at each, and 31.6 uA at tt; ``stopband --corner tt``
read 39.129 dB; ``model --corner tt`` read 2.0139 kHz on the transistors and 2.0018 kHz on the
model (-0.60%). ``model_blocks --corner tt`` on a copy patched with
``cascode_bias_diode_wide`` still reads -0.603 dB against the -0.5 dB limit.

The clean-clone CI run of commit 8257c6c, with these cuts, took 114 minutes 37 s of wall time
and 861 CPU minutes of user time, with both configurations SIGNOFF PASS, 68 of 68 spec items and
3 of 3 faults in ``signoff/scalp.toml``, and 3 of 3 faults in ``signoff/integ1.toml``. Its
machine was slower again: the step at fast took 3,688 s of ngspice user time for 731,168
iterations (the step at tt made the same 708,527 iterations as before), against 3,473 s in the
run of 8c0b6ba and 2,346 s in that of 490132f. The 63 trim runs took 26,199 s of user time, 9.5 s
a period against 8.8 s in the run of 8c0b6ba. The spec stage took 6,488 s and the faults 100 s,
and ``signoff/integ1.toml`` with ``dp_switch_order`` took about five minutes. The model bench
started 89 minutes into the spec stage. Scaled by the step's CPU time, the same run would take
about 107 minutes on the machine of 8c0b6ba's run and about 73 on that of 490132f's, so the
cuts take about a sixth off and CI stays over the 60 minutes aimed at. A longer
longest time step was tried and not kept: the cost deck (``make cpu`` at tt, 40 periods, four
copies side by side) made 1,870, 1,799, 1,762 and 1,739 iterations a period with a longest step
of 0.1 (as committed), 0.2, 0.4 and 1 us, and took 8.44, 8.31, 8.67 and 9.29 CPU s a period.

The locked row ``offset_trimmed`` has 30 samples, so signoff runs a whole calibration on every
sample at both temperatures, 60 of the 63 trim runs. The specification checks the trimmed offset
on the three samples with the largest pre-trim offset of a 30-sample run, and the pre-trim
offset alone needs only the first 15 periods of a run.

Earlier decisions
-----------------

The CI run of 8257c6c did not finish within two hours on the machine that gates a landing, and
its trim runs were half of its work, 44 periods each, of which the first 30 only wait for the
integrator-path part of the offset to settle. That part enters at the integrators' summing nodes
and rises like the step response s(n) of H(z). The plan waited for a part of up to 10 mV. Each
OTA's offset cancels between the P2D halves, so what remains is the unequal switch charge of the
halves. Fitting c + X s(n) to the held output of periods 3 to 29 of each of that run's 63 trim runs
(60 mismatch samples at slow, -40 and 105 C, and the nominal tt, slow and fast runs) gives X from
-0.42 to +0.25 mV, with a standard deviation of 0.16 mV, and fit residues of 0.14 mV at most,
which are the period-to-period alternation of the two feedback capacitors.

The decisions now fall in the filter's periods 16 to 20 (17 to 21 counted from rst_n), where
s(n) is 0.66 to 0.80, and cal_done rises 22 clk cycles after rst_n. The part is budgeted at
0.9 mV, five standard deviations and twice the largest fitted, so that the first decision
carries at most 0.3 mV of it, the error that the plan allowed. The pre-trim offset is read in
period 15, the last with code 0, and holds 0.62 of that part. The trimmed offset is read over
periods 22 to 25, the first four that hold the final code and the half step, and the trim run
ends after 27.5 periods. The stopband deck starts its tone 14 periods earlier and the step and
model decks their step 13 periods earlier, and the model bench's transistor step fits 50 periods in place of 70 (on the three transistor
steps of the CI run of 8257c6c that moves the transistors' -3 dB point by 0.07% at most and the
model's error by 0.08% at most). The same cut passes the deck's step size to the model.

Trim runs of the new logic at each corner (``signoff sim signoff/scalp.toml trim --corner C
--samples 0``, 30-period deck, schematic of the other blocks, integ1 extracted, read again over
periods 22 to 25 from the same waveforms):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - pre-trim offset, period 15 (mV)
     - +4.11
     - -0.45
     - +9.61
   * - final code
     - +1
     - -1
     - +4
   * - trimmed offset, periods 22 to 25 (mV)
     - +0.85
     - +0.63
     - -1.60
   * - trimmed offset, periods 24 to 27 (mV)
     - +0.87
     - +0.68
     - -1.58
   * - trimmed offset in the CI run of 8257c6c, decisions in periods 30 to 34 (mV)
     - +0.95
     - +0.77
     - -1.52
   * - calibration cycles
     - 22
     - 22
     - 22

Each run made five strobes and no decision against an input beyond 0.5 mV. The tt run made
57,493 transient iterations in 30 periods, against 85,244 in 44 for the same corner before.
``signoff sim signoff/scalp.toml stopband --corner tt`` (93 periods) read 39.112 dB, 0.017 dB
below the 107-period deck, and ``model --corner slow`` is the run quoted under the real-number
model.

In the clean-clone CI run of the first version of this change, with the step 14 periods earlier
(at 29.75 periods), the step at fast stopped with "timestep too small" on ph1 at 387.47 us, at
the clk fall of period 46, with a step of 1.25e-19 s. A copy of that deck cut to 400 us stopped
at the same instant, the same copy with ``itl4=50`` stopped there after exactly the same iteration
count, and the same copy with the step one period later (30.75 periods) ran through. (The
unchanged count was first read as a sign that no Newton solve had reached its iteration limit;
that reading was wrong, see below.) The step and the model's transistor step now come at
30.75 periods. This is the kind of stop described under the step at slow: it depends on the
numerical path, and a changed path can meet another one.

It did meet another one. In the clean-clone CI run of commit 9e4790e, with the step at 30.75
periods, the step at tt stopped with "timestep too small" (cause unrecorded, step 1.25e-19 s) at
704.43 us, in period 84, 212 ns after ph2 rises. Its last written points show ph1 alternating
between +0.27 and -0.10 uV and the SAR node between +6.5 and -5.9 uV from point to point, the
ringing of the trapezoidal rule on stiff nodes. The CI run was stopped there, and the same
commit's rows at tt cannot be met while the run stops, so that commit is not a candidate for
landing. A copy of the comparator bench with xmu 0.45 in place of 0.49 stopped at tt at
33.24 us ("trouble with node clk"), so more damping alone is not the fix either. Each of these
stops came after a cut of the step by a factor of eight at each of about a dozen successive
points, the cut that ngspice makes when a Newton solve fails to converge, and ``itl4=50`` did not
move the fast stop by one iteration. A hysteresis of 0.4 to 0.6 vdd on the logic's input bridges
(an ideal threshold at vdd/2 as committed) did not move it either, while the tt copy with that
hysteresis ran past 712 us. A tt copy under gear integration ran past 712 us as well, with 235,554
transient iterations against 162,634 for the trapezoidal copy with the hysteresis, 45% more, and
gear misread the comparator at fast (comparator table above).

What failed to converge, and gear integration for the step decks
----------------------------------------------------------------

Both stops were run again on the circuit and decks as committed, in copies cut short of the full
run with every node saved over the last microseconds (``.save all`` from 386.5 us at fast with
the step at 29.75 periods, from 703.5 us at tt with it at 30.75, with the maximum step held at
100 ns): they stopped at 387.472 and 704.428 us, the fast copy after the CI run's 189,810
transient iterations. ngspice reported 1,111 and 1,313 iterations for the last time point, about
a dozen attempts of about 100 each. ngspice 45 raises the iteration limit of a transient solve
to 100 whatever ``itl4`` asks, which is why ``itl4=50`` moved nothing, and the counts fit every
attempt, from the first at about the previous step down to 1e-18 s, running into that limit. The "cause unrecorded" at
tt is the message that ngspice gives when the last failing iteration was flagged by a device
that names no instance; the fast copy's last iteration left ph1 moving by more than its tolerance.

The saved nodes show what the rule did before the stops. At tt the trim DAC's half-step drivers
(hp, hpb and the gates they drive) and the park node switch as ph2 rises at 704.217 us. From
there they alternate from point to point: hp reads 1.020, 1.275, 1.166 and 1.218 V over the four
points after its edge (75 mV above vdd, then +/-50 mV about it), and still alternates by
+/-3.1 mV 210 ns later, when the step has grown to
28 ns. The alternation shrinks by 4% a point, which is the damping of xmu 0.49 (xmu / (1 - xmu)
= 0.96). It is the trapezoidal rule's undamped mode on a node whose time constant is far below
the step, and the truncation control let it pass on these small nodes (an estimate: a few fF
swinging by tens of mV is far below ngspice's 1e-14 C charge tolerance). At fast the stop came
2.6 ns after clk falls, while the logic's seln and cfsel outputs ramped into their kit buffers
and the SAR reset discharged the load, with internal nodes of the phase generator's gates
alternating in sign from point to point (second differences up to 7.6 mV). The stops of this design came in the step decks, after the
full-scale step; the 56 trim runs and 3 tone runs that finished in the CI run of 3bf9846, whose
outputs stay near vcm, went through.

A copy with ``chgtol=1e-16``, so that the truncation control would see those nodes, had not
reached the fast stop after 17 minutes of CPU time, 1.7 times the plain copy's time to it, and
was stopped there; its cost ruled it out before its outcome was known.

Gear integration (second order) damps that mode within a step. The step and model step decks now
run under ``method=gear trtol=3``:

- the fast copy with the step at 29.75 periods ran through 392 us, with 125,251 Newton
  iterations against 95,540 for the trapezoidal copy to its stop at 387.47 us (30% more);
- 27.6-period copies of the step deck at tt, slow and fast, each also at 1.08 V, made no
  calibration decision against an input beyond 0.5 mV (six runs, ``signoff sim
  signoff/scalp.toml step --corner tt,slow,fast`` in a scratch copy); at tt that copy took 73,369
  iterations against 52,208 under the trapezoidal rule (41% more, start-up included).

The comparator bench's misreads under gear at fast (table above) came from its own set of
+/-1 to +/-60 mV inputs with and without the SAR kick; the step run counts its own decisions
(row ``step_wrong_decisions``), so a misread there fails a row. The trim, tone, outstage and
comparator decks keep their trapezoidal rule.

To keep the step run's cost, its fit first took the 150 periods after the step in place of 300,
in a 181.6-period deck: by then the envelope exp(-zeta wn t) of the 2 kHz Butterworth poles has
fallen to 1.5e-5. In the clean-clone CI run of that deck (below) all four step runs went through,
and the same figures computed on their first 131.6 periods, with 100-period fits, read the same
-3 dB frequency within 0.0001 kHz and DC gain within 0.0003 dB at tt, tt at 1.08 V, slow and
fast, with the same s3 minimum, A-copy droop and decisions. In both decks ngspice takes its
first and longest steps from the 100 ns of ``tran`` rather than from the run's end, so a
131.6-period deck simulates those periods as the longer one did, and the step deck now runs
131.6 periods with a 100-period fit (the envelope at 6e-4 by its end).

That CI run (``.ci/run`` on a clean clone of commit b6f78bc's tree, run as 16e3754, the same tree
under an earlier commit message) took 116 minutes and failed on the trim rows alone. Its four
step runs under gear went through with no decision against its input:

.. list-table::
   :header-rows: 1

   * - Corner
     - f3db (kHz)
     - DC gain (dB)
     - s3 minimum (V)
     - A-copy droop (mV)
     - User CPU s
     - Newton iterations
   * - tt
     - 2.0130
     - -0.059
     - 0.291
     - 0.016
     - 3,612
     - 513,273
   * - tt at 1.08 V
     - 2.0134
     - -0.064
     - 0.264
     - 0.014
     - 3,268
     - 483,211
   * - slow
     - 2.0125
     - -0.060
     - 0.267
     - 0.012
     - 3,554
     - 501,386
   * - fast
     - 2.0117
     - -0.088
     - 0.323
     - 0.353
     - 3,555
     - 503,181

Against the damped trapezoidal runs above they read within 0.0012 kHz and 0.009 dB, with the
same s3 minimum and droop (the fast droop, 0.35 mV against the 2.5 mV limit, was 0.355 mV
there too). They cost 18 to 20 CPU s and 2,660 to 2,830 iterations a period at full load, on a
machine where a trim period cost 13.3 CPU s.

Two of its 60 mismatch trim runs stopped with "timestep too small" under the trim deck's plain
trapezoidal rule, both at slow and -40 C and both on a strobe (a ph2e fall with the latch
regenerating): sample 5 at 166.58 us on the second strobe of its search ("cause unrecorded"),
and sample 22 at 191.58 us on the fifth ("trouble with node ph1"), read from the strobe edges
in their written waveforms. These are the stops of the kit and tool notes, on a ph2e falling
ramp, and a Newton solve that no step size brought to converge.

Trim runs that stop
-------------------

The next CI run (commit fd45fb2) ran the trim deck under gear integration, as the step decks.
Its step runs, now 131.6 periods, read the figures computed above on the first CI run's
waveforms to the last digit (2.0130, 2.0134, 2.0125 and 2.0116 kHz), at 2,197 to 2,295 CPU s a
run. Its trim runs cost 24% more CPU (425 against 342 s for the first sample) and 35% more
iterations, and two of its 60 mismatch samples stopped as well: sample 20 at slow and -40 C, at
191.69 us, 2.6 ns after the clk rise that follows the last strobe ("cause unrecorded"), and
sample 1 at 105 C, at 166.58 us on the second strobe ("trouble with node ph1"). So gear moves
these stops but does not remove them, and it was the third attempt on the trim deck after
xmu 0.49 (one stop on a ph2e fall, under R25) and the plain rule (the two above). The trim deck
keeps the plain rule, whose two stopped samples are known and repeat from run to run, and the three rows that
need every sample (``offset_trimmed``, ``trim_wrong_decisions_mismatch`` and
``trim_strobes_mismatch``) stand in ``signoff/pending`` with the other 58 samples' figures: a
trimmed offset of -1.59 to +0.88 mV, five strobes each and no decision against an input. The
step, model step and stopband decks, whose runs all went through in both CI runs, keep the
integration they have. What still fails to converge on a strobe or a clk edge under either rule
is not found; the stops came in the ph2e fall and clk rise clusters of the calibration periods,
where the latch regenerates and the logic's outputs switch.

The whole-filter runs of the committed decks, read from the CPU time and iteration counts that
each deck prints (step runs from the CI run of fd45fb2, the others from that of b6f78bc, both at
full load on 8 cores, on a machine where an iteration cost about 6 to 7 ms; the two stopped trim
runs ended at 20 and 23 periods and are counted as 27.5):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Periods
     - CPU minutes
     - CPU s a period
     - Iterations a period
   * - step (tt, tt at 1.08 V, slow, fast), gear
     - 4
     - 526.4
     - 149.1
     - 17.00
     - 2,737
   * - stopband (tt, slow, fast)
     - 3
     - 279
     - 62.5
     - 13.44
     - 1,931
   * - trim, nominal (tt, slow, fast)
     - 3
     - 82.5
     - 17.6
     - 12.79
     - 1,961
   * - trim, 30 samples at slow and -40 C
     - 30
     - 825
     - 180.6
     - 13.13
     - 1,869
   * - trim, 30 samples at slow and 105 C
     - 30
     - 825
     - 165.5
     - 12.04
     - 1,838
   * - total
     - 70
     - 2,537.9
     - 575.3
     - 13.60
     - 2,049

The CI run of b6f78bc took 116 minutes of wall time, with its step runs 50 periods longer (233.1
CPU minutes for the four); with the committed step deck the same work is about 84 CPU minutes
less, about 10 minutes of wall time on 8 cores. The model bench's three transistor steps of 81.6
periods under gear started after the last trim runs, 89 minutes in, took 24 minutes, and ran
alone for the last 7.

Output read on the SAR gate's own edge
--------------------------------------

The first trim run at tt (``signoff sim signoff/scalp.toml trim --corner tt --samples 0``)
gave a trimmed offset of 2.8 mV, and its last decision looked wrong (a low decision with the
output read at +1.19 mV). The measurement read the SAR load at the instant ph1 crossed vdd/2,
which is inside the gate's own switching spike, about 3 mV above the held value. The comparator
had decided correctly on the real output of -1.7 mV. The load is now read 10 ns after its gate
opens, half way to its reset, and the same run reads a trimmed offset of 0.07 mV. The synthetic
test transients now carry the 20 ns hold and a 5 mV spike on the gate's edges, and the tests
fail with the read at the edge or after the reset.

Edge counts under trapezoidal integration
-----------------------------------------

The ctrl bench counts select edges inside a phase by integrating the magnitude of each select's
slope over the phase. Under trapezoidal integration the gate outputs ring by a few millivolts
at every step, and the count at tt rose from 1e-10 to 0.51, over the 0.5 bound. The ctrl deck
holds no analog signal, so it keeps gear integration with a ``.option`` line of its own.

Output-stage flicker noise
--------------------------

The section below describes the first circuit. The noise deck (``bench/noise.spice``) read 65.8,
56.8 and 75.5 uV at tt, slow and fast in the CI run, but it left out the 1.6 pF capacitor (Cx) on
s3, and the estimate took OTA3's noise to vout with a gain of one. While vout is held, noise on s3
reaches it with 1 + (Cx + loads) / Cf, 2.35. That excess stays on Cx when the cleared Cf is
switched in after the SAR sample and leaves vout one period later, so in band it is a first
difference, and 1/f noise reaches vout with 1 + Cs/Cf, as an offset does. The deck now carries
Cx, Cf's switches, the open transfer switch and the s3 plate loads, and checks its own AC hold
gain against the ratio that the estimate takes (2.3535, 2.3527 and 2.3493 against 2.353). The
estimate reads 67.2, 58.1 and 77.2 uV at tt, slow and fast (``signoff sim signoff/scalp.toml
noise`` at each corner), and OTA3's part rose by 11%, not the 1.7 times first estimated.


The noise estimate (``signoff sim signoff/scalp.toml noise``, schematic) gives 107 uV rms from
10 Hz to 2 kHz at tt, 92.8 uV at slow and 123 uV at fast, against the 100 uV stretch limit. The
kT/C part is 36 uV at tt and the OTAs give 101 uV, of which OTA3 alone gives 86 uV. The P2D
subtraction cancels the 1/f noise of OTA1 and OTA2 as far as two samples half a period apart
agree, but OTA3 resets its transfer node to vcmi rather than sampling its own summing node, so
its 1/f noise reaches vout whole and the start-up trim removes only the static part. The plan's
budget of 80 uV left it out. Correlated double sampling in the output stage, or a larger OTA3
input pair, is the fix that remains, and the row stays pending until then.

Rising step outside CI
----------------------

The 345-period run of a rising input step at slow, which drives vout below vcm, put CI near its
two-hour limit, so its three rows (``f3db_falling_output``, ``dc_gain_falling_output`` and
``summing_node_min_falling_output``) moved to ``crossings/scalp.toml`` and run by ``make
falling``. That run gave 2.005 kHz, -0.11 dB and 0.230 V on s3, all met, with no decision
against its input.


OTA gain at ss and 105 C
------------------------

``make crossings`` reads the OTA's lowest gain over vcm +/- 0.3 V at 33.7 dB at ss, 1.08 V and
105 C, against the 50 dB row, because the output devices lose their headroom there. The step at
that corner had stopped on the comparator strobe before the five-strobe latch. It now runs through
on the extracted core (``signoff sim crossings/scalp.toml step --corner ss_hot``, on the core
before its halves were balanced, whose drift differs by less than 0.3% of the input charge, about
0.02 dB):

.. list-table::
   :header-rows: 1

   * - Run
     - f3db (kHz)
     - DC gain (dB)
     - s3 minimum (V)
     - Wrong decisions
   * - falling input, rising output (the sign-off step; the vdd 1.08 V run is the same)
     - 2.008
     - -0.12
     - 0.265
     - 0
   * - rising input, falling output (``step_sign=1``)
     - 2.010
     - -0.13
     - 0.231
     - 0

Every binding row is met there with the margins of the sign-off corners (f3db 1.8 to 2.2 kHz,
DC gain +/-0.5 dB), so the OTA is left as it is and the gain miss stays in ``signoff/pending``
with these figures. Each run took about 2,870 CPU s for 345 periods on a loaded machine.

Comparator stop at ss and bcs passives
--------------------------------------

The comparator bench at ss, 1.08 V, -40 C with bcs passives still stops with "timestep too small"
at 191.579 us (``signoff sim crossings/scalp.toml comparator --corner ss_bcs``), on the strobe of
a +0.3 mV input that follows a -30 mV one, with the trouble named on the preamp's reference-switch
gate line (ref). Through the phase before the strobe that line alternates by 58 uV at every
100 ns step, the trapezoidal ringing of a stiff node. Copies of that deck ran through with gear
integration, with trtol 7, with reltol 5e-4, or with abstol 1e-12 and vntol 1e-6, and also,
with the configuration unchanged, with a 3 fF wire estimate on each of the preamp's six control
lines (ref, refb, amp, ampb, zero, zerob), which the schematic lacks; that copy decided every
input right. The wire estimates are not in the product yet, because they change every calibration
run and need a full run of the 60 mismatch samples, so the stop stays in ``signoff/pending``.

Crossing corners
----------------

``make crossings`` ran each block's shortest bench at five corners inside the specification's
ranges that the sign-off corners do not reach (schematic, ``signoff sim crossings/scalp.toml``
with two cores, in two parts). Every run went through. The corners are ss at 1.08 V and 105 C
with wcs passives (ss_hot), ff at 1.08 V and 105 C with bcs (ff_hot_low), ff at 1.32 V and
-40 C with bcs (ff_cold), ss at 1.08 V and -40 C with bcs (ss_bcs) and ff at 1.32 V and 105 C
with wcs (ff_wcs). Where a row has two runs at a corner, the worse is shown.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot
     - ff_hot_low
     - ff_cold
     - ss_bcs
     - ff_wcs
     - Limit
   * - integ1_drift (%)
     - 0.0082
     - 0.0328
     - 0.0278
     - 0.0197
     - 0.0193
     - 0.25 max
   * - integ1_drift_full (%)
     - 0.908
     - 1.019
     - 0.623
     - 0.510
     - 0.825
     - 1.15 max
   * - integ2_drift (%)
     - 0.536
     - 0.653
     - 0.364
     - 0.312
     - 0.553
     - 1 max
   * - s1_rail_margin (V)
     - 0.251
     - 0.242
     - 0.291
     - 0.257
     - 0.291
     - 0.05 min
   * - s2_rail_margin (V)
     - 0.126
     - 0.129
     - 0.149
     - 0.138
     - 0.143
     - 0.05 min
   * - pm_integrator1 (deg)
     - 81.6
     - 78.0
     - 76.1
     - 80.1
     - 79.9
     - 60 min
   * - pm_integrator2 (deg)
     - 83.6
     - 80.4
     - 78.5
     - 80.3
     - 82.2
     - 60 min
   * - pm_output_stage (deg)
     - 86.7
     - 86.9
     - 86.5
     - 85.1
     - 87.3
     - 60 min
   * - switch_on_resistance (kOhm)
     - 13.3
     - 7.8
     - 4.1
     - 14.8
     - 5.7
     - 20 max
   * - switch_on_resistance_g (kOhm)
     - 27.2
     - 13.8
     - 7.1
     - 40.6
     - 9.9
     - 60 max
   * - bias_startup (us)
     - 3.87
     - 2.71
     - 3.15
     - 3.23
     - 3.83
     - 20 max
   * - ota_gain_range (dB)
     - **33.7**
     - **37.5**
     - 58.7
     - 51.6
     - 53.2
     - 50 min
   * - output_settled_at_strobe (mV)
     - 0.081
     - 0.099
     - 0.255
     - 0.069
     - **0.566**
     - 0.5 max
   * - output_settled_at_strobe_full_scale (mV)
     - **1.167**
     - 0.319
     - **0.838**
     - 0.179
     - **1.175**
     - 0.5 max
   * - output_cf_offset_difference (mV)
     - 0.094
     - 0.066
     - **1.061**
     - 0.054
     - **0.999**
     - 0.5 max
   * - output_hold_change (mV)
     - 0.158
     - 0.318
     - **1.116**
     - 0.174
     - **1.797**
     - 0.5 max

The other rows of these benches (idle-plate loss, vcmi level and settling, the loop bench's
output margin, switch leakage, solver leakage, the logic's reset state and select edges, the
comparator's decisions, the phase functions and the park delay) are met at all five.

The OTA's gain over its output range misses at 1.08 V and 105 C. The node below the nmos cascode
sits at 0.227 V, so at vcm - 0.3 V (0.24 V) the cascode and its sink leave saturation; at the
1.08 V full scale of vcm - 0.25 V the gain is still only 41.0 and 47.2 dB (a copy of the deck),
and at the upper end 48.3 and 47.3 dB. The whole filter was not run at these corners, so the
effect on the step and trim figures is not measured.

The output stage settles too slowly at 105 C with wcs capacitors: vout is still 0.9 mV from its
strobe value 1 us before the strobe at ff_wcs, a time constant of about 0.5 us, because the
transfer loop's unity-gain frequency falls to about 0.5 MHz there against about 0.9 MHz cold. The
full-scale miss at ff_cold is not explained by this and was not analysed. The Cf offset
difference and the hold change follow the supply rather than the temperature (under 0.32 mV at
every 1.08 V corner, and missed at 1.32 V hot and cold). The two capacitors' strobed values
agree within 0.4 mV, while the values held at the SAR gate alternate with the holding capacitor
by 1 to 2 mV, so the difference forms in ph1 while vout recovers from the SAR kick. The
mechanism was not isolated. These misses stand in ``signoff/pending`` under ``crossings``.

The table above ran under KLU. The outstage bench was run again at the five corners under the
Sparse solver, with the balanced SAR-load gate (``signoff sim crossings/scalp.toml outstage
--corner ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs``, schematic). The Cf offset difference
(0.306 mV at most, at ff_cold), the hold change (0.135 mV at most), the settling at the strobe
with the input at vcm (0.037 mV) and the island balance (10.3 pA) are met at all five, so their
misses above were the solver's. The full-scale settling still misses at ss_hot (1.135 mV) and
ff_wcs (0.989 mV), as the slow transfer loop at 105 C explains, and stands in
``signoff/pending``.

The comparator and ctrl benches, changed for the five-strobe latch, were run again at the five
corners (``signoff sim crossings/scalp.toml comparator ctrl --corner
ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs``, schematic). The ctrl rows are met at all five, with the
strobe enable high in exactly five periods. The comparator decides every input right at four of
them, the +/-0.3 mV inputs after a decision of the other sign included, but at ss_bcs the run
stops at 191.58 us on a strobe ("trouble with node xpk.ref"), so regeneration stops are not gone
at every crossing and that case stands in ``signoff/pending``.

``make crossings`` was then run whole on the extracted integ1 core (``signoff sim
crossings/scalp.toml`` with the benches and corners of the Makefile, two cores). The integ1 rows
are met at all five corners: integ1_drift 0.046 to 0.079% (worst at ss_bcs), integ1_drift_full
0.40 to 1.007% (worst at ss_hot, against 1.15%), the s1 island balance 2.4 to 5.9 pA and OTA1's
phase margin 76.6 to 81.6 degrees. The rows of the other benches read as before: the OTA's gain
misses at ss_hot and ff_hot_low (33.7 and 37.5 dB), the full-scale settling misses at ss_hot
and ff_wcs (1.134 and 0.989 mV), and the comparator run at ss_bcs stops at 191.58 us as before. One run that went
through on the schematic core stopped: the integ2 bench at ff_cold with the positive input sign,
at 116.87 us ("timestep too small", "trouble with node clk"), so its integ2_drift, s2 rail
margin, B idle loss and vcmi settling have no figure at ff_cold. That bench's other sign at
ff_cold and both signs at the other four corners went through.

With xmu 0.49 in the outstage deck (``signoff sim crossings/scalp.toml outstage --corner
ss_hot,ff_hot_low,ff_cold,ss_bcs,ff_wcs``) the full-scale settling reads 1.146 mV at ss_hot and
1.004 mV at ff_wcs, and the Cf offset difference (0.311 mV), the hold change (0.133 mV) and the
island balance (10.3 pA) stay met at all five.

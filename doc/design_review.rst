Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no simulation. A second
reading of the plan and the specification followed (cases R1 to R3). The first whole circuit was
then read as netlists and run in block and whole-filter decks (cases R4 to R11), and the repaired
circuit was read and run again under both of ngspice's solvers (cases R12 to R16 and R19 to R22),
and the whole filter was run on the extracted integ1 core (cases R17, R18, R23 and R24). Each finding
from DR1 to R25 was held against the plan or the circuit, fixed there, and given a run that covers
it; R26 was found in the documents and fixed there, with no run of its own, and R27 in the
trim waveforms of a CI run. Runs named
"pending" belong to parts that are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A trial code applied on clk rising reaches vout only after the next strobe, so a search
       with one decision a period decides each bit on the previous trial.
     - high
     - The trial code is set on clk falling and its charge enters in the ph2 of the same period.
       The latch is strobed when ph2e falls, on the vout of that trial, and the logic registers
       the decision on the next clk rising (changed from the ph1e strobe by R6).
     - Logic testbench around the real-number model in Icarus and Verilator (every code, both
       signs, the model's own latency, reset mid-search). Trim bench prints the trial code and
       vout at each decision period.
   * - DR2
     - An A-copy select clocked on clk rising changes 1 to 2 ns after ph1 rises, so the copy that
       should deliver samples first.
     - high
     - Each half has its own select, toggled in the gap before its own phase (selp on clk
       rising, seln on clk falling).
     - Step bench prints ``a_held_change_mv``, the largest change of any A copy's held voltage
       between sampling and delivery, at every corner (project row ``a_copy_droop``). The ctrl
       bench counts select edges inside their own phases with the logic co-simulated behind kit
       buffers, held at zero by project rows at every corner, and the RTL testbench checks the
       same.
   * - DR3
     - The 2 pF SAR load, reset to vss, pulls OTA3's held summing node below vss through Cf.
     - high
     - An 8 pF hold capacitor on vout inside the IP.
     - Step and stopband benches print ``s3_min_v``, held at 0.1 V or more by a project row at
       every corner.
   * - DR4
     - A single Cf has no phase in which it can be cleared, so the output stage integrates.
     - high
     - Cfa and Cfb alternate every period, one cleared while the other transfers and holds.
     - Trim bench prints the offset of each feedback capacitor and their difference.
   * - DR5
     - A half-step added to every trial leaves a residual of 0 to 2 mV.
     - high
     - The search runs on whole steps. The half-step is added after the last decision.
     - RTL testbench checks the residual at every code with offsets of both signs.
   * - DR6
     - CI time rested on an unmeasured cost per period and left out fault reruns.
     - high
     - One whole-filter period was timed and the bench plan cut to fit.
     - CPU table in the design notes. CI prints its own wall time.
   * - DR7
     - Decisions at periods 27 to 31 land before the integrator-path offset has settled.
     - medium
     - Decisions in periods 30 to 34, later moved to 16 to 20 by R27. The pre-trim offset is
       read in the period before the first decision.
     - Trim bench prints vout at every decision period and the offset over periods 22 to 25.
   * - DR8
     - The floating-plate leakage allowance of 50 fC a phase was 25 times too loose.
     - medium
     - 2 fC a phase at the fast corner and 105 C on every summing-side and hold switch.
     - The tgate bench prints the charge that one off switch loses in a phase across the signal
       range, held at 2 fC by the project row ``switch_leakage`` at every corner. The whole-filter
       plates are not probed one by one.
   * - DR9
     - The output stage's phase-margin row named a loop that never occurs.
     - medium
     - ``pm_out_deg`` is the worse of OTA3's ph2 transfer loop and its ph1 hold loop with the
       SAR load and the hold capacitor.
     - Loop bench prints both loops. The pick of the worse is unit-tested in both orders.
   * - DR10
     - The latch strobe and the SAR-load disconnect shared one edge.
     - medium
     - The latch is strobed when ph2e falls, while no SAR load is connected (R6). The bench opens
       the load gate on ph1 falling and resets the load 20 ns later.
     - Stimulus of every whole-filter bench.
   * - DR11
     - A full-scale step drives V1 beyond the folded cascode's range at 1.08 V and 105 C.
     - medium
     - Input range vcm +/- 0.25 V at 1.08 V and +/- 0.3 V from 1.2 V. The OTA keeps 50 dB over
       vcm +/- 0.3 V at its output.
     - OTA bench prints the lowest gain over that output range at every corner, held by the
       project row ``ota_gain_range``. At the crossing corners with 1.08 V and 105 C (``make
       crossings``) it reads 33.7 and 37.5 dB, so this case is not fixed and stands in
       ``signoff/pending``.
   * - R1
     - No row drives vout to its upper range. A small or one-sided step hides clipping.
     - medium
     - The step is full scale (vcm to vcm - 0.25 V at 1.08 V, vcm - 0.3 V from 1.2 V). A
       rising step at the slow corner is held to the same limits.
     - Step bench at every corner (input falling, vout rising), and the project rows
       ``f3db_falling_output`` and ``dc_gain_falling_output`` on a rising input at the slow
       corner.
   * - R2
     - A mean over both feedback capacitors hides an offset that one of them alone carries,
       and an ADC converting every 12th period always reads the same one.
     - medium
     - The trimmed offset is the Cfa or Cfb mean over periods 22 to 25, whichever is larger in
       magnitude.
     - Trim bench (``offset_trimmed_mv``, ``offset_cfa_mv``, ``offset_cfb_mv``).
   * - R3
     - A half-step delivered once is lost, because the output stage starts every period on a
       cleared Cf.
     - medium
     - ``half`` is a level from the logic to the DAC, set after the last decision and held
       until reset. The DAC delivers the half-step charge in every ph2 while it is set.
     - RTL testbench checks ``half`` stays set, and the planted fault ``half_step_pulse``
       (a one-period pulse) must fail it. Trim bench reads the offset 25 periods later.
   * - R4
     - Both plates of D, C, B and F opened on one edge and G's input switch opened while D still
       integrated, so 35 to 43 fF/V of switch charge reached the integrators and the DC gain read
       +0.66 to +1.17 dB. With the order corrected, each OTA ran open loop from the early edge
       to the next phase, its output ran to a rail and the runs stopped.
     - high
     - Summing side on the early phase (nmos alone), signal side on the main phase, G's input
       switch on p1 and its vcm switch on p2z, each A copy's delivery on the early phase. A park
       switch holds v1 and v2 at vcm from one gate after each main phase falls to the next phase,
       when every plate on those nodes already floats on its other side, so no charge leaves the
       summing-node island. G's switches are a seventh of the standard gate.
     - Integrator benches with balanced full-scale inputs of both signs at every corner: rows
       ``integ1_drift`` (0.25% of the input charge a period), ``integ1_drift_full`` (1.15%) and
       ``integ2_drift`` (1%). Planted fault ``dp_switch_order`` (Dp's summing side back on p1)
       fails the core's drift row in ``signoff/integ1.toml``. The phase-generator bench holds the park's delay after the early
       phases (``park_after_early``). Step bench ``dc_gain`` at every corner.
   * - R5
     - Under trapezoidal integration at reltol 1e-3 the latch decided against its input, so no
       trimmed offset was reliable.
     - high
     - Every deck in which the latch acts runs trapezoidal integration with a truncation
       tolerance of 3. Under it the comparator bench decides +/-1 mV right at every corner, with
       and without a 130 mV kick; under trtol 7 it misread 12 decisions at fast and stopped at
       slow.
     - Comparator bench (``comparator_wrong_decisions``, ``comparator_small_decisions``) at every
       corner. The trim, step and tone benches count their own decisions against a clear input
       (rows ``trim_wrong_decisions``, ``trim_wrong_decisions_mismatch``,
       ``step_wrong_decisions``, ``stopband_wrong_decisions``).
   * - R6
     - The preamplifier sat on vout through the 130 mV SAR kick at each ph1 start, which cost 2
       to 4 mV of error, and its plate toggled on vout after calibration.
     - medium
     - The preamplifier auto-zeroes in ph1 with its plate on vcm, reads vout in ph2 only while
       ``cal`` is high, and the latch is strobed when ph2e falls. The decision is registered on
       clk rising and the next trial set on clk falling, one decision a period in periods 16 to
       20 (30 to 34 before R27), ``cal_done`` on clk falling of the next period.
     - Comparator bench with the kicked input. RTL testbench (every code, both signs). Trim bench
       prints vout - vcm at each strobe with its trial code and decision.
   * - R7
     - OTA3 ran open loop in reset, and inserting a cleared Cf stepped s3 by 0.72 (vout - vcm),
       down to 0.058 V at fast.
     - medium
     - The reference switch on s3 is gone. In reset Cfa is connected and cleared at once, so the
       loop is closed when run rises. A 1.6 pF capacitor from s3 to vss halves the swap step, and
       vcmi is 0.3 vdd (0.32 to 0.40 V at every corner).
     - Output-stage bench, ``output_summing_node_min`` for full-scale outputs of both signs at
       every corner. ``vcmi_level`` on the integrator bench. Step and tone benches print s3's
       minimum over the run.
   * - R8
     - vcmi, one 2.9 pF node, fed the OTA inputs and every return switch, jumped 31.6 mV at ph1
       rise at fast, and vout followed it.
     - medium
     - vcmi comes from a resistor divider and feeds the OTA inputs alone. The reset, return and
       sampling switches at the summing-node level go to vret, a 4 uA follower of vcmi with
       2.9 pF. The difference Vx of the two cancels between the halves and reaches vout as about
       1.6 Vx, inside the pre-trim offset.
     - ``vcmi_settled`` (vcmi at each phase end within 0.1 mV) at every corner. The integrator
       benches print vret's error.
   * - R9
     - 7 to 9 CPU seconds a period and stops at slow and in mismatch runs, so CI could not run
       every sample.
     - high
     - Phase generator cut from 258 to 180 MOS, nmos-only switches at the summing-node level,
       ``rshunt`` of 1e12 Ohm for the slow operating point, no two stimulus sources breaking at
       the same instant, a shorter tone run. The 4 s target is not met under the integration that
       R5 needs (design notes).
     - Benchmark deck (``make cpu``), recorded in the design notes. The ``rshunt`` bench holds the
       leakage it adds under 0.1 fC a phase. Any stopped run fails its rows in CI.
   * - R10
     - By hand calculation s1 and s2 could step below vss when a phase connects the other half's
       integrating capacitor, so the idle plates' off switches would conduct.
     - high
     - Measured with full-scale inputs and both halves switched: s1 stays within 0.258 to
       0.488 V and s2 within 0.113 to 0.663 V over the three corners, so no change beyond R4.
     - Rows ``s1_rail_margin`` and ``s2_rail_margin`` (0.05 V) and ``d_idle_loss``,
       ``b_idle_loss`` (2 fC a phase) on the integrator benches at every corner.
   * - R11
     - After R4 the transfer switch stayed closed for the ph2e lead while OTA2's loop was open,
       about 7 mV on vout in ph2 only.
     - medium
     - The transfer switch is a short nmos on e2 with a half-width dummy, and the trim DAC's
       plates still return on the delayed p2, after it.
     - Output-stage bench rows ``output_settled_at_strobe``,
       ``output_settled_at_strobe_full_scale`` and ``output_hold_change`` at every corner.
   * - R12
     - In the output-stage bench at fast, ngspice's KLU solver lost up to 0.5 nA from the held s3
       island in Cfa holds with every device current unchanged and no warning in the log, which
       made the Cf offset difference and the hold change miss.
     - high
     - Every configuration runs the Sparse solver. The outstage bench compares the island's
       charge change over each ph1 hold with the device currents into it.
     - Project row ``output_island_balance`` (40 pA) at tt, slow and fast with both signs. A copy
       of the fast deck under KLU reads 362 pA and fails it.
   * - R13
     - The StrongARM's outputs drove the set-reset pair directly, whose load differs in its two
       states, so the latch resolved toward its previous decision by about 0.2 mV at the input.
       The fast trim run ended at code 3 instead of 4.
     - high
     - Two kit inverters between each of o1 and o2 and the set-reset pair, and 6 fF on each of
       o1 and o2.
     - Comparator bench inputs of +/-0.3 mV strobed right after a decision of the other sign,
       with and without the SAR kick, held at no wrong decision by the project row
       ``comparator_after_opposite_decisions`` at every corner.
   * - R14
     - Decision inputs were read on the strobe edge, where vcm steps by 0.1 to 0.3 mV, and wrong
       decisions were counted only beyond 1 mV, so a wrong 0.2 mV decision passed every row.
     - medium
     - vout - vcm is averaged over the 200 ns that end 5 ns before each ph2e fall, and decisions
       are counted against any input beyond 0.5 mV, a quarter step.
     - ``tests/test_decisions.py`` (a step on the edge and trapezoidal ringing on vcm). Rows
       ``trim_wrong_decisions``, ``step_wrong_decisions``, ``stopband_wrong_decisions`` and
       ``trim_wrong_decisions_mismatch`` at every corner and on the mismatch samples.
   * - R15
     - The trimmed offset was read on the SAR load, whose 4u/8u gate added +0.8 to +1.1 mV when
       it opened.
     - medium
     - The load's gate is 2u/4u with half-width dummies, the trimmed offset is vout as the load
       samples, and the load's pedestal is printed beside it. The half step measured within
       0.03 mV of half a step, so the DAC is unchanged.
     - Trim bench figures ``offset_trimmed_mv`` and ``sar_pedestal_mv`` at every corner and on
       the mismatch samples. ``tests/test_sampling.py``.
   * - R16
     - Runs stopped with "timestep too small" while the latch regenerated, at about 35 strobes a
       run where five decisions are needed.
     - high
     - The logic's ``decide`` output enables the strobe in the five decision periods only. With 4 fF on
       o1 and o2 runs still stopped in regeneration, and with 6 fF they ran through.
     - Project rows ``trim_strobes`` and ``trim_strobes_mismatch`` (five strobes a run) at every
       corner and on all 60 mismatch samples. A stopped run fails its rows. All 60 ran through
       in the clean-clone CI run, but the comparator bench still stops at the ss_bcs crossing
       corner, which stands in ``signoff/pending``.
   * - R17
     - With the extracted integ1 core in the whole filter's integrator bench, the drift read
       0.30% at tt with in_sign -1 against 0.25%. The two halves were wired differently: e1's
       gate riser ran beside an s1 riser for longer than e2's (3.96 against 3.66 fF onto s1),
       only one half's plate risers crossed s1 (cpr 7.06 against cnr 3.30 fF), and the array's
       exits crossed one Dp row and two Dn rows. The core's own bench met the row because it
       drove the phase lines with 3 fF estimates.
     - high
     - The switch bank is mirrored about xrs1 with the negative half drawn flipped, each phase
       pair shares one track row split at the centre with equal segments, s1 sits on the strip
       away from each gate and has a shield on each side, the four top-plate tracks run on one
       side of s1, and the array's exits are mirrored. A 16 um stretch of gl beside s1 sets G's
       plate coupling against Cp's and Cn's. The core's own bench writes the phase generator out
       flat and hangs integ2's and the output stage's switches on the phase lines.
     - Rows ``integ1_drift`` and ``integ1_drift_full`` in ``signoff/scalp.toml`` on the
       extracted core at tt, slow and fast and both signs, with the split into
       ``drift_alpha_mv`` and ``drift_beta_mv`` printed. ``signoff run signoff/integ1.toml``.
       Planted fault ``dp_switch_order`` (schematic and layout together), run in
       ``signoff/integ1.toml``.
   * - R18
     - At ss, 1.08 V and 105 C the OTA's lowest gain over vcm +/- 0.3 V is 33.7 dB against the
       50 dB row, and the step there had stopped on the comparator strobe, so what the gain costs
       was not known.
     - medium
     - None needed: the step at that corner on the extracted core runs through and meets every
       binding row, so the gain miss stays listed with the step figures.
     - ``signoff sim crossings/scalp.toml step --corner ss_hot`` (design notes, OTA gain at ss
       and 105 C). ``ota_gain_range`` at the crossing corners stands in ``signoff/pending``.
   * - R23
     - The drift of the extracted core, about 90 pA on Dp, is of the size of the charge that
       KLU lost on the s3 island, and the s1 island had no check of its own.
     - high
     - The integrator bench totals the s1 island's charge and the device currents into it from
       the netlist that the run simulates, and counts the simulator's shunt resistors.
     - Project row ``summing_island_balance`` (40 pA) at tt, slow and fast with both signs.
       ``tests/test_island.py``.
   * - R24
     - The loop bench builds OTA1's ph1 loop from separate instances, so its phase margin stayed
       on estimated wiring once the core was drawn.
     - medium
     - ``make layout`` extracts the core and writes the wiring of the loop's nets
       (``scalp/wires.py``), which the loop bench includes in place of the estimates.
     - Row ``pm_integrator1`` at tt, slow and fast with the extracted wiring.
       ``tests/test_wires.py``.
   * - R19
     - The cost table read ngspice's ``rusage`` time, which this build takes from the wall clock.
     - medium
     - ``make cpu`` reads the ngspice process's user and system time from /proc beside its
       iteration and point counts, and the step, tone and trim decks print the same.
     - ``tests/test_cpu.py``. Cost and composition tables in the design notes.
   * - R20
     - At the measured rates a CI run of about 5,000 whole-filter periods needs 85 to 91 minutes
       on 8 cores, over the 60 aimed at, and 131 minutes on a machine whose CPU second is 1.5
       times as long, over the two-hour limit of a CI run.
     - high
     - Trim runs of 27.5 periods read over periods 22 to 25 (after R27), stopband runs of 93
       periods, model transistor steps of 81.6 periods, the core's switch-order fault on the core's own bench,
       Sparse with abstol 1e-10 and vntol 1e-5, and five strobes a run. Sharing the clk edges'
       clusters with the phase edges was measured and saved nothing, so it was not kept; a
       longest time step of 0.2 to 1 us cut the iterations by 4 to 7% and not the CPU time.
     - Composition table of the clean-clone CI run in the design notes. The time that remains
       over 60 minutes stands in ``signoff/pending``.
   * - R21
     - An enable clocked on clk reaches the strobe gate while ph2e is low and fires the latch on
       the clk edge, a sixth strobe.
     - high
     - A kit latch (``sg13g2_dlhq_1``) transparent while ph2e is high passes the enable, so the
       strobe can rise only when ph2e falls.
     - Comparator bench with its enable from a flip-flop on clk, row
       ``comparator_off_edge_strobes`` at every corner, planted fault
       ``strobe_enable_unlatched``, and the ctrl bench's ``decide_edges_outside_gap``.
   * - R22
     - A SAR reset moved with clk to a few ns after the ph1 fall would discharge the load before
       the held output is read.
     - medium
     - The SAR reset stays 20 ns after the ph1 fall, because the cluster move it would have
       served saved nothing. A reset inside ph2 was run once and kept the read intact.
     - Trim run at tt with the moved reset (design notes, cost of a whole-filter period).
   * - R25
     - On the extracted core the 345-period step run at slow stops with "timestep too small" in a
       quiet stretch of ph2, while the plain trapezoidal rule leaves the stiff phase nodes ringing
       by microvolts at every step; the comparator bench stops the same way at ss and bcs
       passives.
     - high
     - The stopband, outstage and comparator decks damp the rule with xmu 0.49; xmu 0.499 was
       too weak. The step decks, where xmu 0.49 left gate outputs ringing by +/-50 mV after
       edges and runs stopped on Newton solves that no step size brought to converge, run gear
       integration and fit 100 periods. The trim deck keeps the plain rule; two of its 60
       samples stop on a strobe under it, and two others under gear (pending).
     - The step rows at tt, 1.08 V, slow and fast in CI, ``make falling``, and the comparator
       bench at the sign-off and crossing corners (design notes, step at slow stops on the
       extracted core).
   * - R26
     - The documents implied a trim holding across temperature and supply, a load-sampled
       residual within half a step, and vout valid through ph1.
     - medium
     - Statements narrowed; rst_n is pulsed again after temperature or supply moves.
     - Documents only.
   * - R27
     - DR7 waited for a 10 mV integrator-path offset to settle, but the 63 trim runs of a CI
       run fit that part at -0.42 to +0.25 mV, and the wait set half of CI's work.
     - medium
     - Decisions in periods 16 to 20, cal_done in period 21. The part is budgeted at 0.9 mV, of
       which 34% (0.3 mV, as DR7 allows) is unsettled at the first decision.
     - Trim bench at every corner and on all 60 mismatch samples. The fit is in the design
       notes (earlier decisions).

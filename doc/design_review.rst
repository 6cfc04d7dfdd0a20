Design review
=============

The plan of nerpipe was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was shown with a failing case, and the plan was fixed before the first circuit was drawn. The last column names the test or run that covers the finding, or the pending row that says it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Eight three-level decisions with code = (D + 256) >> 1 put every transition a quarter LSB early, so an ideal stage errs from -0.25 to +0.75 LSB, and with a 60 dB opamp the input -0.39908 V gives code 1 against an ideal -0.20 (1.2 LSB).
     - serious
     - The last decision is binary. The logic asserts ``last`` in HP9 and HP10, which puts comp_hi's reference pair on vcm, so b8 = (r7 > 0) and code = sum of d_i 2^(7-i) + 127 + b8, exact to 0.5 LSB. The opamp gain target rises to 72 dB at 0.2 V a side.
     - Converter bench inputs -0.3984 V, -0.7 mV and +0.399 V (row ``conversion``). The logic bench sweep of 4096 ideal-stage inputs is pending under ``logic-bench``.
   * - The settling bench compared each residue with a ten times slower run, so errors compounded (own error plus twice the previous difference) and past r5 the two runs decided differently.
     - serious
     - Each phase is judged against the value its own set sampled in the same fast run, error_k = v_out(early edge) - (G v_held,k - G_d d_k Vref + o), with G, G_d and o fitted for each set from a slow run of two conversions. HP2 is included.
     - ``tests/test_settling.py`` (0.1 mV of own error a phase in both sign orders, a lone late error, garbled and missing records). Settling bench at every corner.
   * - Comparator kickback is invisible to a settling bench whose slow and fast runs share the reset timing, and only 5.5 ns separate the decision from the sampling edge.
     - serious
     - The slow fit reads the output just before each comparator reset, where it is free of kickback, and the fast run is read at the early phase edge. clockgen keeps at least 4 ns between decision and early edge at every corner. The kick left in a sampled residue is budgeted at 0.3 mV.
     - Settling bench (row ``residue_settling``). The run with a comparator input pair four times wider, applied as a deliberate test bug to a copy, is pending under ``kickback-run``.
   * - An input just past full scale drives every decision to +1, the residue diverges and the saturated summing node leaves charge that set A picks up in the next hold, 2 to 7 LSB in the next pixel.
     - serious
     - In HP10 set B samples vcm (logic signal ``clear``), and in HP1 refsel forces set B's selection to vcm, so the opamp returns to zero before HP2.
     - Converter bench pairs +0.42 V then -0.39 V and -0.42 V then +0.39 V, figure ``overrange_error_lsb``, judged by the row ``overrange_recovery`` of the project's own configuration. The clear alone did not bring the stage back (117 LSB at tt), because the opamp's sink replica pulled both outputs to ground after saturation; with the replica sensing x1 through crossed series pairs the code after an over-range input is within 0.7 LSB at every corner (see doc/failures.rst).
   * - The ENOB table counted kT/C once, although the pixel is sampled twice at gain 1 and the hold adds opamp noise, and gain errors of set B and finite gain add coherently.
     - serious for the stretch row
     - Noise is budgeted for each sampling event from .noise, hold included. The model prints the ENOB with nominal slow-corner figures and with the A/B differences at three times their limits, both signs.
     - Pending under ``model`` (the model and its kT/C-only test of 7.93 bits are not built yet).
   * - A 2 us start-up in every transient doubles a matching sample to 3 CPU-minutes, and the slow settling run was not counted.
     - minor
     - Every deck but startup starts from .ic values on the CMFB nodes and is settled within 0.5 us. The slow fit runs two conversions. CI prints each bench run's time.
     - ``.ci/run`` prints the time of every bench run, one thread each.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, gave the case below. It was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``last`` rises on the clock edge that starts HP9, and the comparators decide d7 after that same edge, so comp_hi's reference pair is already moving to vcm and d7 is decided near 0 instead of +Vref/4. A nominal stage still gives the right code, but a comparator offset of -30 mV then costs 0.64 LSB, and -90 mV (inside the redundancy) 0.94 LSB. The case held: with ``last`` driven on the HP9 edge, comp_hi decided d7 = 1 for a residue of +60 mV (run ``last_threshold`` on a copy with comp_hi's reference switches on ``last`` alone, tt).
     - serious
     - clockgen gives comp_hi ``comp_last`` = ``last`` AND ph1. ph1 of HP9 rises about 12 ns after the edge, when d7 is held in the SR latch, and falls about 10 ns after the HP10 edge, after b8 is decided at 0.
     - Bench ``last_threshold`` (row ``last_threshold`` of the project's own configuration): d7 at +60 mV and +140 mV, b8 at +20 mV and -20 mV, at every corner.

Review of the first circuit
---------------------------

The first circuit that converted at every corner (commit a3dcee4) was read as a designer reads netlists, and its simulation cost was measured. The cases below were fixed in the circuit or the benches, or stay open in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The matching bench fitted gain, DAC gain and offset of each set from one conversion of the whole converter, four equations for set A's three unknowns and no residual check. Samples 16 and 18 gave no figure because their digits came out too alike, and a 0.1 mV read error moved set A's gain by 0.07 %, a third of the 0.2 % limit.
     - serious
     - The matching bench runs the stage alone (opamp and sccore as transistors, both comparators attached), with every control driven from the bench at the clock generator's timing and a known digit in every amplification: nine amplifications covering every digit on both sets, with large and small residues. Both sets and the carry of the reference switches are fitted together, every residual is printed, and a sample whose fit misses by more than 0.1 mV fails and is never dropped.
     - Rows ``ab_offset`` and ``ab_gain`` over all 30 samples. ``tests/test_matching.py``, in which two cases stay as listed misses: a lone error on a phase of high leverage is mostly fitted away.
   * - CI took 94 minutes on 8 cores and would not finish inside 120 minutes on two. The whole run took about 4 million Newton iterations, and the converter deck about 2,200 a half-phase, because 94 % of its time points lie within 15 ns of a clock edge, where about 50 switching events follow one another.
     - serious
     - The clock generator takes its delays from rppd resistors into cap_cmim capacitors and drives the phases, set controls and selects through fewer gate levels (1,698 iterations a half-phase at tt with xtrtol 7, schematic). That setting then stopped the converter at ss_cold, and with xtrtol 3 the converter took 2,162 a half-phase in the clean-clone CI run on commit 80ab056, so the count stays open in signoff/pending. The over-range pairs have a bench of their own, the start-up deck ends at 1.2 us, and the matching bench runs the stage alone.
     - ``.ci/run`` prints every run's Newton iterations and time points, their total and the wall time of ``make check``, and fails on a count over its limit unless signoff/pending lists it (``nerpipe/budget.py``, ``tests/test_budget.py``).
   * - At ss_cold the settled stage departed from the three-parameter residue model by up to 0.66 mV in the phases with digit 0, with the sign of the input, and the fitted gains came out 2.003 to 2.004. The settling figure of 0.79 mV at ss_cold was mostly this residual.
     - serious
     - The channel charge of the 10 um top-plate switch split at turn-off through the output switch, whose resistance follows the signal at ss_cold. The top-plate switch is 1.8 um and the output-switch PMOS twice its NMOS. A carry of 0.02 to 0.19 mV per digit of the phase before, from the reference switches, scales the reference alike for every digit and is fitted as a fourth term. Every fit prints its largest residual and fails the run above 0.1 mV.
     - Settling bench at every corner (row ``residue_settling``), ``tests/test_settling.py``.

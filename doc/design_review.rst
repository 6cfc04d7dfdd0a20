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
     - Converter bench inputs -0.3984 V, -0.7 mV and +0.399 V (row ``conversion``). The logic bench (row ``logic_bench``) sweeps 4096 ideal-stage inputs in each of six comparator offset cases, random and at the corners of the RSD range, and judges every code against (v + 0.4 V)/LSB - 0.5 within 0.5 LSB.
   * - The settling bench compared each residue with a ten times slower run, so errors compounded (own error plus twice the previous difference) and past r5 the two runs decided differently.
     - serious
     - Each phase is judged against the value its own set sampled in the same fast run, error_k = v_out(early edge) - (G v_held,k - G_d d_k Vref + o), with G, G_d and o fitted for each set from a slow run of two conversions. HP2 is included.
     - ``tests/test_settling.py`` (0.1 mV of own error a phase in both sign orders, a lone late error, garbled and missing records). Settling bench at every corner.
   * - Comparator kickback is invisible to a settling bench whose slow and fast runs share the reset timing, and only 5.5 ns separate the decision from the sampling edge.
     - serious
     - The slow fit reads the output just before each comparator reset, where it is free of kickback, and the fast run is read at the early phase edge. clockgen keeps at least 4 ns between decision and early edge at every corner. The kick left in a sampled residue is budgeted at 0.3 mV.
     - Settling bench (row ``residue_settling``). A run at ss_hot on a copy with each comparator's input pair four times wider (tests/cases/comparator_input_x4.patch) raised the figure from 0.050 to 0.262 mV, with the largest fit residual at 0.077 mV, against the unchanged bench on the same copy (``signoff sim signoff/nerpipe.toml settling --corner ss_hot``, schematic, cells of commit 34d308d). The row of 1.5 mV does not catch a kick of that size, and it leaves little of the 0.3 mV kick budget.
   * - An input just past full scale drives every decision to +1, the residue diverges and the saturated summing node leaves charge that set A picks up in the next hold, 2 to 7 LSB in the next pixel.
     - serious
     - In HP10 set B samples vcm (logic signal ``clear``), and in HP1 refsel forces set B's selection to vcm, so the opamp returns to zero before HP2.
     - Converter bench pairs +0.42 V then -0.39 V and -0.42 V then +0.39 V, figure ``overrange_error_lsb``, judged by the row ``overrange_recovery`` of the project's own configuration. The clear alone did not bring the stage back (117 LSB at tt), because the opamp's sink replica pulled both outputs to ground after saturation; with the replica sensing x1 through crossed series pairs the code after an over-range input is within 0.7 LSB at every corner (see doc/failures.rst).
   * - The ENOB table counted kT/C once, although the pixel is sampled twice at gain 1 and the hold adds opamp noise, and gain errors of set B and finite gain add coherently.
     - serious for the stretch row
     - Noise is budgeted for each sampling event from .noise, hold included. The model prints the ENOB with nominal slow-corner figures and with the A/B differences at three times their limits, both signs.
     - The ``model`` bench (rows ``model_residue`` and ``enob``), whose noise comes from .noise of the stage in the hold and amplify configurations and from kT/C at every sampling, and ``tests/test_model.py``, where kT/C alone gives 7.93 bits.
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
   * - The stability bench loaded each opamp output with about 0.26 pF of lumped capacitors, while the real output also carries the bottom-plate switches of both sets, both comparators and the top-level wiring, near 0.45 pF. On the real stage the hold phase margin was 54.7 degrees at tt and 47.2 at ff_hot.
     - serious
     - The stability bench breaks the differential loop inside the real stage (opamp, sccore and both comparators, with the controls held at their hold and amplify levels) by double injection at the summing nodes. The Miller capacitors grew from 100 to 152 fF and the nulling resistors from 9.9 to 13 kOhm, which gives 66.5 degrees at ff_hot and 73.5 at tt.
     - Rows ``phase_margin`` and ``cmfb_phase_margin`` at every corner on the stability bench. The fault tests/faults/miller_quarter.patch (each Miller capacitor a quarter of its area) gave 18.3 to 27.6 degrees and failed ``phase_margin`` in a planted copy.
   * - The first stage holds x1p and x1n with its own common-mode amplifier (XMAP, XMAN, cmc and the PMOS loads), a feedback loop whose margin no bench showed.
     - serious
     - The stability bench splits that loop at cmc on the real stage. Its margin is 93.9 to 99.9 degrees with crossover at 17 to 24 MHz, so the loop needed no change.
     - Row ``first_stage_cm_margin`` of the project's own, at least 45 degrees at every corner.
   * - The settling inputs never gave the largest steps: a 0.4 V hold step from an input near full scale, HP10 with r7 just above zero, an amplification just past +Vref/4.
     - minor
     - The fast run converts two more held inputs after the fit inputs and judges them against the fit of the slow run: +0.399 V, a 0.4 V hold step in HP2 followed by every digit +1, and +0.10015 V, just past +Vref/4, which steps set B from +0.100 to -0.200 V in HP3, leaves r7 at +19 mV and steps set A to -0.36 V in HP10. The figure is 0.094, 0.317, 0.311 and 0.092 mV at tt, ss_cold, ss_hot and ff_hot over 40 judged phases (``signoff sim signoff/nerpipe.toml settling``, schematic, with the 152 fF Miller capacitors).
     - Settling bench at every corner (row ``residue_settling``).
   * - opamp_gain took the dB of the smallest signed segment gain, so a negative segment (positive feedback) would have printed its magnitude as a gain.
     - minor
     - The deck prints no figure and stops with an error when any segment gain is zero or negative.
     - A run of the gain bench at tt on a copy with the second segment's sign flipped stopped with that error and left ``opamp_dc_gain`` not measured (``signoff sim signoff/nerpipe.toml opamp_gain --corner tt``, exit 1).
   * - The datasheet's opamp GBW and slew came from a block bench run before the sink replica, the nulling resistor and the Miller capacitors changed, under a typical heading over ss_hot figures.
     - minor
     - The rows were rerun on the current opamp: a unity-gain frequency of 109 MHz at ss_hot with the whole stage as load (stability bench) and a slew rate of 91 and 105 V/us a side at ss_hot and tt (opamp_settle.sp), both from the schematic.
     - The datasheet's opamp rows name their bench, corner and run.
   * - clockgen's and refsel's internal nets carried no estimated wire load.
     - minor
     - Every internal net of clockgen and refsel carries an estimated wire capacitor of 1 to 6 fF from a placement of its gate groups. With them the early edge falls 7.9 to 12.7 ns after the clock edge, the non-overlap is 0.96 to 1.77 ns and the decision leads the early edge by 5.9 to 8.3 ns over the four corners (benches/block/clockgen_timing.sp, schematic).
     - clockgen timing bench at every corner, and at the six crossings of doc/crossings.rst.
   * - The datasheet timed rst_n's release from clk, not clk_logic, and named no source for vinp and vinn.
     - minor
     - The rst_n row times it from both clocks; vinp and vinn need a buffered source.
     - rise_logic_ns of clockgen_timing.sp, corners and crossings.

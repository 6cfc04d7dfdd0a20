Crossings of the ranges
=======================

The four corners of the specification tie each process to its own supply, temperature and passives: tt at 1.2 V and 27 C, ss at 1.14 V with worst-case resistors and capacitors (wcs) at -20 C and 85 C, and ff at 1.26 V and 85 C with best-case ones (bcs). They leave out the fast process when cold or at the low supply, the two skewed processes, and passives at the other end from the transistors. Each block was run once at the six cases below on its shortest block bench that judges its main limits. Every figure on this page comes from the crossings run on the schematic, ``make crossings`` (transistors with the kit's junction areas and estimated wire loads, no extracted layout).

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ff_cold
     - ff
     - bcs
     - 1.26 V
     - -20 C
   * - ff_hot_low
     - ff
     - bcs
     - 1.14 V
     - 85 C
   * - sf
     - sf
     - typical
     - 1.2 V
     - 27 C
   * - fs
     - fs
     - typical
     - 1.2 V
     - 27 C
   * - ss_hot_bcs
     - ss
     - bcs
     - 1.14 V
     - 85 C
   * - ff_cold_wcs
     - ff
     - wcs
     - 1.26 V
     - -20 C

The kit's diode and HBT sections follow the transistors and the passives, as in the specification's corners. The comparator and refsel contain no resistor or MIM capacitor, so ff_cold and ff_cold_wcs give the same figures for them.

Running the crossings
---------------------

``make crossings`` runs the 30 runs, two at a time and one thread each. It is not part of ``make check``, so CI does not run it. To run some blocks only, name them, for example ``make crossings CROSSING_BLOCKS="refsel clockgen"``.

benches/crossings/run.sh writes the kit's corner sections, ``.temp`` and ``.param vdd`` in front of the block bench, includes the cells from cells/ and adds ``rusage totiter tranpoints accept`` to the bench's control section. Each run has its own folder, build/crossings/CASE/BLOCK, with the deck, its log, the checksums of the cells and the judged figures. benches/crossings/judge.sh compares each figure with its limit in benches/crossings/limits.txt and prints it with ``pass`` or ``MISS``, followed by the run's Newton iterations. A figure outside its limit is printed as a miss. A run that stops, a failed measure or a figure that is not printed also makes the target exit non-zero. The four corners of the specification can be run the same way (``bash benches/crossings/run.sh ss_hot opamp``) to compare a crossing with its nearest corner.

Benches and limits
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - Limit
     - Source of the limit
   * - opamp
     - opamp_settle.sp
     - settle_error_mv, differential error 48 ns after a 0.2 V step a side
     - at most 0.5 mV
     - linear settling error, Error budget, Settling
   * - opamp
     - opamp_settle.sp
     - slew_v_per_us, the slower edge of one side
     - at least 100 V/us
     - Error budget, Settling
   * - sccore
     - sccore_switches.sp
     - rc_out_ns, rc_ref_ns, rc_sum_ns, time constants of the output, reference and summing-node switches
     - at most 0.4 ns each
     - nerpipe architecture, Budgets, headroom at ss_cold
   * - comparator
     - comparator_threshold.sp
     - thr_hi_mv and thr_lo_mv, differential input at the first high decision
     - 0 to 200 mV and -200 to 0 mV
     - the redundancy absorbs a threshold error of Vref/4
   * - comparator
     - comparator_threshold.sp
     - thr_last_mv, comp_hi with ``last`` high
     - -30 to 30 mV
     - Error budget, Code error at the slow corners
   * - refsel
     - refsel_cases.sp
     - wrong_levels, selects and latch outputs at the wrong level
     - 0
     - function
   * - refsel
     - refsel_cases.sp
     - overlap_v (two selects of one set high together) and idle_max_v (selects high while their phase is low)
     - at most 0.4 V
     - a reference switch NMOS with its source at vrefn or above stays off
   * - clockgen
     - clockgen_timing.sp
     - rst_width_ns, decision_to_early_ns, early_min_ns, early_max_ns, nonoverlap_ns
     - at least 1 ns, at least 4 ns, 6 to 15 ns, at least 0.8 ns
     - nerpipe datasheet, Operation
   * - clockgen
     - clockgen_timing.sp
     - decision_to_logic_ns, logic_to_early_ns, early_to_main_ns, control_after_early_ns
     - at least 0
     - order of the events, nerpipe datasheet, Operation

clockgen_timing.sp carries both comparators and refsel as the clock generator's loads, so it also times their decisions. The opamp power (power_uw), the top-plate switch time constant (rc_top_ns) and the refsel select delay (select_delay_ns) are printed but not judged. The top-plate switch is kept narrow on purpose, with a 2.3 ns sampling time constant at ss_cold (Design failures, Settled residue bent by the top-plate switch).

Results
-------

Each table gives the figures of one block at the six cases, a missed limit marked in the cell.

opamp, opamp_settle.sp:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold
     - ff_hot_low
     - sf
     - fs
     - ss_hot_bcs
     - ff_cold_wcs
   * - settle_error_mv
     - at most 0.5
     - 0.0035
     - 0.0096
     - 0.044
     - 0.039
     - 0.025
     - 0.146
   * - slew_v_per_us
     - at least 100
     - 120.2
     - 100.1
     - 104.8
     - 105.7
     - 91.8 (miss)
     - 114.6
   * - power_uw
     - not judged
     - 282
     - 261
     - 260
     - 260
     - 253
     - 268
   * - Newton iterations
     -
     - 61,417
     - 57,295
     - 59,025
     - 59,327
     - 58,002
     - 61,521

sccore, sccore_switches.sp, in ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold
     - ff_hot_low
     - sf
     - fs
     - ss_hot_bcs
     - ff_cold_wcs
   * - rc_out_ns
     - at most 0.4
     - 0.050
     - 0.060
     - 0.080
     - 0.080
     - 0.118
     - 0.056
   * - rc_ref_ns
     - at most 0.4
     - 0.140
     - 0.180
     - 0.225
     - 0.238
     - 0.280
     - 0.158
   * - rc_sum_ns
     - at most 0.4
     - 0.038
     - 0.073
     - 0.083
     - 0.062
     - 0.152
     - 0.038
   * - rc_top_ns
     - not judged
     - 0.30
     - 0.53
     - 0.67
     - 0.53
     - 1.06
     - 0.36
   * - Newton iterations
     -
     - 100,279
     - 18,964
     - 17,078
     - 58,687
     - 18,497
     - 100,281

comparator, comparator_threshold.sp, in mV:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold
     - ff_hot_low
     - sf
     - fs
     - ss_hot_bcs
     - ff_cold_wcs
   * - thr_hi_mv
     - 0 to 200
     - 99.7
     - 98.7
     - 104.2
     - 84.2
     - 92.2
     - 99.7
   * - thr_lo_mv
     - -200 to 0
     - -99.3
     - -98.3
     - -103.8
     - -83.3
     - -91.3
     - -99.3
   * - thr_last_mv
     - -30 to 30
     - 0.16
     - 0.16
     - 0.17
     - 0.17
     - 0.19
     - 0.16
   * - Newton iterations
     -
     - 207,176
     - 203,202
     - 205,527
     - 202,344
     - 203,105
     - 207,176

refsel, refsel_cases.sp:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold
     - ff_hot_low
     - sf
     - fs
     - ss_hot_bcs
     - ff_cold_wcs
   * - wrong_levels
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - overlap_v
     - at most 0.4
     - 0.008
     - 0.007
     - 0.007
     - 0.007
     - 0.007
     - 0.008
   * - idle_max_v
     - at most 0.4
     - 0.020
     - 0.019
     - 0.019
     - 0.018
     - 0.017
     - 0.020
   * - select_delay_ns
     - not judged
     - 0.19
     - 0.23
     - 0.25
     - 0.25
     - 0.33
     - 0.19
   * - Newton iterations
     -
     - 76,281
     - 75,611
     - 75,688
     - 75,771
     - 75,284
     - 76,281

clockgen, clockgen_timing.sp, in ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold
     - ff_hot_low
     - sf
     - fs
     - ss_hot_bcs
     - ff_cold_wcs
   * - rst_width_ns
     - at least 1
     - 1.33
     - 1.45
     - 1.64
     - 1.76
     - 1.79
     - 1.80
   * - decision_to_early_ns
     - at least 4
     - 5.71
     - 5.76
     - 6.22
     - 7.72
     - 5.65
     - 8.19
   * - decision_to_logic_ns
     - at least 0
     - 1.28
     - 1.26
     - 1.38
     - 1.45
     - 0.95
     - 2.11
   * - logic_to_early_ns
     - at least 0
     - 4.43
     - 4.50
     - 4.56
     - 6.27
     - 4.70
     - 6.08
   * - early_min_ns
     - at least 6
     - 7.72
     - 7.97
     - 8.99
     - 10.28
     - 8.69
     - 10.69
   * - early_max_ns
     - at most 15
     - 8.03
     - 8.42
     - 9.43
     - 10.72
     - 9.32
     - 11.03
   * - early_to_main_ns
     - at least 0
     - 0.20
     - 0.24
     - 0.27
     - 0.29
     - 0.37
     - 0.21
   * - nonoverlap_ns
     - at least 0.8
     - 0.99
     - 1.01
     - 1.33
     - 1.22
     - 1.20
     - 1.37
   * - control_after_early_ns
     - at least 0
     - 0.19
     - 0.23
     - 0.26
     - 0.28
     - 0.36
     - 0.20
   * - Newton iterations
     -
     - 55,461
     - 53,598
     - 54,257
     - 54,580
     - 52,441
     - 56,165

Every run went through, and every figure was printed. One figure misses its limit.

Misses
------

Opamp slew rate at ss_hot_bcs
   The falling edge of one output reaches 91.8 V/us against 100 V/us, while the rising edge reaches 123 V/us. On the falling edge the output PMOS turns off and the NMOS sink current alone discharges the load and the Miller capacitor, so this edge is the slower one in every case, and slow transistors at 1.14 V and 85 C make it slowest. The miss does not come from the crossing itself, because the same bench gives 91.0 V/us at ss_hot (wcs passives) and 105.1 V/us at tt, and the shortfall at the slow corners is recorded under Design failures (Slew of 57 V/us a side at ss_hot). The settling error of the same run, 0.025 mV, stays well inside its 0.5 mV.

Operating points of the switch bench
   sccore_switches.sp finds its operating points through ngspice's fallback to a transient operating point at ff_cold (22 points), fs (20), ss_hot_bcs (7) and ff_cold_wcs (22), and at the ss_cold corner (14), though not at tt. Every figure was still printed, but these runs take up to 100,281 Newton iterations against 6,310 at tt. A run of the ff_cold deck with a 1 TOhm shunt on every node (``rshunt=1e12`` added to its options) gave the same figures with 10 fallbacks and 22,837 iterations, so the bench now carries that shunt; at ss_cold it gave 18 fallbacks and 53,281 iterations (``bash benches/crossings/run.sh ss_cold sccore``). The sccore figures in the table above come from the run before the shunt was added.

What was not run
----------------

Each case was run once, with nominal devices and no mismatch samples. The longer block benches (opamp_noise.sp, opamp_startup.sp, comparator_dynamics.sp, sccore_boot.sp and sccore_inject.sp) and the decks of the specification's rows (settling, stability, converter and the others) were not run at the crossings. For comparison, the opamp bench was also run at tt and ss_hot and the switch bench at tt and ss_cold, with the figures quoted above.

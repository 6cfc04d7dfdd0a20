Attempts at open items
======================

Each open item that attempts have not closed is recorded here, an entry an attempt, with what was run and what it gave. The items are the rows of signoff/pending. Budgets are counted in Newton iterations from ngspice's ``rusage``, which repeat exactly from run to run.

budget-converter: iterations a half-phase of the converter
----------------------------------------------------------

The aim is at most 1,100 Newton iterations a half-phase on average for the converter deck at tt. Each attempt was measured on the converter deck cut to 0.8 us, counting from 0.3 us to 0.8 us (ten half-phases), every design with its own cells on the same deck. The unchanged circuit, with the narrowed top-plate switches already in place, took 2,113 iterations and 396 accepted points a half-phase; the circuit of commit a3dcee4 took 2,132 and 399.

Attempt 1: RC delays
   The chain of six long-channel inverter stages loaded by MOS capacitors was replaced by kit rppd resistors into cap_cmim capacitors, each ramp read by one inverter. 1,966 iterations a half-phase (8 % fewer). The events still came one after another: about 11 gate levels in the phase edges, a 2 ns non-overlap gap, and a second slow edge about 1.3 ns later where the lock ramp crossed its threshold.

Attempt 2: fewer gate levels
   The early phase became the output of the NOR that waits for the other phase, the main phase two inverters after it, the set controls one gate each from the inverted main phases, and the summing-switch drivers in sccore one stage. The lock's second edge was masked. 1,733 iterations a half-phase (18 % fewer). A small deck showed that every separate edge or exponential tail costs about 15 to 25 time points whatever its speed.

Attempt 3: shorter event groups
   The comparator reset was shortened to 1.7 ns, the logic clock moved to 4 ns after the edge, the non-overlap cut to about 1.2 ns, the lock ramp emptied at once by an NMOS on the early phase, and the reference selects made a NOR of two with one-stage drivers in sccore. 1,655 to 1,697 iterations a half-phase over its variants; the design kept gives 1,664 (21 % fewer). The phase cascade is still about 12 events in sequence over 2 ns, and the clock-edge and decision groups stay near 30 points each.

Best figure: 1,698 iterations a half-phase for the whole converter deck at tt (294,615 iterations over 173.5 half-phases, ``signoff sim signoff/nerpipe.toml converter --corner tt``, schematic), with every timing limit met at the four corners (benches/block/clockgen_timing.sp) and code_error_lsb 0.492 LSB. The stage alone, driven from sources with the clock generator's timing and both comparators attached (the matching bench), already costs about 1,250 iterations a half-phase, so 1,100 needs the edges of the stage switches themselves to coincide, not only a shorter clock cascade. The first CI run of this design stopped the converter at ss_cold with "timestep too small" (doc/failures.rst), and with xtrtol 3 in place of 7 the converter deck took 2,162 iterations a half-phase at tt and 360,766 to 384,231 a corner in the clean-clone CI run on commit 80ab056.

budget-matching: iterations a matching sample
---------------------------------------------

The aim is at most 12,000 Newton iterations a mismatch sample. The stage bench with known digits takes twelve half-phases after an operating point, about 15,800 iterations a sample, because set A needs four amplifications with every digit and each residue chain must restart from a hold before offsets that double at every amplification leave +-0.4 V.

Attempt 1: set controls on the phase edges
   The set controls and DAC selects were moved onto the main phase edges, without the 0.2 ns lag of the clock generator's gates. A nominal run took 13,913 iterations against 15,765, but set B's fit residual grew to 0.389 mV in its two phases with digit +1, which run while set A samples the pixel. Dropped.

Attempt 2: truncation tolerance
   ``trtol=14`` brought a nominal sample to 12,863 iterations and moved the figures by at most 0.003 % and 0.005 mV. It stays out, because the same setting put 0.19 mV a step on the converter's residues, and 12,863 still misses the aim.

Attempt 3: relative tolerance
   The deck converges each point to ``reltol=1e-4``. Samples 1 to 3 at tt were run at four settings (``signoff sim signoff/nerpipe.toml matching --samples 3`` on copies of the deck, schematic), with 2e-5 as the reference:

   ========  ==================  ==========================  ===============================  =====================
   reltol    Newton iterations   offset difference (mV)      gain difference (%)              largest residual (mV)
   ========  ==================  ==========================  ===============================  =====================
   2e-5      24,821 to 25,035    +0.329, +0.166, -1.092      -0.079, +0.129, -0.114           0.044
   1e-4      15,681 to 15,764    +0.334, +0.173, -1.074      -0.098, +0.107, -0.133           0.052
   3e-4      11,026 to 11,180    +0.334, +0.167, -1.052      -0.111, +0.102, -0.153           0.060
   1e-3      7,507 to 7,579      +0.323, +0.160, -1.033      -0.112, +0.108, -0.149           0.057
   ========  ==================  ==========================  ===============================  =====================

   At 3e-4 a sample takes under 12,000 iterations, but its figures lie up to 0.040 mV and 0.039 % from the reference, twice as far as at 1e-4 (0.018 mV and 0.022 %), and its largest residual comes 0.016 mV nearer the 0.1 mV limit. The deck keeps 1e-4. Note that at 1e-4 every gain difference reads about 0.02 % low against the reference, part of the systematic A/B gain difference of about -0.08 % seen at tt.

Best figure: 15,486 to 18,068 iterations a sample (clean-clone CI run on commit 80ab056). The limit stays open in signoff/pending.

budget-run and budget-total: iterations of one run and of the whole CI
----------------------------------------------------------------------

The only runs above 250,000 iterations are the four converter decks, and they take half of the whole run's count, with the matching samples a sixth. Both limits follow the converter's count a half-phase and the matching count a sample, so the three attempts at each of those above are the attempts at these. At 1,100 iterations a half-phase the converter would take about 191,000 a corner, and the whole run would come to about 2.25 million with the matching samples as they are.

Best figure: 384,231 iterations for the largest run (converter at ss_cold) and 2,975,963 for the whole run (clean-clone CI run on commit 80ab056). Both stay open in signoff/pending.

ab_offset and ab_gain: a figure from every sample
-------------------------------------------------

The rows take the sigma over 30 fixed-seed mismatch samples at tt, so every sample must give a figure, and a sample whose fit misses one of its reads by more than 0.1 mV gives none.

Attempt 1: one conversion of the whole converter
   Gain, DAC gain and offset of each set were fitted from the amplifications of one conversion, four equations for set A's three unknowns. Samples 16 and 18 gave no figure because their digits came out too alike; the 28 others gave 0.60 mV and 0.100 % sigma (clean-clone CI run on commit f980199).

Attempt 2: stage bench with known digits
   The stage alone, with both comparators attached and every control driven from the bench, amplifies nine known digits covering every digit on both sets, and each set is fitted with three parameters. On the cells before the one-stage drivers went into sccore, all 30 samples fitted, with the largest residual at 0.099 mV, and gave 0.535 mV and 0.129 % sigma (``signoff sim signoff/nerpipe.toml matching --samples 30``). On the cells of commit b0f9344 the same fit missed one sample by 0.107 mV. At tt the residual sat in set B's two phases with digit +1, which follow digits of +1 and -1.

Attempt 3: shared carry of the reference switches
   The settling work showed a carry per digit of the amplification before, so both sets are fitted together with one carry term (0.085 mV at tt). The nominal residual fell from 0.076 to 0.031 mV, but on the cells of commit b0f9344 sample 19 still missed by 0.109 mV, in set B's phase with digit 0 after a hold, where its output offset of 8 mV puts set B's first output at 328 mV. The 29 samples that fitted gave 0.391 mV and 0.082 % sigma.

In the clean-clone CI run on commit 80ab056, whose one-stage drivers no longer join the control to the NMOS gates through an rsil link, all 30 samples fitted with the largest residual at 0.076 mV and gave 0.376 mV and 0.104 % sigma, so both rows are met. The margin to the 0.1 mV residual limit is small: on the cells of commit b0f9344 one sample missed it by 0.009 mV.

ci-time: converter bench time
-----------------------------

The aim is at most 10 CPU-minutes a corner for the converter bench (20 conversions, 10.75 us) and at most 30 minutes for CI on 8 cores. The bench holds about 560 PSP transistors; one Newton iteration over them takes 6 to 7 ms (the matrix load is over 90 % of the analysis time), and XSPICE holds the truncation tolerance at 1 while code models are present.

Attempt 1: truncation tolerance
   ``set xtrtol=7`` restored the default of a circuit without code models. It halved the time of the first microsecond and stopped the converter deck with "timestep too small" at the bootstrap switches' turn-off, before the comparator had its wiring. Recorded in doc/failures.rst.

Attempt 2: linear solver
   ``option klu`` in place of the default sparse solver gave no shorter run, because the matrix factor and solve take under 10 % of the time.

Attempt 3: integration and tolerances, with the comparator wiring in place
   The first 1.5 us of the converter deck at tt were run with each change alone (``signoff sim`` on a copy of the deck, one thread each):

   ========================================  ===========================  ============
   Change                                    Result                       Time
   ========================================  ===========================  ============
   none (gear, reltol 1e-3, trtol 1)         ran through, 14 924 points   381.6 s
   xtrtol=7                                  stopped at 1.028 us          153.7 s
   xtrtol=3                                  stopped at 27.5 ns           11.6 s
   xtrtol=2                                  stopped at 0.428 us          97.6 s
   xtrtol=7, abstol=1e-10, vntol=1e-5        stopped at 27.6 ns           10.4 s
   abstol=1e-10, vntol=1e-5                  ran through, 14 926 points   363.1 s
   method=trap                               stopped at 77.6 ns           24.2 s
   maximum step 5 ns in place of 2 ns        ran through, 14 729 points   406.6 s
   ========================================  ===========================  ============

   Every stop came 2.5 to 3 ns after a clock edge, at a comparator decision. The decks now converge each point to reltol 1e-4 with xtrtol 7 (doc/failures.rst), which runs through every corner and takes 15 % longer than the default at tt (506 s against 439 s for the same 1.5 us). Of the accepted time points, nine in ten fall in the 15 ns after a clock edge, where the comparators decide and the switches and their drivers turn. With the default tolerances the whole bench takes about 0.25 s a simulated nanosecond, so 36 to 45 CPU-minutes a corner.

Best figure: 58 minutes of one thread for the slowest corner of the converter bench (ss_cold, 3555 s in run A of the README, with ten runs sharing the 8 cores) and 94 minutes for the whole CI run on a clean clone of commit f980199 (5629 s), where the converter runs last; the run before the tolerances were tightened took 62 minutes. The item stays open in signoff/pending.

stage-extracted: the converter's rows on the extracted stage
------------------------------------------------------------

The aim is every transistor row of signoff/nerpipe.toml met with the opamp and the stage core simulated from their extracted layouts (Magic's capacitance extraction, fingers joined). Until then the converter's benches simulate the schematic cells with their estimated wire loads. Each attempt is recorded in doc/failures.rst, in its Layout section.

Attempt 1: guarded top plates and summing nodes (commit 41d33b5)
   The top plates, the summing nodes and the opamp's CMFB sense and refresh nodes ran between vcm and vss tracks with mirrored Metal5 spines, the array units were drawn upside down, and set B's clear driver moved among its bottom-plate switches. The clean-clone CI run C ended SIGNOFF FAIL: conversion 1.988 LSB at tt and 14.1 LSB at ss_hot, over-range recovery 17.3 LSB at ss_cold, the settling fit off by 1.8 to 2.7 mV, 12 of 30 matching samples over the fit check, and the converter and settling decks stopped at ss_cold.

Attempt 2: quiet nets and a shield (commit 4c75e43)
   Bottom plates, outputs, references and inputs became quiet nets with a vdd track and a vdd spine between them and the switching nets, and a Metal4 plane lay under the guarded spines. The sets' offsets at tt fell from -2.1 and +2.3 mV to -0.52 and -0.37 mV. Still missed, in runs at one corner each: the settling fit at tt, ss_hot and ff_hot (set B's gain 1.989 at tt, residuals up to 0.58 mV), conversion 1.18 LSB at tt and 13.1 LSB at ss_hot, set A's first hold at ss_hot 10.2 mV off, and the stops at ss_cold. 0.01 fF on every node did not end the stops.

Attempt 3: local spines in the bootstrapped switches (commit e6435ff)
   The nodes inside each bootstrapped switch joined their channels on short Metal4 spines beside its devices instead of at the side of the block. The gate node's wiring fell from 63 to 22 fF, 7 fF of it to the bootstrap capacitor's top plate, and the first hold of the fast settling record at ss_hot came within 0.06 mV (10.2 mV before). Still missed: the slow settling record fits set B's gain at 1.989 at tt and 1.990 at ss_hot against set A's 2.000 and 1.997, with residuals of 0.243 and 0.386 mV against the 0.1 mV check (``signoff sim`` at each corner with the extracted cells). The converter at ss_hot gave 1.18 LSB against 13.1 LSB before, its second input now within 0.9 LSB; +0.399 V still gives code 254 against 255.18, as at tt.

Attempt 4: switch order at the gates (branch drawn-stage, commit e824955)
   On the extracted core the sampling set's top-plate switch turned off 0.44 ns after the amplifying set's summing switch had started to open (every switch gate read at 10 % of vdd from each rail, converter deck cut to 1.3 us, tt). clockgen then delayed the main phase about 0.8 ns after the early phase, and the set controls and refsel's selects a further 0.6 ns, the top-plate and summing drivers grew, and no driver's input and output tracks or spines ran side by side. On the extracted cells the top plate then led by 0.489 to 0.892 ns over the four corners, the bottom plates lagged by 0.516 to 0.905 ns, the whole converter at tt gave 0.492 LSB, the over-range deck at ss_cold ran through with 0.7 LSB, and the nominal matching sample fitted within 0.022 mV. Set B's slow settling fit still missed its 0.1 mV check (gain 1.9980 at tt and 1.9972 at ss_hot against set A's 1.9992 and 1.9987, residuals 0.183 and 0.220 mV). The clean-clone CI run of that commit stopped the settling deck at ss_cold on the schematic cells (doc/failures.rst, Delayed main phase and the settling deck at ss_cold), so the main line keeps the design of run F.

Best figure: conversion 1.18 LSB at tt (``signoff sim signoff/nerpipe.toml converter --corner tt`` with the layout of commit 4c75e43, extracted, and the decks of commit fbb2a2c). Set B's gain in the slow record, where each phase lasts 500 ns, is the next lead: the nominal matching bench, with 50 ns phases, fits both sets within 0.03 %.

Attempts at open items
======================

Each open item that attempts have not closed is recorded here, an entry an attempt, with what was run and what it gave. The items are the rows of signoff/pending.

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

Error budget
============

The budgets below are the design targets of each block. Each simulated figure names the run that made it and says whether it comes from the schematic (transistors, junction areas from the kit, estimated wire loads) or from the extracted layout of the opamp and the stage core (Magic's capacitance extraction, with the comparators, refsel and clockgen still schematic).

Capacitors and noise
--------------------

Cs and Cf are each two 6x6 um cap_cmim units, about 110 fF. The kit gives each unit sigma(C)/C = 1 %/sqrt(area in um2), so one capacitor of two units has 0.12 % and the A/B gain difference has about 0.12 % sigma against the limit of 0.2 %. Differential kT/C on 220 fF a side is 0.19 mV rms, and the pixel is sampled twice at gain 1 (set A, then set B from the hold), so the noise budget counts each sampling event.

Settling
--------

The amplification window is 48 ns. A 0.2 V step a side slews in about 2 ns, and tau = 1/(2 pi beta GBW) = 3.9 ns at beta = 0.41 and 100 MHz leaves a linear error below 0.5 mV, a third of the 1.5 mV limit. The kick that the comparators leave in a sampled residue is budgeted at 0.3 mV.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - Schematic (run A of the README)
     - Extracted (run C of the README)
   * - opamp DC gain, every corner
     - 72 dB
     - 74.4 dB worst, at ff_hot
     - 73.9 dB worst, at ff_hot
   * - opamp GBW at ss_hot
     - 100 MHz
     - 109 MHz with the whole stage as load (stability bench)
     - 95.5 MHz with the whole stage as load (stability bench)
   * - phase margin, hold and amplify
     - 60 deg
     - 66.5 deg worst, hold at ff_hot, on the real stage
     - 63.4 deg worst, hold at ff_hot, on the real stage
   * - slew rate a side
     - 100 V/us
     - 91 V/us at ss_hot, 105 V/us at tt (benches/block/opamp_settle.sp, schematic opamp alone); the slower edge misses the budget at the slow corners
     - not run
   * - residue own error at the early edge
     - 1.5 mV
     - 0.317 mV worst, at ss_cold
     - no value: the slow record departs from its fit by up to 2.7 mV, and the run stopped at ss_cold (doc/failures.rst)

Code error at the slow corners
------------------------------

Quantization gives 0.5 LSB, finite gain at 72 dB 0.12 LSB near full scale, hold settling 0.1 LSB, systematic offset 0.1 LSB and the last decision's comparator offset (30 mV at r7) 0.07 LSB, for a worst case of 0.89 LSB against the limit of 1 LSB. The opamp offset is random, so it belongs to the matching figures and the input-referred offset, not to the nominal converter row.

Power at typical
----------------

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (uW)
     - Simulated (uW)
   * - opamp with CMFB and bias
     - 300
     - 268 (opamp block bench, tt, before the sink replica was halved)
   * - switch drivers and bootstrap circuits
     - included below
     - 10 (sccore block bench, tt)
   * - clockgen, refsel and comparators
     - 190
     - 25 for clockgen and refsel, 2.4 for both comparators (block benches, tt)
   * - whole converter, analog supply
     - 530 (limit 800)
     - 318 (converter bench at tt, run A of the README)

ENOB at the slow corners
------------------------

.. list-table::
   :header-rows: 1

   * - Source
     - mV rms, input-referred
   * - quantization
     - 0.90
   * - kT/C of both gain-1 samplings and later ones, ss_hot
     - 0.31
   * - opamp noise in the hold and amplify phases (estimate from .noise)
     - 0.35
   * - settling at the 1.5 mV limit
     - 0.40
   * - finite gain (72 dB)
     - 0.10
   * - total, nominal parameters, 7.7 bits
     - 1.10

The ENOB is a figure of the Python model, which is not built yet, so no simulated column is given here.

Offset difference of the sets
-----------------------------

The budget of 1.0 mV sigma, input-referred, is split into 0.3 mV of top-plate charge-injection mismatch, 0.1 mV of opamp offset times the difference in noise gain of the sets (top-plate parasitics of A and B equal within 5 fF) and 0.1 mV of kickback. The sccore block bench gives a top-plate parasitic of 41.0 fF on both sets at tt, and an A-B injection difference of 0.23 mV sigma at the output over three mismatch samples.

Parasitics of the drawn stage
-----------------------------

The figures below are read from the extracted netlists of the opamp and the stage core that ``make extracted`` writes on commit 41d33b5, as the sum of the wiring capacitance from each net to every other net (``python3 -m nerpipe.plates`` for the top plates). They are the same at every corner, and the schematic's estimates stand beside them. The later layout with the quiet nets' shield, the Metal4 plane and the bootstrapped switches' local spines (commit e6435ff) puts 89.44 fF on set A's two top plates and 93.85 fF on set B's, 4.41 fF apart (run D, and a local run of ``signoff run signoff/sccore.toml`` on e6435ff), and 21.7 and 20.7 fF on the gate nodes of the p-side and n-side bootstrapped switches (``make extracted``); the other rows of the table were not read again.

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate
     - Extracted
   * - top plate of set A, p and n side
     - 4 fF each
     - 37.5 and 37.7 fF
   * - top plate of set B, p and n side
     - 4 fF each
     - 39.1 and 38.1 fF
   * - both top plates of set A against set B
     - equal within 5 fF
     - 75.20 and 77.19 fF, 1.99 fF apart
   * - top plate to the other set's bottom plates
     - none
     - at most 0.067 fF from one bottom plate, 0.135 fF from all four
   * - summing node in the stage core, p and n side
     - 6 fF each
     - 12.5 and 13.9 fF
   * - opamp input, p and n side
     - none
     - 12.6 and 13.6 fF
   * - stage output in the stage core, p and n side
     - 10 fF each
     - 95.4 and 92.6 fF
   * - opamp output, p and n side
     - 8 fF each
     - 61.1 and 54.3 fF
   * - first-stage output of the opamp, p and n side
     - 4 fF each
     - 29.7 and 40.4 fF
   * - bottom plates of the sampling capacitors
     - 7 fF each
     - 103 to 116 fF

The top plates and the summing nodes run between a vcm and a vss track in every channel, at twice the track pitch, and their spines are the innermost on each side, on Metal5, where the tracks of other nets cross them two layers apart. The n side mirrors the p side. A femtofarad from another set's bottom plate, or from an output, to a top plate acts as feedback capacitance and lowers the stage gain by about 0.45 %. Such a coupling also changes with the sequence, because the other set's bottom plates follow the output in most phases, sit on the pixel while set A samples it and on vcm while set B is cleared, so these couplings are kept below 0.07 fF from each bottom plate. The array units are drawn upside down, top plate dropped and bottom plate lifted, so that in a channel neither kind of drop crosses the other kind's tracks, and its columns stand 4.2 um apart. The control edges that come only in some phases (set B's clear, set A's pixel sample, the DAC selects) have no measurable coupling to a top plate or a summing node, because their drivers and switches stay out of the channels of the top plates. The wiring of the top plate, the summing node and the opamp input, about 63 fF a side against the 10 fF estimated, lowers the feedback factor in the amplify phase from the 0.41 of the budget to about 0.34, which slows the linear settling by the same ratio.

The opamp's CMFB sense node and both refresh nodes run between vcm and vss tracks too. Its first layout coupled 3.1 fF from outn and 0.5 fF from outp into the sense node, against 31 fF sense capacitors, so about 8 % of the differential output entered the common-mode loop and moved the output common mode by up to 25 mV from phase to phase. The guarded layout couples 0.67 and 0.50 fF.


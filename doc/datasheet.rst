nerpipe datasheet
=================

nerpipe converts a held, correlated-double-sampled pixel level into an 8-bit code every 500 ns. The pixel is sampled by set A in the first half-phase of a conversion, held at gain 1 in the second, and then amplified seven times by sets A and B in turn. Each amplification gives r = 2 r' - d Vref, where d in {-1, 0, +1} comes from two comparators at +Vref/4 and -Vref/4. The eighth bit is binary, decided by the upper comparator with its reference pair moved to vcm. The logic adds the digits with redundant sign digit weights, code = sum of d_i 2^(7-i) + 127 + b8, which is exact to 0.5 LSB for an ideal stage.

The stage core (sccore) holds both capacitor sets and their switches, the opamp is shared by them, and the two comparators and the reference selection (refsel) close the loop. The clock generator derives every phase from ``clk``, and the logic sequences the conversion and corrects the digits.

.. code-block:: text

             vinp/vinn (held pixel)        vrefp vrefn vcm  ibias
                  |                              |    |      |
           +------v------------------------------v----v------v---------+
           | sccore: set A (bootstrapped input)  |  opamp (two-stage,  |
           |         set B, stage switches       |<->  SC CMFB x2)     |
           |         DAC switches, 16 cap_cmim   |                     |
           +-----^--------------^----------------+---------+-----------+
                 | switch       | DAC select           outp/outn
                 | controls     |                          |
           +-----+----+   +-----+-----+   dec_hi   +-------v--------+
     clk ->| clockgen |-->|  refsel   |<-----------| comparator x2   |
           +--+---^---+   | set A/B   |   dec_lo   | +Vref/4 -Vref/4 |
              |   |       | latches   |            +-------^---------+
              |   |       +-----+-----+                    | comp_rst
              |   +-------------|--------------------------+
              v   sample, hold, | decisions A/B
                  last, clear   |
           +--------------------v--+
           | logic (SystemVerilog) |--> code[7:0], valid
           +-----------------------+

Operation
---------

The bench clock has a 100 ns period, and each half is one half-phase (HP). Phase ph1 follows the clock high and ph2 the clock low, each delayed by the clock generator.

.. list-table::
   :header-rows: 1

   * - HP
     - Phase
     - Set A
     - Set B
     - Decision at the end
   * - 1
     - ph1
     - samples the pixel through bootstrapped switches
     - amplifies zero (selection forced to vcm)
     - discarded
   * - 2
     - ph2
     - holds the pixel at gain 1
     - samples
     - d1
   * - 3, 5, 7
     - ph1
     - samples
     - amplifies r1, r3, r5
     - d2, d4, d6
   * - 4, 6, 8
     - ph2
     - amplifies r2, r4, r6
     - samples
     - d3, d5, d7
   * - 9
     - ph1
     - samples
     - amplifies r7
     - b8 (upper comparator at zero)
   * - 10
     - ph2
     - amplifies (discarded)
     - samples vcm (clear)
     - discarded

While ``rst_n`` is low the logic holds ``sample`` and ``clear`` asserted, so set B samples vcm and amplifies zero in every period and no residue can grow before the first conversion. The first conversion starts at the first rising clock edge after ``rst_n`` rises, and its code is valid for one clock period at the start of the next conversion.

Clock generator timing after each clock edge, with the spread over the four corners from benches/block/clockgen_timing.sp (schematic, with the estimated wire loads of clockgen and refsel):

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - Over corners
     - Limit
   * - comparator reset pulse width
     - 1.72 ns
     - 1.38 to 2.35 ns
     - at least 1 ns
   * - decision latched to early phase edge
     - 6.94 ns
     - 5.86 to 8.31 ns
     - at least 4 ns
   * - decision latched to logic clock edge (``clk_logic``)
     - 1.56 ns
     - 1.30 to 1.81 ns
     - after the decision
   * - logic clock edge to early phase edge
     - 5.38 ns
     - 4.56 to 6.67 ns
     - before the early edge
   * - early phase edge (top-plate switches open)
     - 9.6 to 10.0 ns
     - 7.9 to 12.7 ns
     - 6 to 15 ns
   * - early to main phase edge
     - 0.28 ns
     - 0.21 to 0.40 ns
     - main after early
   * - non-overlap of the phases
     - 1.27 ns
     - 0.96 to 1.77 ns
     - at least 0.8 ns

Each delay is a kit rppd resistor into a cap_cmim capacitor, read by one inverter, because poly resistors and MIM capacitors spread less over corners than gate delays. The early phase is the NOR that waits for the other phase to end, the main phase follows it through two inverters, and every set control is one gate from the inverted main phases. The summing-node switches and the reference selects are driven in one stage in sccore and the bottom-plate switches in two, so the top plates open first.

The logic reads set A's decision latch at rising edges of ``clk_logic`` and set B's at falling edges, and changes ``sample``, ``hold``, ``last`` and ``clear`` at the same edges, while the phase that each gates is idle. comp_hi's reference pair follows ``last`` only inside ph1, from 9 to 15 ns after the edge that starts HP9 until 8 to 13 ns after the next edge, so d7 keeps its +Vref/4 threshold and b8 is decided at 0.

Digital interface
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Item
     - Timing
   * - sampling of the pixel
     - set A's top plates open and hold the pixel 9.6 to 10.0 ns after the falling clock edge that ends HP1 (tt)
   * - ``code[7:0]`` and ``valid``
     - change at the rising clock edge that starts the next conversion, 500 ns after the edge that started the sampling conversion
   * - ``valid``
     - high for one clock period (100 ns) after each conversion, and ``code`` holds its value until the next rising edge of ``valid``
   * - first code after reset
     - ``valid`` rises first at the end of the first whole conversion after ``rst_n`` rises
   * - ``rst_n``
     - asserted asynchronously, which sets ``sample`` and ``clear`` and clears ``code`` and ``valid``, and released 1 to 15 ns after a rising edge of ``clk_logic``, the logic's clock, where the flow times its recovery and removal. The clock generator raises ``clk_logic`` 3.3 to 5.5 ns after each rising edge of ``clk`` (4.2 ns at tt), so release it 6.5 to 18.2 ns after a rising edge of ``clk``. These edges come from benches/block/clockgen_timing.sp (``rise_logic_ns``, schematic) at the four corners and the six crossings of the ranges, run one by one with ``bash benches/crossings/run.sh CASE clockgen``
   * - ``code[7:0]`` and ``valid`` settled
     - within 50 ns of the rising edge that changes them (the flow's output budget), for the column readout to take at the next rising edge

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - in
     - held pixel, 0.4 to 0.8 V a side around 0.6 V. Drive them from a settled, buffered source. The figures hold for 2 kOhm a side, and set A switches its Cs and Cf, 220 fF a side and still charged by the previous conversion, onto the pins in HP1, so a passive hold capacitor needs a buffer.
   * - vrefp, vrefn, vcm
     - in
     - references 0.8 V, 0.4 V and 0.6 V from the sensor
   * - ibias
     - in
     - 10 uA into the pin from the sensor's bias generator
   * - clk
     - in
     - 10 MHz clock, 50 % duty cycle
   * - rst_n
     - in
     - asynchronous reset of the logic, active low
   * - code[7:0], valid
     - out
     - result and its strobe, one clock period long
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
   * - opamp
     - NMOS telescopic input with split, degenerated tail, PMOS common-source output with cascoded NMOS sinks, Miller compensation with a nulling resistor, switched-capacitor CMFB with two refresh sets, one recharged in each phase
   * - sccore
     - sets A and B, each Cs = Cf = two 6x6 um cap_cmim units a side, transmission-gate switches with their drivers, two bootstrap circuits driving set A's four input switches
   * - comparator
     - dynamic comparator with a quarter-width reference pair and an SR latch, the reference pair moved to vcm by ``last`` and ph1 (``comp_last`` from clockgen)
   * - refsel
     - a decision latch for each set and the reference selection gates
   * - clockgen
     - RC delays of rppd and cap_cmim each read by one inverter, NOR-gate non-overlap with an RC lock, reset pulse, set controls and ``comp_last``
   * - logic (rtl/)
     - sequencer and correction, cosimulated in ngspice through d_cosim and Verilator

Error and noise model
---------------------

Records as long as a 4096-point spectrum or a ramp through all 256 codes are too long for the transistor converter, so they come from the behavioural model in nerpipe/model.py, whose parameters are fitted to block simulations at the same corner (``make model``, or the ``model`` bench of ``signoff run``). Each set k amplifies its held residue as

   y = G_k x - G_d,k d Vref + o_k

with G, G_d and o fitted to the transistor stage with the comparators as load, in a stage deck of 41 half-phases that drives known digits. The fit is made at speed, so it holds the finite-gain error, and the bench removes the incomplete settling from it (e^(-T/tau), with tau read from the error 10 ns into each large step and its envelope from 15 to 20 ns, the median over the steps). The model then adds each phase's settling error itself, after the settling error model of Gustafsson, *Reconfigurable Analog to Digital Converters for Low Power Wireless Applications* (doctoral thesis, KTH), section 6.4: linear settling, slewing followed by linear settling, or slewing alone, from the step, the 48 ns window, tau and the largest slope of the output. The comparators decide at the thresholds that a comb of held levels finds in the comparator itself, so an offset or a drawing fault of the comparator reaches the model. Noise is drawn for each event from a fixed seed: kT/C of the sampling capacitors (16 cap_cmim units, 220 fF a side) at every sampling, and the stage's output noise from .noise in the hold and amplify configurations. The noise figures are estimates, because ngspice has no periodic noise analysis.

The model is compared with the transistors on the first residue: 16 held inputs across full scale go through the stage deck, and the largest difference between the model's r1 and the stage's is printed as ``model.residue_error_mv``. The ENOB is that of a coherent sine at -1 dBFS, 683 cycles in 4096 points, referred to full scale. It is printed with the nominal parameters and again with the sets pulled apart by three times the specification's sigma limits of the A/B offset and gain differences (1.0 mV and 0.2 %), in all four sign pairs, of which the worst is given.

.. list-table:: Model figures, schematic parameters, run F (the ``model`` bench of ``signoff run signoff/nerpipe.toml``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - largest first-residue difference, model against stage
     - 0.148 mV
     - 0.465 mV
     - 0.162 mV
     - 0.357 mV
   * - comparator thresholds found by the comb
     - +-76.5 mV
     - +-87.3 mV
     - +-80.1 mV
     - +-80.1 mV
   * - time constant of set A / set B / the hold
     - 3.43 / 4.29 / 1.68 ns
     - 4.54 / 5.10 / 2.91 ns
     - 5.56 / 5.18 / 2.32 ns
     - 3.23 / 3.30 / 2.47 ns
   * - noise of a sampling / a hold / an amplification, output rms
     - 0.194 / 0.669 / 0.870 mV
     - 0.178 / 0.747 / 0.912 mV
     - 0.212 / 0.760 / 0.963 mV
     - 0.212 / 0.682 / 0.901 mV
   * - ENOB, nominal
     - 7.517 bits
     - 7.450 bits
     - 7.434 bits
     - 7.498 bits
   * - ENOB, A/B differences at three times the sigma limits, worst sign
     - 7.360 bits
     - 7.295 bits
     - 7.257 bits
     - 7.325 bits
   * - ENOB, A/B differences at three times the sigma measured by the matching bench (0.378 mV, 0.101 %)
     - 7.470 bits
     - 7.410 bits
     - 7.383 bits
     - 7.439 bits

The comb's thresholds lie 13 to 24 mV inside the nominal +-100 mV, closer to zero than the 90 to 99 mV that the block bench benches/block/comparator_threshold.sp reads from a ramp with one decision every 10 ns through 1 kOhm. The comb decides once, from a level held through the stage output's 100 Ohm and 0.4 pF, after a 3 ns reset. What makes the two differ has not been traced. Both lie well inside the 0 to 200 mV that the redundancy corrects.

The noise takes most of the 0.5 bit between the ideal 7.97 bits of an 8-bit quantizer at -1 dBFS and the model's figure. The ENOB row of the specification (7.2 bits at ss_cold and ss_hot) is met. Its stretch of 7.5 bits is met at tt only and missed at ss_cold and ss_hot.

.. figure:: model_transfer.png

   Transfer curve of the model at ss_hot, with the schematic parameters of the single model run ``signoff sim signoff/nerpipe.toml model --corner ss_hot`` on commit 2366bce, which gave the same figures as run F (``make model``).

.. figure:: model_dnl_inl.png

   DNL and INL of all 256 codes at ss_hot, from a noiseless ramp of 1024 steps an LSB through the model, same parameters as above (``make model``). DNL lies within -0.034 to +0.064 LSB and INL within +-0.062 LSB, with no missing code.

.. figure:: model_spectrum.png

   Spectrum of the model at ss_hot, -1 dBFS, 4096 points, noise seed 1, same parameters as above (``make model``).

.. figure:: stage_settling.png

   Differential output of the transistor stage at ss_hot in half-phases 29 to 36 of the model's stage deck, schematic, from the same single run on commit 2366bce (``make model``). The grey lines mark the early phase edges, where each residue is taken.

Results
-------

Every figure below names its run and its source. Run D is the clean-clone CI run on commit fbb2a2c, and run C the one on commit 41d33b5, the first with every bench on the extracted cells. Run F is the clean-clone CI run on commit ac330bb, which gave the same transistor figures as run D and the figures of the model, the logic bench, the reset test and the logic's flow. Rows marked own are the project's rows beside the specification's.

.. list-table:: Rows of the specification and the project's own rows at each corner
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Run
     - Source
   * - Residue own settling error
     - at most 1.5 mV
     - 0.094
     - 0.317
     - 0.311
     - 0.092
     - D
     - schematic
   * - Residue own settling error
     - at most 1.5 mV
     - no value: slow fit 0.234 mV off
     - stopped
     - no value: slow fit 0.431 mV off
     - no value: slow fit 0.580 mV off
     - single runs, 4c75e43
     - extracted
   * - Opamp DC gain, over +-0.2 V a side
     - at least 60 dB
     - 78.5
     - 79.3
     - 75.1
     - 74.4
     - D
     - schematic
   * - Opamp DC gain, over +-0.2 V a side
     - at least 60 dB
     - 77.9
     - 78.7
     - 74.2
     - 73.9
     - C
     - extracted
   * - Phase margin, hold and amplify, on the real stage
     - at least 60 deg
     - 73.5
     - 81.6
     - 79.3
     - 66.5
     - D
     - schematic
   * - CMFB phase margin
     - at least 45 deg
     - 86.4
     - 87.8
     - 85.1
     - 84.3
     - D
     - schematic
   * - First-stage common-mode loop phase margin (own row)
     - at least 45 deg
     - 99.9
     - 98.0
     - 93.9
     - 97.3
     - D
     - schematic
   * - Start-up of the output common mode
     - at most 2 us
     - 0.224
     - 0.324
     - 0.224
     - 0.174
     - D
     - schematic
   * - Set A/B offset difference, sigma of 30 samples, input-referred
     - at most 1.0 mV
     - 0.378
     -
     -
     -
     - D
     - schematic
   * - Set A/B gain difference, sigma of 30 samples
     - at most 0.2 %
     - 0.101
     -
     -
     -
     - D
     - schematic
   * - Whole converter, worst code error of 16 inputs
     - at most 1 LSB
     - 0.492
     - 0.508
     - 0.508
     - 0.508
     - D
     - schematic
   * - Whole converter, worst code error of 16 inputs
     - at most 1 LSB
     - 1.18
     - stopped
     - 13.1
     -
     - single runs, 4c75e43
     - extracted
   * - Whole converter, worst code error of 16 inputs
     - at most 1 LSB
     -
     -
     - 1.18
     -
     - single run, e6435ff
     - extracted
   * - Code right after an over-range input (own row)
     - at most 1 LSB
     - 0.3
     - 0.3
     - 0.3
     - 0.3
     - D
     - schematic
   * - comp_hi's wrong decisions around ``last`` (own row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - D
     - schematic
   * - Power of the analog supply
     - at most 0.8 mW
     - 0.318
     -
     -
     -
     - D
     - schematic
   * - Opamp DC gain in its own configuration (own row of signoff/opamp.toml)
     - at least 72 dB
     - 77.9
     - 78.7
     - 74.2
     - 73.9
     - D
     - extracted
   * - Difference of the top-plate wiring of sets A and B (own row of signoff/sccore.toml)
     - at most 5 fF
     - 4.407
     -
     -
     -
     - D
     - extracted
   * - First-residue difference, model against the transistor stage
     - at most 1.5 mV
     - 0.148
     - 0.465
     - 0.162
     - 0.357
     - F
     - model against schematic
   * - ENOB at -1 dBFS, 4096 points (model)
     - at least 7.2 bits at ss_cold and ss_hot
     - 7.517
     - 7.450
     - 7.434
     - 7.498
     - F
     - model, schematic parameters
   * - ENOB with the A/B differences at three times their sigma limits, worst sign (model)
     -
     - 7.360
     - 7.295
     - 7.257
     - 7.325
     - F
     - model, schematic parameters

.. list-table:: Rows of the logic
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
     - Source
   * - Logic bench failures, 4096 inputs in each of six comparator offset cases
     - 0
     - 0
     - F
     - RTL, Verilator
   * - Output bits unknown after reset
     - 0
     - 0
     - F
     - RTL, Icarus
   * - Routing violations of the logic
     - 0
     - 0
     - F
     - routed logic
   * - Worst setup and hold slack, slow library, 5 % derate
     - at least 0 ns
     - 0.639 ns (hold)
     - F
     - routed logic
   * - Worst setup and hold slack, fast library, 5 % derate
     - at least 0 ns
     - 0.209 ns (hold)
     - F
     - routed logic

The ENOB row is judged at ss_cold and ss_hot, where its stretch of 7.5 bits is missed. The converter's benches simulate the opamp and the stage core from their schematics with estimated wire loads, because on the extracted cells the settling fit, the conversion at ss_hot and the runs at ss_cold are not met yet.

The benches below give these further figures, from the schematic unless a row says extracted, at typical unless a row names another corner. The opamp's unity-gain frequency is read from its differential gain with the whole stage and both comparators as its load, in the amplify configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
   * - opamp GBW with the stage as its load, ss_hot
     - 95.5 MHz extracted (109 MHz on the schematic)
     - benches/stability.sp (``gbw_mhz``), run C of the README (run A for the schematic)
   * - opamp slew rate a side, 0.4 V step a side, ss_hot / tt
     - 91 / 105 V/us
     - benches/block/opamp_settle.sp (``slew_v_per_us``) at ss_hot and tt
   * - opamp input noise at 1 MHz / 10 MHz
     - 56 / 34 nV/sqrt(Hz)
     - benches/block/opamp_noise.sp
   * - comparator thresholds, tt
     - +92.2 mV, -91.8 mV, 0.17 mV with last
     - benches/block/comparator_threshold.sp
   * - comparator offset sigma, six samples
     - 9.7 mV (upper), 6.7 mV (lower), 2.5 mV (last)
     - benches/block/comparator_threshold.sp
   * - wiring on the top plates of set A and set B, extracted
     - 89.44 fF and 93.85 fF (both sides of each set), 4.41 fF apart
     - ``python3 -m nerpipe.plates`` on the extracted stage core (``signoff run signoff/sccore.toml``, clean-clone CI run D, and the same on commit e6435ff)

The input-referred offset of the converter is set by the opamp offset over the stage's noise gain and the top-plate charge injection. Over the 27 mismatch samples of the earlier converter-level matching run (schematic, before the top-plate switch was narrowed) the input-referred offset of set A had a sigma of 5.1 mV, which appears as fixed-pattern noise between columns; the stage bench with known digits has not been read for it yet.

Layout
------

The opamp and the stage core are drawn by one script, layout/stage.py, from the kit's PCells. Devices stand in rows, and every net runs on a Metal3 track in each channel between rows that it uses, with Metal2 drops from the sources and drains below, Metal4 drops from the gates and top plates above, and Metal4 spines at the sides where a net spans several channels. The p-side half of each block is on the left and the n-side half mirrors it on the right. The input pair and its cascodes are single-finger units in common-centroid order, and the sixteen capacitor units of sets A and B form a 4x4 common-centroid array inside a ring of dummy units, each capacitor's two units mirrored through the centre. Both cells pass the kit's DRC with no error and match their schematics in LVS (``signoff run signoff/opamp.toml`` and ``signoff run signoff/sccore.toml``). Their own configurations simulate Magic's capacitance extraction of both cells, with the fingers of each transistor joined (the opamp's DC gain, the top-plate wiring of the sets). The converter's benches still simulate the opamp and the stage core from their schematics with estimated wire loads, as they do the comparators, refsel and clockgen, which are not drawn: on the extracted cells the settling fit, the conversion at ss_hot and the runs at ss_cold are not met yet (doc/failures.rst, signoff/pending). The bottom plates, outputs, references and inputs of the stage core keep a vdd track and a vdd spine between them and the switching nets, and a Metal4 plane of vcm or vss lies under the guarded Metal5 spines of the top plates and summing nodes. The nodes inside each bootstrapped switch join their channels on short Metal4 spines beside its devices.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Width x height
   * - opamp
     - 11,588 um2
     - 83.0 x 139.6 um
   * - sccore
     - 33,462 um2
     - 140.5 x 238.3 um

The areas are the ``opamp.area_um2`` and ``sccore.area_um2`` figures of the clean-clone CI run E (commit 0b8bb16), from the drawn layout.

Area and power
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Power at typical
     - Source
   * - opamp and stage core, drawn
     - 45,050 um2 (11,588 and 33,462 um2)
     - 0.318 mW of the analog supply, with the comparators, refsel and clockgen
     - area from the drawn layout (run E), power from the converter bench (``converter.power_mw``, run D, schematic)
   * - comparators, refsel and clockgen
     - not drawn
     - in the analog supply above
     - schematic
   * - logic
     - 5,004 um2 of standard cells in a block of 136.25 x 136.25 um
     - 0.034 mW
     - routed logic, the flow's typical library with OpenSTA's default switching activity (``flow.area_um2`` and ``flow.power_mw``, run F)

The analog supply and the logic take 0.352 mW together, against the specification's 0.8 mW for the analog supply at typical. The logic runs the kit's stock OpenROAD flow on the ihp-sg13g2 platform with a 10 MHz clock, registers on both edges, and the slow and fast libraries with a 5 % derate (``make flow``, flow/run.sh). Its hold margin is 0.2 ns, because with 0.1 ns a flow run made while the flow was set up (``make flow``, not a CI run) left 0.099 ns of hold slack at the fast library.

.. figure:: layout_opamp.png

   Opamp, drawn from build/layout/opamp.gds by layout/render.py (``make pictures``).

.. figure:: layout_sccore.png

   Stage core, with the switch rows above the capacitor array, drawn the same way.

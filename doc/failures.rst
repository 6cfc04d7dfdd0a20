Design failures
===============

Each entry is a run that failed while the design was made, with its cause and the fix.

Opamp
-----

CMFB on the first-stage loads
   Feeding the switched-capacitor CMFB into the first-stage PMOS loads gave positive feedback, because both stages invert and the capacitive sense does not. The CMFB now drives the output-stage NMOS sinks, and the first stage has its own common-mode amplifier.

Opamp off in the AC bench
   The stability bench settled with both outputs at 0 V, because a plain inductor from output to input tied the input common mode to the output common mode. DC feedback now comes from sources at vcm plus half the differential output, through 1 MH.

Output common-mode offset of 28 mV
   The sink replica used 0.6 um fingers against 4 um in the sinks and ran at a lower Vds. Finger widths are equal, the replica is cascoded and driven from x1p and x1n, and its width was trimmed.

Gain of 70 dB at tt and 66 dB at ss_hot
   NMOS intrinsic gain in this kit is only 15 to 40, even at L = 1 um, so plain sinks limited the second stage. The sinks are cascoded and the first stage runs at a lower current density.

Slew of 57 V/us a side at ss_hot
   Each side gets half the tail current, so slew over GBW is 2 pi over gm/Id. A degenerated split tail of 24 uA raised slew to 82 to 102 V/us, which is still short of 100 V/us at the slow corners.

Gain of 71.8 dB at ff_hot
   With low-corner resistors the resistor-set Vds put the loads and sinks in triode. The bias resistors are larger and the sinks wider.

Negative gain under mismatch
   First-stage loads cross-coupled to both outputs turned mismatch into a differential conductance larger than the stage's own output conductance. The loads are plain current sources, held by a gate-input common-mode amplifier.

Output stage at 114 uA
   The common-mode amplifier left x1 22 to 34 mV low, because its transistors ran at unequal drain voltages. A cascoded diode and a dummy cascoded load equalise them.

CMFB recovery over 1 us
   0.7 pF of sink gate on cmfb against 16 fF refresh capacitors moved it about 2 % a phase. Half of each sink now sits on cmref, and the refresh capacitors are 31 fF, so start-up takes 0.26 to 0.32 us.

Operating point with every CMFB switch open
   With both phases low at t = 0 the CMFB capacitors floated, the operating point failed and ngspice fell back to a transient operating point. The opamp benches hold ph1 high from t = 0.

Singular matrix at zn at ss_hot
   The Miller resistor node had no DC path in the AC bench. The opamp decks set rshunt to 1e12 Ohm.

Phase margin of 47 degrees on the real stage
   With the loop broken inside the stage (sccore and both comparators attached, about 0.45 pF on each output), the hold phase margin was 54.7 degrees at tt and 47.2 at ff_hot with 100 fF Miller capacitors and 9.9 kOhm nulling resistors, against 64.3 on the lumped load of the earlier bench. The first-stage output carries about as much capacitance as the Miller capacitor, so the poles did not split far enough. The Miller capacitors are 152 fF and the resistors 13 kOhm (zero near 90 MHz), which gives 66.5 degrees at ff_hot and 73.5 at tt (stability bench, schematic). The settling error at ss_hot rose from 0.050 to 0.336 mV with the slower loop.

Comparator latches at mid-rail in the AC bench
   The operating point of the stability bench left both comparator latches at mid-rail, where their input devices load the outputs as no decided comparator does, and .nodeset was ignored under gmin stepping. The bench holds one latch node of each comparator at 0 V through 1 MH, as after a decision.

CMFB margin read as 442 degrees
   With cmfb held for the loop break, a second common-mode loop through the summing nodes and the input pair starts the loop gain negative, and the phase read from 0 degrees gave 442. The loop is stable (one open-loop pole in the right half-plane, one encirclement). Each phase is now read from its low-frequency end, and the sweep starts at 100 kHz, because below about 30 kHz the 1 MH DC paths bend the loop gain.

Capacitor sets and switches
---------------------------

Mid-rail transmission gate at L = 0.13 um
   It measured 52 kOhm um at 0.6 V at ss_cold, because both devices sit at threshold. Mid-rail switches use L = 0.25 to 0.3 um (about 15 kOhm um), and every RC is checked at ss_cold.

Bootstrap capacitor bottom at -0.29 V
   The bottom floated at turn-on while the top shared charge with the gate, which put 1.46 V on one device. The bottom clamp now releases about 0.4 ns late through a slow pull-down and engages at once at turn-off.

Clamp node kicked by control edges
   The long-L pull-down's gate-channel capacitance kicked the clamp node to -0.25 V and +1.3 V. A short switching device now sits in series with a long device whose gate is on vdd.

Settled residue bent by the top-plate switch
   At ss_cold the slow settling run missed the three-parameter residue model by up to 0.66 mV in the phases with digit 0, with the sign of the input, and the fitted gains came out 2.003 to 2.004. A stage deck driven from sources, with the digits set by hand, showed that the departure follows the sampled input alone (0.0105 x near zero, levelling off at 1.3 mV beyond 120 mV), whatever the digit, and vanished when either the top-plate switch or the output switch was made ideal. The channel charge of the 10 um top-plate switch splits at turn-off through the output switch, whose resistance follows the signal at ss_cold. The top-plate switch is now 1.8 um with L = 0.3 um (6.6 kOhm at ss_cold, a 2.3 ns sampling time constant), the output-switch PMOS is twice its NMOS (at most 1.0 kOhm over 0.35 to 0.85 V at ss_cold), and the largest residual of the slow fit at ss_cold is 0.05 mV.

Carry from the reference switches
   With the switch fix in place the slow fit still missed by 0.16 mV at tt and 0.28 mV at ff_hot, and the misses followed the digit of the phase before. The reference switches of the set that amplified before leave charge on the shared summing node when that set lets go of it. The charge vanished with ideal reference switches and did not change without the comparators. It moves every digit's weight alike, as a reference lower by half of it would, so it costs gain and no linearity. The settling and matching fits carry it as a fourth term, c times the previous digit (0.02 mV at ss_cold to 0.19 mV at ff_hot), and their largest residuals drop to 0.002 to 0.058 mV.

Output switch RC of 0.49 ns at ss_cold
   Five switches on each bottom node add 56 fF, so 6 um output switches were too small. The output switches are a separate 10 um cell, and the reference switches stay at 6 um.

Summing-node parasitic of 50 fF
   Most of it was the channel of a 3/3 um summing switch. An NMOS-heavy 3/1 um switch, 5 kOhm at ss_cold, brought it to 41 fF.

Common-mode step of -31 mV on the top plate
   An NMOS-heavy vcm switch (12/4 um) injected unequal charge. Equal 10/10 um widths leave -16 mV at tt, equal on both sets.

Measurement sources that broke the operating point
   ``.meas ... par('10m/i(V)')`` created behavioural sources that blew up at the operating point. The arithmetic moved to ``let`` inside ``.control``.

Transient operating points in the switch bench
   At the crossings ff_cold, fs, ss_hot_bcs and ff_cold_wcs, and at ss_cold, sccore_switches.sp reached its operating points only through ngspice's fallback to a transient operating point (7 to 22 of them), and a run took up to 100,281 Newton iterations against 6,310 at tt. The switch nodes float between their on-resistance sweeps. A 1 TOhm shunt on every node gave the same figures with 10 fallbacks and 22,837 iterations at ff_cold; ss_cold still falls back 18 times. The bench carries the shunt, and the floating nodes still lack .nodeset values.

Converter decks
---------------

Operating point of the whole converter
   Gmin and source stepping failed on the whole converter and ngspice fell back to a transient operating point, which cost minutes and left the latches in arbitrary states. The converter decks now start with ``uic`` from the .ic values of the CMFB and summing nodes, and the reset period lets the bias settle.

Relaxed absolute tolerances
   Relaxing vntol, abstol and chgtol shortened the runs, but a 1.1 us converter run then stopped with "timestep too small" at a comparator decision, where the same run with the default absolute tolerances went through. The decks keep the defaults with reltol = 1e-3.

Zero rows after linearize
   ``linearize`` wrote zeros for the last 20 ns of a run, which looked like a code and a sampling edge. The decks write the simulator's own time points.

Comparators, reference selection and clock generator
----------------------------------------------------

Comparator hysteresis
   A NAND SR latch directly on the StrongARM nodes moved the thresholds by 3 to 31 mV in the direction of the input ramp, because the NAND input capacitance depends on the held state. An inverter on each of dp and dn now drives a NOR SR latch, and the zero threshold reads 0.17 mV.

Comparator threshold off over corners
   With 0.25 um units the threshold read 85 to 91 mV and with 0.13 um 105 to 128 mV, because the reference pair, 0.4 V apart, leaves its square-law region. Units of L = 0.18 um give 90 to 99 mV at every corner.

Comparator offset of 9 to 13 mV sigma
   With 0.5 um units the reference unit's mismatch was scaled by its large overdrive. Units are 1 um wide (9.7 fF of input), and the tail was cut to 1 um because a wider tail lowered the threshold to 78 mV.

Non-overlap of 0.56 ns
   The feedback delay of the non-overlap loop was a bare long-channel inverter. A delay stage loaded by a MOS capacitor gives 1.24 to 2.08 ns over corners.

Timestep too small at the comparator decision
   The converter deck stopped with "timestep too small" 3 to 4 ns after a clock edge at ss_hot (and the start-up deck at ss_cold), where the comparators decide and the decision latches of set A or B follow them into the adc_bridge of the logic. The same deck without the cosimulated logic ran through, and so did the same deck with the bridge's input delay raised from 0.1 ns to 1 ns or with an RC filter ahead of the bridge. The bridge now has 1 ns of input delay, which stands for the logic's input buffer; the logic clock still comes 2.5 ns before the early phase edge at every corner.

Every converter deck ran twice
   Batch mode runs the netlist's analysis again after the control section, so the converter and start-up decks took twice their time. Both decks now end their control section with ``quit``.

Truncation tolerance and XSPICE
   XSPICE cuts the truncation tolerance to 1 when a circuit holds code models. Restoring 7 with ``set xtrtol`` halved the run time but stopped the converter with "timestep too small" at the bootstrap switches' turn-off, so the default stays.

Comparator nodes without wiring capacitance
   The "timestep too small" stops at comparator decisions came back with the 1 ns bridge delay, in the start-up deck at ss_cold (1.88 us), the converter deck at ss_hot (8.58 us) and ff_hot (1.68 us), the settling deck at ff_hot and matching sample 17. Both runs tried went through their failure points once 0.5 to 1 fF of estimated wiring was put on the comparator's regenerating nodes (dp, dn, xp, xn, tail, sp, sn), which the schematic lacked. The comparator cell now carries that wiring.


Logic inputs without load
   With the comparator wiring in place the converter deck still stopped at ss_hot, 1.528 us into the run and 3 ns after a clock edge. The nets from the analog top to the logic (clk_logic and the four decision latch outputs) carried nothing but their drivers' drains, although refsel and clockgen were sized for 15 fF and 10 fF, so they switched in picoseconds into the adc_bridge inputs. The same deck with those loads in the bench ran through the failure point (run to 1.55 us at ss_hot), and the deck without them stopped at the same instant. dut.spice now loads the five nets.

Truncation tolerance with the comparator wiring
   With the wiring in the comparator, ``.option xtrtol`` of 2, 3 and 7 still stopped the converter deck with "timestep too small" at a comparator decision (27.5 ns, 28 ns and 0.43 us into the run), and method=trap stopped at 78 ns. abstol=1e-10 with vntol=1e-5 ran through but saved only 5 % of the time. Each 1.5 us run at tt took 6 to 7 ms an iteration and 3.7 iterations a time point, and nine time points in ten fall in the 15 ns after a clock edge, where the switches and their drivers turn. The default tolerances stay.

Timestep too small at comparator decisions, the cause
   Even with the comparator wiring and the logic loads, runs still stopped: the converter at ss_hot (1.078 us), ss_cold (9.58 us) and ff_hot (7.88 us), and the start-up deck at ss_cold during the supply ramp (78.7 ns), each "cause unrecorded", which is the truncation estimate and not Newton. Raising itl4 to 40 changed nothing, and loosening the truncation estimate (xtrtol 7 or chgtol 1e-13 at reltol 1e-3) stopped runs earlier. The start-up case stopped in the same way without the logic once the truncation tolerance was 1, and named the input node, where an off bootstrapped switch's two sides cross. With reltol 1e-4 the points converge tightly enough for the truncation estimate to hold; with xtrtol 7 beside it the truncation control is as tight as before, and the first 1.5 us at tt take 15 % longer (506 s against 439 s). Both decks now use reltol 1e-4 and xtrtol 7, and the ss_hot run went through 1.078 us.

   After +0.42 V the next conversion (-0.39 V) missed by 117 LSB. The sink replica's PMOS were driven by x1p and x1n in parallel, so a saturated stage (x1p at 0.14 V) raised the sum of their currents and cmref went to 0.9 V; the switched-capacitor CMFB, which takes cmref as its level, carried that into cmfb (0.53 V against 0.33 V). When set B took the loop in HP1 every sink pulled hard, both outputs fell to 0 V, the summing nodes followed through the feedback capacitors, the input pair's tails left saturation and the first stage lost its pull-down, so the output PMOS stayed off. The replica now senses x1 with two crossed series pairs of PMOS, whose sum is even in x1p - x1n and falls when one side saturates.

Output common mode off by 20 mV with a fixed replica
   A first fix biased the replica at vbp, the level at which the first stage holds x1. It cured the over-range case, but the output common mode then sat 19.8 mV high at ss_cold, 18.4 mV at ss_hot and 8.6 mV at ff_hot (opamp_gain bench), against 0.5 mV with the replica on x1, and the start-up deck read 15 to 26 mV at ss_cold. The first stage holds x1 only to within its own loop gain, and the replica no longer followed it. The crossed series pairs follow x1 again; at 1/13 of the output stage they give 0.1, 4.5, 1.9 and 6.0 mV at tt, ss_cold, ss_hot and ff_hot.

Phase margin of 61 degrees at ff_hot
   The crossed series pairs, at 1/6.5 of the output stage with 4.4 um devices, put 8.8 um of gate on each x1 node against 2 um before, and the hold phase margin fell from 63.5 to 61.0 degrees at ff_hot. The replica now runs at 1/13 (2.3 um devices, trimmed for an output common mode within 6 mV at every corner), and the nulling resistor grew from 7.8 to 9.9 kOhm, which moves the zero from about 250 to 190 MHz. The margin is 64.3 degrees at ff_hot and 71.0 at tt (stability bench, schematic).

Start-up read missed its last edge
   The start-up deck read the common mode at every edge up to 2.45 us but not at 2.474 us, so a run whose last reading was 25 mV off still printed 1.974 us. The loop now reads up to the last edge of the run, and a reading outside 20 mV there fails the row.

Matching fit without enough distinct digits
   Two of 30 mismatch samples gave no figure, because their set A digits came out too alike to fit gain, DAC and offset from one conversion. The held input of +0.3311 V puts r4 2.4 mV and r2 24 mV from a comparator threshold, so a comparator offset of a few millivolts changes the digits that follow. An input of +0.388 V, 64 mV from every threshold, did worse (11 of 30), because near full scale the residue's fixed point at +Vref lies within the stage offsets and the residues ran to the rail. The input is back at +0.3311 V, and the rows stay open until the bench fits from a second conversion.

comp_hi's threshold moved before d7
   With ``last`` on comp_hi's reference switches, a ``last`` that rises on the HP9 clock edge moves the threshold while d7 is decided, and d7 came out 1 for a residue of +60 mV (bench ``last_threshold`` on a copy, tt). clockgen now gives comp_hi ``last`` AND ph1, which rises about 12 ns after the edge.

Operating point of the RC clock generator at ss_cold
   With a NAND in the lock path of the RC clock generator, last_threshold and the clockgen timing bench stopped at ss_cold with "timestep too small". The DC solution was unstable: plain Newton failed, gmin stepping converged only sometimes, and a 4 % change of one resistor decided between pass and fail. The lock is a plain inverter now, which fixed last_threshold, and the timing bench sets the comparator and refsel latches with .nodeset lines.

Events in sequence after the RC delays
   Replacing the MOS-loaded delay chain with rppd and cap_cmim ramps saved only 8 % of the converter's Newton iterations, because the switching events still followed one another: about 11 gate levels in the phase edges, a 2 ns non-overlap and a second slow edge where the lock ramp crossed its threshold. Fewer gate levels, a lock ramp emptied at once by an NMOS on the early phase and one-stage drivers for the summing switches and selects brought the saving to 21 % (doc/attempts.rst).

Timestep too small with the RC clock generator
   The first CI run of the RC clock generator stopped the converter at ss_cold 577 ns into the run and the start-up deck at tt during the supply ramp, each with "timestep too small", cause unrecorded, which is the truncation estimate. The one-stage drivers then joined each control to its NMOS gates through a 2 Ohm rsil link, a pole near 0.1 ps; without the link the start-up deck ran through, but the converter at ss_cold stopped at 77 ns, 2.2 ns after a clock edge, where a comparator begins to evaluate. The link is gone (the control drives the NMOS gates itself), and the decks give back only part of the truncation tolerance that XSPICE takes away (xtrtol 3 in place of 7). The first microsecond of the converter at ss_cold then ran through with 45,142 Newton iterations, against 59,579 with xtrtol 1 and 68,890 with reltol 1e-5. The start-up deck printed 0.024 us for the run that stopped, because every reading after the stop failed and left no reading outside 20 mV; it now fails when the run ends short.

Over-range deck stopped at ss_cold
   With xtrtol 3 the over-range deck stopped at ss_cold 227 ns into the run, 2.3 ns after a falling clock edge where a comparator begins to evaluate, with "timestep too small", cause unrecorded, while the converter deck with the same cells and settings ran through the same instant. The two decks differ only in the held pixel, here +0.42 V from the start. The first 0.6 us ran through with xtrtol 2 (32,170 Newton iterations), xtrtol 1 (38,179) and reltol 1e-5 (54,179). The over-range deck now sets xtrtol 2.

Converter deck stopped at ss_cold with the larger Miller capacitors
   In the clean-clone CI run on commit 9cac636, with the 152 fF Miller capacitors and the wire loads of clockgen and refsel, the converter deck stopped at ss_cold 2.877 us into the run, 2.2 ns after a clock edge where a comparator begins to evaluate, with "timestep too small", cause unrecorded, the failure that the over-range deck met before. The deck's progress loop then resumed from the start, so its later output was void, and signoff voided the run on the ngspice error. The converter deck now carries its own start state and sets xtrtol 2, as the over-range deck does. With xtrtol 2, and with xtrtol 1, the first 3.0 us at ss_cold ran through (``signoff sim signoff/nerpipe.toml converter --corner ss_cold`` on a copy, stopped there for lack of time), and the loop now quits when a run ends short of its mark, because ``resume`` after an abort started the run again from zero.

Settling deck counted without its fast run
   The settling deck printed ``rusage`` once, after the slow run, but ``reset`` between the two runs clears ngspice's counts, so the budget counted only the slow run (about 85,000 iterations a corner) and never the fast one. The deck now prints the counts before the reset and at its end, and the budget script sums one print for each block between resets and fails a log with more or fewer prints than that.

Settling deck over its count with five inputs at speed
   Converting the fit inputs and three inputs of largest step at speed took 250,201 Newton iterations at ss_cold, over the 250,000 a run. A 2 ns cap on the fast run's step instead stopped ss_cold with "timestep too small" at 227 ns, the first comparator decision. One input just past +Vref/4 now gives both the +Vref/4 step and an r7 just above zero, so the fast run converts four inputs (222,703 iterations at ss_cold).

Gain deck passed a negative segment
   opamp_gain exited 0 with no figure when a segment gain was negative, because ngspice refuses db() of it and goes on. The deck now checks the smallest segment gain and ends with ``quit 1`` when it is zero or below.

Matching bench
--------------

Matching bench started with uic
   The stage-level matching bench first started with ``uic`` like the converter decks. The output common mode then sat near 1.15 V for the first 300 ns, and the fitted gains moved by 0.25 % between runs. Under ``uic`` the internal nodes of the transistors and of cap_cmim start at 0 V, where .ic cannot reach them, so the CMFB net (sense capacitors and about 0.5 pF of sink gate) lost its charge, and only the switched-capacitor refresh restored it over many phases. The bench now takes an operating point with the .ic values held, which costs about 210 iterations and starts the common mode at 0.600 to 0.607 V.

Set controls on the phase edges
   Moving the set controls and DAC selects of the matching bench onto the main phase edges, without the 0.2 ns lag that the clock generator's gates give them, cut a nominal run from 15,765 to 13,913 Newton iterations, but set B's fit residual grew from 0.076 to 0.389 mV in the two phases with digit +1, which run while set A samples the pixel. The bench keeps the lag of the clock generator.

Layout
------

Phase margin of 59.7 deg on the first extracted opamp
   The stability bench at ff_hot, with the first extracted opamp and the schematic stage core, gave 59.7 deg in the hold configuration against 66.5 deg on the schematic. The first-stage outputs carried 34 and 44 fF of wiring in place of the 4 fF estimated, and the outputs 53 and 48 fF, because the nulling resistors and the Miller capacitors sat at the far end of the block from the output stage, so the tracks of x1p, x1n, outp and outn spanned nearly its whole height. The resistors and the Miller capacitors now lie between the input pair and the sink rows, which gave 60.6 deg. With the extracted stage core as well, whose top-plate wiring lowers the feedback factor, the margin is 63.1 deg (``signoff sim signoff/nerpipe.toml stability --corner ff_hot``).

Top plates of set A 6.8 fF above set B
   The first whole stage core gave 126.3 fF of wiring on set A's top plates against 119.5 fF on set B's, over the 5 fF of the own row top_plate_match. The layout script ordered each channel's tracks by name, so ta_p ran beside sump and a bottom plate of set B, while tb_p ran beside vss and vcm. The channels now take an explicit track order, with one top plate of each set at either edge, and the array holds the p-side capacitors in its outer rows and the n-side ones in its inner rows, so each top plate has tracks in two channels instead of four. Set A reads 84.75 fF and set B 84.32 fF, and each top plate carries a third less.

Set A's gain of 1.81 on the first extracted stage
   The matching bench on the first extracted stage core (``signoff sim signoff/nerpipe.toml matching --corner tt``) fitted set A with a gain of 1.81 and a DAC gain of 0.87, and every sample failed its 0.1 mV fit check. The top plates coupled 3 to 11 fF to the bottom plates of the other set and to their own feedback capacitors' bottom plates, on one side only, because their tracks lay next to bottom-plate tracks and their spines next to bottom-plate spines. A femtofarad from a node that follows the output into a summing node acts as feedback capacitance. The top plates and the summing nodes now run between a vcm and a vss track in every channel, at twice the track pitch, with their spines outermost at 2 um pitch. The matching samples then fitted gains of 1.987 and 1.997 but still missed the fit check by 0.5 to 0.8 mV, and the settling bench at ss_cold showed errors of 1.5 mV in HP10, where set B's clear moves its bottom plates while set A amplifies. The drops of the array's bottom plates still crossed the top-plate tracks, about 0.26 fF for each top plate. The array units are now drawn upside down, top plate dropped and bottom plate lifted, with the two drops 3 um apart, so that neither crosses the other's tracks, and no coupling from another set's bottom plate to a top plate exceeds 0.16 fF.

Fit residual of 0.3 mV on the nominal extracted stage
   With those couplings gone, the matching bench without mismatch still fitted set A's amplification during set B's clear 0.33 mV off, and slowing its clock by half changed nothing, so the cause was not settling. The driver of set B's clear sat among the top-plate switches, and its true output coupled 0.03 fF to the p-side top plate while its complement coupled to the n side, so the clear's edge put a differential charge on the summing node as set A began to amplify. The summing nodes' spines were also not mirrored, which left 1.3 fF between the sides. The clear's driver and switches now stand with set B's bottom-plate switches, the guarded spines are innermost and mirrored on Metal5, and the array's columns are 4.2 um apart, which brought the worst residual of the nominal stage to 0.096 mV (``signoff sim signoff/nerpipe.toml matching --corner tt --samples 0``).

Output common mode moving with the differential output
   With mismatch, 18 of the 30 matching samples still missed the fit check, by 0.14 to 0.23 mV. A run of the nominal bench that saved the common modes showed the output common mode at the read moving between -1 and +26 mV from phase to phase, against 2.5 to 4.4 mV on the schematic. In the opamp's layout the CMFB sense node coupled 3.1 fF to outn and 0.5 fF to outp, and each refresh node 8 fF to one refresh plate and 0.4 fF to the other, because their spines stood beside the spines of one side only. About 8 % of the differential output thus reached the common-mode loop, and every difference between the sides, mismatch included, turned that common-mode step into offset. The sense and refresh nodes are now guarded like the top plates, and the nominal residual fell to 0.058 mV.

Extracted netlists twice as slow
   opamp_gain at ff_hot took 43 s on the extracted opamp against 21 s on the schematic, with 24,546 Newton iterations against 21,215. Magic extracts every finger as a device of its own, so the opamp had 206 devices in place of 86. The project now joins parallel fingers into one device with ng set (nerpipe/fingers.py) and simulates that netlist through the configurations' ``extracted`` key. It matches the schematic in LVS, keeps every wiring capacitor, and ran opamp_gain in 16.6 s with the same count.

Notched wells and short strips in the first layouts
   The first rows failed DRC on NW.b, where a merged well took the height of its first device and taller PMOS wells stood out 0.6 um apart, and on M1.d, where a strip of a 0.15 um or 0.3 um wide transistor had 0.063 um2 of Metal1. A tap at the start of each run of wells now takes the row's height, set 1 um in at the end of a well so that its buried layer does not notch the one that the deck generates, and short strips are lengthened to 0.45 um.

Extracted stage in the whole sign-off
   The clean-clone CI run on commit 41d33b5, the first with every bench on the extracted opamp and stage core, ended SIGNOFF FAIL. These items failed:

   - conversion: 1.988 LSB at tt, 14.1 LSB at ss_hot (one input, -0.3512 V, gave code 1 against 15.12) and 1.116 LSB at ff_hot. At tt every code but the last lies 0.5 to 2 LSB high, an offset of about one LSB. The nominal matching bench fits output offsets of -2.8 mV for set A and +2.8 mV for set B, against 0.0 mV on the schematic, so the layout's differences between the p and n sides are the first suspect.
   - the converter and the settling deck at ss_cold stopped with "timestep too small", at 4.777 us and 5.752 us.
   - overrange_recovery: 17.3 LSB at ss_cold and 1.3 LSB at tt. The input of -0.39 V after +0.42 V came out as code 20 against 2.70 at ss_cold.
   - residue_settling: at tt, ss_hot and ff_hot the slow record no longer fits the three-parameter model within 0.1 mV. Set B's amplification of zero in HP1, after its clear, lies 1.8 to 2.7 mV off its fit, and set B's gain is fitted near 1.993 against set A's 2.000. At ss_hot set A's hold in HP2 was 4.1 mV off for the +0.3311 V input.
   - ab_offset and ab_gain: 12 of the 30 samples missed the fit check, by 0.10 to 0.20 mV, mostly in set B's amplification just before its clear. On sample 1, deleting every coupling between a top plate and the other set's bottom plates from the extracted netlist brought set A's worst residual from 0.101 to 0.028 mV but left set B's at 0.19 mV, and deleting every coupling from the clock nets to the top plates and summing nodes changed nothing more. With the schematic opamp in place of the extracted one, and so with other mismatch draws for the opamp, sample 1 passed at 0.079 mV.

   The stability, start-up, gain and last-threshold rows held at every corner (phase margin 71.0/79.3/75.7/63.4 deg at tt/ss_cold/ss_hot/ff_hot), and the Miller fault was caught on the extracted layout.

   Two settling runs at tt split the cause between the cells (``signoff sim signoff/nerpipe.toml settling --corner tt`` on copies in which one cell was simulated from its schematic, without wire estimates). With the extracted opamp and the schematic stage core the fits gave output offsets of -0.03 and -0.04 mV and residuals up to 0.13 mV. With the schematic opamp and the extracted stage core they gave +3.2 and +2.7 mV, and set B's HP1 lay 2.7 mV off its fit, as in run C. The offsets and the error after the clear therefore come from the drawn stage core.
   Two more runs on the extracted stage core, again with the schematic opamp, narrowed it further. Magic's own netlist, with every finger a device of its own, gave the same offsets (+3.1 and +2.5 mV) and the same error in HP1 (2.6 mV), so the joining of fingers is not the cause. The project's netlist with every coupling capacitor replaced by half its value from each of its two nets to vss gave offsets of -0.05 and -0.01 mV, gains of 1.9996 and 2.0002 and residuals below 0.04 mV. The couplings between nets of the stage core, not the load that they add, make the offsets and the error after the clear. A last run that replaced only the 1,011 couplings that touch a control net (the phases, the set controls, the DAC selects and the bootstrap nodes) in the same way gave offsets of -0.05 and -0.02 mV and set B's HP1 within 0.09 mV, with set A's amplification during the clear still 0.15 mV off. Replacing instead the 58 couplings between bottom plates, outputs, references and inputs left the offsets at +3.1 and +2.1 mV. The edges of the control nets, coupled unequally into the two sides of the stage core, make the offsets and set B's error after its clear. Which control couplings do it is not found yet.

   Which couplings they were was found with four nominal matching runs on copies, each with one class of the stage core's couplings to the control nets (phases, set controls, DAC selects, bootstrap nodes) replaced by halves to vss (``signoff sim signoff/nerpipe.toml matching --corner tt --samples 0``, after the plane below was drawn). With the couplings to the bottom plates replaced, the offset difference of the sets fell from -2.23 to -0.20 mV; with those to the top plates and summing nodes it stayed at -2.42 mV, with those to the outputs, references and inputs at -1.93 mV, and with those to the bootstrap nodes at -2.22 mV. The bottom plates' tracks and spines ran beside those of the switching nets: sa_p's track ran 44 um beside a_cfo_bar's (10.5 fF), fa_n's beside b_clr_bar's (6.0 fF), and, with the spines ordered by name, sa_p's spine stood beside ph2e_buf's and sa_n's beside ph1e_buf's (about 2 fF each). An edge of a top-plate switch's driver thus kicked one bottom plate of a pair just as its set sampled. A smaller part came from the phase drivers' Metal3 tracks, which crossed the guarded Metal5 spines on the side of their own spine only, 0.05 to 0.1 fF a top plate.

   The fix (commit 4c75e43) makes the bottom plates, outputs, references and inputs quiet nets. Their tracks follow the guard tracks in every channel, a vdd track separates them from the tracks of the switching nets, and a vdd spine stands between their spines and the switching spines on each side. A Metal4 plane of the side's guard net lies under the guarded Metal5 spines. The couplings of a bottom plate to the switching nets fell from 16.5 and 9.9 fF (sa_p, sa_n) to 2.9 and 2.6 fF, and those of the two top plates of a set to them are now equal within 0.04 fF. The nominal matching bench fits output offsets of -0.52 and -0.37 mV (difference -0.075 mV) with a largest residual of 0.030 mV. DRC and LVS of both cells pass.

   On the extracted cells of that commit these items are still not met, so the converter's benches simulate the schematic cells with their estimated wire loads again (``make wired``), and the drawn cells are judged in signoff/opamp.toml and signoff/sccore.toml (runs with ``signoff sim`` at one corner each, on 8 cores shared):

   - settling: the slow record misses its 0.1 mV fit at tt (set A's gain 1.99991, set B's 1.98896, residuals 0.180 and 0.234 mV), ff_hot (set B's zero amplification after its clear 0.580 mV off) and ss_hot (set B 0.431 mV). With every coupling of the stage core to a control net replaced by halves to vss, the slow record at tt still fitted set B with a residual of 0.220 mV, so those couplings no longer explain it. At ss_hot set A's first hold of the fast record was 10.2 mV off.
   - conversion: 1.18 LSB at tt and 13.1 LSB at ss_hot, where the second input, -0.3512 V, gave code 2 against 15.12. At both corners +0.399 V gave code 254 against 255.18.
   - the bootstrapped switches' gate nodes carry 62 to 63 fF of wiring, against 2 fF estimated, 28 fF of it to the switch's own mid node and 21 fF to its clamp node, beside a 150 fF bootstrap capacitor. Their gate drive is therefore about a quarter lower than on the schematic, which is the first suspect for the errors at ss_hot.
   - at ss_cold the converter, over-range and settling decks stop with "timestep too small" 2.2 ns after a falling clock edge (converter 4.677 us, over-range 1.077 us, settling 2.752 us into the slow record), where the clock generator's reset ramp crosses its inverter and the comparators start to evaluate. Runs of the slow record alone to 6 us at ss_cold (ngspice on a copy of the deck) stopped with the extracted stage core and the schematic opamp (3.752 us) and ran through with the schematic stage core and the extracted opamp. They also ran through when the stage core's couplings to the outputs were replaced by halves to vss, and when only the outputs' couplings to the bottom plates, or only those to the supplies (five capacitors), were; they stopped at other falling edges (0.752 to 5.752 us) when only the outputs' couplings to the references or to the control nets, or all couplings to the control nets or the bootstrap nodes, were. So small a change decides the stop that its cause lies in that event, not in one coupling. 0.01 fF on every node (``.option cshunt=1e-17``) let the slow record through 4 us, but the converter deck with it stopped at 0.777 us and the over-range deck ended 22.3 LSB off, so the option was not kept.

   The bootstrapped switches' inner nodes now join their channels on short Metal4 spines beside their devices (commit e6435ff), which took the gate node's wiring from 63 to 22 fF. A fast settling record at ss_hot cut to 0.9 us, run once with the gate node's couplings (all but the one to the capacitor's top plate) deleted and once with the new layout, put set A's first hold at +330.89 mV for +331.10 mV in both, against +341.25 mV before. The converter at ss_hot then gave 1.18 LSB, against 13.1 LSB before; +0.399 V still gives code 254 against 255.18, as at tt. Set B's gain in the slow record is still 1.989 at tt and 1.990 at ss_hot.

   Runs of the slow settling record alone at tt (ngspice on copies of the deck, layout of commit e6435ff) split set B's gain between the cells. With both cells extracted it was 1.98889. It was 1.99115 with the schematic opamp and 1.99886 with the schematic stage core, so the stage core takes it. With every coupling of the stage core replaced by halves to vss it was 1.99897. On the schematic opamp, replacing one class at a time left it between 1.991 and 1.994: the couplings of the top plates and summing nodes to any net, those among bottom plates, those of bottom plates to outputs, references and inputs, and those of the top plates to vcm. Replacing all couplings to the control nets had given 1.99791 on the layout of commit 4c75e43. With the extracted opamp, set B's fit also left 0.12 to 0.13 mV at its largest inputs even when the stage core was schematic or had no couplings.


Delayed main phase and the settling deck at ss_cold
   On the drawn stage core the sampling set's top-plate switch opened after the other set's summing switch, so a design on branch drawn-stage (commit e824955) delayed the main phase about 0.8 ns after the early phase in clockgen, and the set controls and refsel's selects a further 0.6 ns. Its clean-clone CI run stopped the settling deck at ss_cold on the schematic cells with "timestep too small" at 2.252 us into the slow record, about 2.3 ns after a falling clock edge, where the comparator reset ends. That is the event in which the extracted cells stopped before: a Newton divergence through comp_lo's output latch and refsel's open set A latch, after which the PSP model returns NaN (found on the extracted cells of commit 30455e1 with the floating-point trap under gdb). The other settling runs of that CI gave 0.119, 0.468 and 0.0996 mV at tt, ss_hot and ff_hot before it was stopped. The main line keeps the design of run F until the divergence is mended at its cause.

Model
-----

Settling error counted twice
   The first model took each set's gain, DAC gain and offset from the stage deck at speed and then added the incomplete-settling error of the Gustafsson model on top. An amplification starts from the output that the set sampled, so its linear settling error is linear in the input and the digit, and the fit at speed already holds it. The model bench now removes e^(-T/tau) from the fitted values (tau from the ratio of the errors at 10 and 15 ns, later the error's envelope from 15 to 20 ns, because the hold rings at ff_hot) and hands the model the settled gain, DAC gain and offset, so each step's settling error is added once. The first-residue error at ss_hot is 0.162 mV after the fix (``signoff sim signoff/nerpipe.toml model --corner ss_hot``, schematic).

Comparator reference pair as wide as its input pair
   The planted fault that draws each comparator's reference pair 4 um wide, as wide as the input pair, was expected to move the thresholds near +-Vref and so to fail the ENOB row. On the schematic the comparator comb of the model bench put the thresholds at +-128.1 mV at tt (+-76.5 mV without the fault) and +-133.5 mV at ss_hot, so the dynamic comparator does not weigh its reference pair against its input pair in proportion to their widths. Which effect limits it (the device at refn = 0.4 V near cut-off, or the compressed current of the device at 0.8 V) has not been traced. Thresholds of +-133.5 mV lie inside the 0 to Vref/2 = 200 mV that the 1.5-bit redundancy corrects, so the model's ENOB at ss_hot was 7.4388 bits with the fault against 7.434 without (``signoff sim signoff/nerpipe.toml model --corner ss_hot,tt`` on a copy with the patch applied), and the fault is not caught. The clean-clone CI run F gave the same at ss_hot and +-113.1 mV with 7.460 bits at ss_cold. The fault stays in the configuration as a listed miss (signoff/pending), because no honest change of the model or the design makes these thresholds cost ENOB.

Logic flow
----------

Both slacks read as zero
   The first timing script of the routed logic wrote 0.0000 for the worst setup and hold slack at every corner, which the slack rows would have passed. It called OpenSTA's internal ``sta::worst_slack_cmd``, which returns seconds, so four decimals printed 4.5 ns as zero. The script now calls ``sta::worst_slack -max`` and ``-min``, and the parser fails on a corner whose slack is missing, not a number or unbounded.

Hold time constant at ff_hot
   The first model bench stopped at ff_hot with "only 0 steps of at least 0.1 V give a time constant", because the hold step rings there (its error went from +5.2 mV at 10 ns to -0.7 mV at 15 ns) and the bench took tau only from two errors of the same sign. It now reads the error 10 ns into each step and the envelope of the error from 15 to 20 ns, with 0.2 mV standing in where the envelope falls below it, which bounds tau from above. The ff_hot run then gave a hold tau of 2.47 ns and a first-residue error of 0.357 mV, and the figures at tt and ss_hot did not change (``signoff sim signoff/nerpipe.toml model --corner ff_hot,ss_hot``).

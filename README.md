# nerpipe

nerpipe is an 8-bit, 2 MS/s cyclic ADC for the column of a CMOS image sensor, on IHP SG13G2 with sg13_lv devices at 1.14 to 1.26 V and -20 to 85 C. One fully differential 1.5-bit stage is reused for every bit. Its two capacitor sets, A and B, take turns (double sampling), so the opamp amplifies in both halves of every clock period and a conversion takes ten half-phases of a 10 MHz clock. Redundant sign digit correction in the SystemVerilog logic absorbs comparator offsets up to a quarter of the reference.

```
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
```

Full scale is +-0.4 V differential around 0.6 V (vrefp 0.8 V, vrefn 0.4 V, vcm 0.6 V), so the LSB is 3.125 mV. The code of an input v is ideally (v + 0.4 V)/LSB - 0.5, and the code is valid one conversion after the pixel is sampled. The operation, ports and budgets are described in [doc/datasheet.rst](doc/datasheet.rst), the error budgets in [doc/error_budget.rst](doc/error_budget.rst), the review of the plan in [doc/design_review.rst](doc/design_review.rst) the failures met during design in [doc/failures.rst](doc/failures.rst), and the block benches at the crossings of the specification's ranges in [doc/crossings.rst](doc/crossings.rst) (`make crossings`, not part of CI).

## Results

The opamp and the stage core are drawn (layout/stage.py), and every bench of `signoff run signoff/nerpipe.toml` now simulates their extracted netlists (Magic's capacitance extraction, with the fingers of each transistor joined), while the comparators, refsel and clockgen are simulated from their schematics with estimated wire loads. Run C is the clean-clone CI run (`bash .ci/run`) on commit 41d33b5, the first on the extracted stage. It ended SIGNOFF FAIL: the layout loses the conversion, over-range recovery, settling and matching rows, which were met on the schematic, and the converter and settling decks stopped at ss_cold with "timestep too small" (doc/failures.rst). Run A is the clean-clone CI run on commit 9cac636, on the schematic with estimated wire loads.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run | Source |
|---|---|---|---|---|---|---|---|
| Residue own settling error | at most 1.5 mV | no value, fit off by 2.7 mV | stopped | no value, fit off by 1.8 mV | no value, fit off by 1.9 mV | C | extracted |
| Residue own settling error | at most 1.5 mV | 0.094 | 0.317 | 0.311 | 0.092 | A | schematic |
| Opamp DC gain, over +-0.2 V a side | at least 60 dB | 77.9 | 78.7 | 74.2 | 73.9 | C | extracted |
| Phase margin, hold and amplify, on the real stage | at least 60 deg | 71.0 | 79.3 | 75.7 | 63.4 | C | extracted |
| CMFB phase margin | at least 45 deg | 85.0 | 85.2 | 83.3 | 83.5 | C | extracted |
| First-stage common-mode loop phase margin (own row) | at least 45 deg | 98.8 | 96.8 | 94.0 | 97.4 | C | extracted |
| Start-up of the output common mode | at most 2 us | 0.274 | 0.324 | 0.274 | 0.174 | C | extracted |
| Set A/B offset and gain difference, sigma of 30 samples | at most 1.0 mV, 0.2 % | no value: 12 samples missed the fit check | | | | C | extracted |
| Set A/B offset difference, sigma of 30 samples, input-referred | at most 1.0 mV | 0.378 | | | | A | schematic |
| Set A/B gain difference, sigma of 30 samples | at most 0.2 % | 0.102 | | | | A | schematic |
| Whole converter, worst code error of 16 inputs | at most 1 LSB | 1.988 | stopped | 14.116 | 1.116 | C | extracted |
| Whole converter, worst code error of 16 inputs | at most 1 LSB | 0.492 | 0.492 (run B) | 0.508 | 0.508 | A | schematic |
| Code right after an over-range input (own row) | at most 1 LSB | 1.3 | 17.3 | 0.7 | 0.3 | C | extracted |
| comp_hi's wrong decisions around `last` (own row) | 0 | 0 | 0 | 0 | 0 | C | extracted |
| Power of the analog supply | at most 0.8 mW | 0.352 | | | | C | extracted |
| Opamp DC gain in its own configuration (own row of signoff/opamp.toml) | at least 72 dB | 77.9 | 78.7 | 74.2 | 73.9 | local run of `signoff run signoff/opamp.toml` on 41d33b5 | extracted |
| Difference of the top-plate wiring of sets A and B (own row of signoff/sccore.toml) | at most 5 fF | 1.99 | | | | local run of `signoff run signoff/sccore.toml` on 41d33b5 | extracted |
| ENOB (model) | at least 7.2 bits | not built | | | | | |

Both drawn cells pass the kit's DRC with no error and match their schematics in LVS, and the planted fault of a capacitor unit wired to the wrong set is caught by LVS (local runs of `signoff run signoff/opamp.toml` and `signoff run signoff/sccore.toml`, SIGNOFF PASS, on commit 41d33b5; in run C these configurations did not run, because `make check` stops at the first failing configuration). The Miller fault was caught on the extracted layout in run C. The power row covers the analog supply, which feeds every transistor block, and the logic's power will come from the OpenROAD flow's power report once the logic is taken through that flow, which is not built yet. The open rows and the parts not built yet are listed in [signoff/pending](signoff/pending), and the design failures met on the way, the losses of the layout among them, in [doc/failures.rst](doc/failures.rst).

### Simulation budget

Simulation is counted in Newton iterations from ngspice's `rusage`, which repeat exactly from run to run, while seconds do not. `.ci/run` prints every run's iterations and accepted time points, their total and the wall time of `make check`, and fails on a count over its limit unless signoff/pending lists that limit. A deck that resets prints its counts before each reset, and the counts are summed. In run C the budget script stopped on the converter at ss_cold, whose aborted run printed no count, so the figures below were summed over the other runs of that run's logs with the same script's reader, on 8 cores:

| Bench | Runs | Newton iterations | Limit |
|---|---|---|---|
| converter | 3 (ss_cold aborted at 4.777 us, not counted) | 1,234,127 (403,071 to 423,468 a run) | 250,000 a run, 1,100 a half-phase at tt |
| settling | 4 (ss_cold aborted at 5.752 us) | 810,132 | |
| overrange | 4 | 507,513 | |
| matching | 30 | 453,395 (14,863 to 15,389 a sample) | 12,000 a sample |
| startup | 4 | 186,157 | |
| opamp_gain | 4 | 101,542 | |
| last_threshold | 4 | 61,580 | |
| stability, and its runs under the Miller fault | 8 | 20,472 | |
| counted runs | 61 | 3,374,918 | 2,000,000 |

The converter took 2,441 iterations a half-phase at tt, and `make check` took 46.7 minutes against 40, without the converter's ss_cold run, which aborted, and without the two analog configurations. These limits stay open in signoff/pending; the attempts are in doc/attempts.rst.

## Getting started

You need the tools listed below on the machine. Two commands do all the set-up (a Python environment under build/ and the cosimulation library of the logic):

```
make sim      # the whole converter at typical, with its progress: input, code, ideal code, error and Newton iterations
make check    # the tests, then signoff run on every configuration in signoff/, then the pending list
```

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator and g++ | the logic in d_cosim (`ngspice vlnggen`) |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| `signoff` | sign-off of every configuration in signoff/, with the kit's KLayout DRC deck, Magic and netgen for the drawn cells |
| KLayout's Python module (`klayout`, under `$PYTHON_EXE`) | the layout script and its pictures |
| Python 3 with venv | measurement code and its tests (numpy and pytest are installed into build/venv) |

`signoff run signoff/nerpipe.toml` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending), each with its reason. While designing, `signoff sim signoff/nerpipe.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block; stage.spice and nerpipe.spice are the levels above |
| rtl/ | sequencer and correction logic, and its d_cosim wrapper |
| layout/ | the script that draws the opamp and the stage core (`make layout`), the pictures' script (`make pictures`) and the extraction settings |
| benches/ | ngspice decks judged by signoff, and block-alone decks under benches/block/ |
| nerpipe/ | measurement code run after the decks |
| tests/ | tests of the measurement code |
| signoff/ | the locked limits, the configurations and the pending list |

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

The opamp and the stage core are drawn (layout/stage.py) and judged in their own configurations, signoff/opamp.toml and signoff/sccore.toml: the kit's DRC, LVS against the schematic, and a row of the project's own on each extracted cell. The benches of `signoff run signoff/nerpipe.toml` simulate both cells from their schematics with estimated wire loads (`make wired`), as they do the comparators, refsel and clockgen, because on the extracted cells the settling fit, the conversion at ss_hot and the runs at ss_cold are not met yet (row stage-extracted of [signoff/pending](signoff/pending), doc/failures.rst, doc/attempts.rst).

Run F is the clean-clone CI run (`bash .ci/run`, with an empty HOME) on commit ac330bb, which ended with exit 0: nerpipe SIGNOFF OPEN, with every row of the specification met (20 of 20 items) and only the planted comparator reference fault uncaught, a listed miss; opamp and sccore SIGNOFF PASS. It gave the same transistor figures as run D, and the model, logic and flow figures below. Run D is the clean-clone CI run on commit fbb2a2c, which ended with exit 0: nerpipe SIGNOFF OPEN, with every transistor row met on the schematic and the rows of the model, the logic bench and the flow open; opamp and sccore SIGNOFF PASS. Run E, the clean-clone CI run on commit 0b8bb16, whose layout adds the bootstrapped switches' local spines, also ended with exit 0 and gave the same figures and counts as run D, with a stage core of 33,462 um2. Run C is the clean-clone CI run on commit 41d33b5, the first with every bench on the extracted cells; the extracted rows below come from run C or, where named, from single runs (`signoff sim` with the extracted cells) on the layout of commit 4c75e43.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run | Source |
|---|---|---|---|---|---|---|---|
| Residue own settling error | at most 1.5 mV | 0.094 | 0.317 | 0.311 | 0.092 | D | schematic |
| Residue own settling error | at most 1.5 mV | no value: slow fit 0.234 mV off | stopped | no value: slow fit 0.431 mV off | no value: slow fit 0.580 mV off | single runs, 4c75e43 | extracted |
| Opamp DC gain, over +-0.2 V a side | at least 60 dB | 78.5 | 79.3 | 75.1 | 74.4 | D | schematic |
| Opamp DC gain, over +-0.2 V a side | at least 60 dB | 77.9 | 78.7 | 74.2 | 73.9 | C | extracted |
| Phase margin, hold and amplify, on the real stage | at least 60 deg | 73.5 | 81.6 | 79.3 | 66.5 | D | schematic |
| CMFB phase margin | at least 45 deg | 86.4 | 87.8 | 85.1 | 84.3 | D | schematic |
| First-stage common-mode loop phase margin (own row) | at least 45 deg | 99.9 | 98.0 | 93.9 | 97.3 | D | schematic |
| Start-up of the output common mode | at most 2 us | 0.224 | 0.324 | 0.224 | 0.174 | D | schematic |
| Set A/B offset difference, sigma of 30 samples, input-referred | at most 1.0 mV | 0.378 | | | | D | schematic |
| Set A/B gain difference, sigma of 30 samples | at most 0.2 % | 0.101 | | | | D | schematic |
| Whole converter, worst code error of 16 inputs | at most 1 LSB | 0.492 | 0.508 | 0.508 | 0.508 | D | schematic |
| Whole converter, worst code error of 16 inputs | at most 1 LSB | 1.18 | stopped | 13.1 | | single runs, 4c75e43 | extracted |
| Whole converter, worst code error of 16 inputs | at most 1 LSB | | | 1.18 | | single run, e6435ff | extracted |
| Code right after an over-range input (own row) | at most 1 LSB | 0.3 | 0.3 | 0.3 | 0.3 | D | schematic |
| comp_hi's wrong decisions around `last` (own row) | 0 | 0 | 0 | 0 | 0 | D | schematic |
| Power of the analog supply | at most 0.8 mW | 0.318 | | | | D | schematic |
| Opamp DC gain in its own configuration (own row of signoff/opamp.toml) | at least 72 dB | 77.9 | 78.7 | 74.2 | 73.9 | D | extracted |
| Difference of the top-plate wiring of sets A and B (own row of signoff/sccore.toml) | at most 5 fF | 4.407 | | | | D | extracted |
| First-residue difference, model against the transistor stage | at most 1.5 mV | 0.148 | 0.465 | 0.162 | 0.357 | F | model against schematic |
| ENOB at -1 dBFS, 4096 points (model) | at least 7.2 bits at ss_cold and ss_hot | 7.517 | 7.450 | 7.434 | 7.498 | F | model, schematic parameters |
| ENOB with the A/B differences at three times their sigma limits, worst sign (model) | | 7.360 | 7.295 | 7.257 | 7.325 | F | model, schematic parameters |

The model's parameters come from its bench's stage, comparator and noise decks on the schematic cells at each corner. The ENOB row is judged at ss_cold and ss_hot. Its stretch of 7.5 bits is missed there, by 0.05 and 0.07 bit, and stays printed as a missed stretch row. The logic is judged without analog corners:

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| Logic bench failures, 4096 inputs in each of six comparator offset cases | 0 | 0 | F | RTL, Verilator |
| Output bits unknown after reset | 0 | 0 | F | RTL, Icarus |
| Routing violations of the logic | 0 | 0 | F | routed logic |
| Worst setup and hold slack, slow library, 5 % derate | at least 0 ns | 0.639 ns (hold) | F | routed logic |
| Worst setup and hold slack, fast library, 5 % derate | at least 0 ns | 0.209 ns (hold) | F | routed logic |

In run F the planted RSD weight shifted by one bit was caught by the logic bench, as was the Miller fault by the phase margin and the capacitor unit wired to the wrong set by LVS. The RSD fault fails 15,017 of the bench's 24,576 codes (signoff's fault check on that fault alone, commit 59cfc63).

Both drawn cells pass the kit's DRC with no error and match their schematics in LVS, and the planted fault of a capacitor unit wired to the wrong set is caught by LVS (run D). The Miller fault was caught in run D on the schematic (phase margin 18.3 to 27.6 deg). The power row covers the analog supply, which feeds every transistor block. The routed logic takes 0.034 mW more at typical (run F, OpenSTA's default switching activity), so the IP takes 0.352 mW in all. The planted comparator reference pair as wide as its input pair is not caught: it moves the thresholds to +-113.1 mV at ss_cold and +-133.5 mV at ss_hot (run F), which the redundancy still corrects, so the model's ENOB does not fall (7.460 and 7.439 bits). It stays in the configuration as a listed miss in signoff/pending. The open rows and the parts not built yet are listed in [signoff/pending](signoff/pending), and the design failures met on the way, the losses of the layout among them, in [doc/failures.rst](doc/failures.rst).

### Simulation budget

Simulation is counted in Newton iterations from ngspice's `rusage`, which repeat exactly from run to run, while seconds do not. `.ci/run` prints every run's iterations and accepted time points, their total and the wall time of `make check`, and fails on a count over its limit unless signoff/pending lists that limit. A deck that resets prints its counts before each reset, and the counts are summed. Run F, on 8 cores:

| Bench | Runs | Newton iterations | Limit |
|---|---|---|---|
| converter | 4 | 1,671,152 (410,498 to 427,497 a run) | 250,000 a run, 1,100 a half-phase at tt |
| settling | 4 | 871,200 | |
| overrange | 4 | 512,890 | |
| matching | 30 | 470,201 (15,512 to 16,049 a sample) | 12,000 a sample |
| model | 20 | 221,233 (53,612 to 56,423 a corner) | 60,000 a corner |
| model under the comparator reference fault | 10 | 112,275 | |
| startup | 4 | 179,099 | |
| opamp_gain | 4 | 84,845 | |
| last_threshold | 4 | 61,580 | |
| stability, and its runs under the Miller fault | 8 | 19,320 | |
| opamp_gain of signoff/opamp.toml, extracted | 4 | 101,764 | |
| counted runs | 96 | 4,305,559 | 2,400,000 |

The converter took 2,428 iterations a half-phase at tt, and `make check` took 55.3 minutes against 40 with nothing else on the machine. Run D counted 3,972,051 iterations without the model and took 65.2 minutes while four single-bench runs on the extracted cells shared the cores at the lowest priority. These limits stay open in signoff/pending; the attempts are in doc/attempts.rst.

## Getting started

You need the tools listed below on the machine. Two commands do all the set-up (a Python environment under build/ and the cosimulation library of the logic):

```
make sim      # the whole converter at typical, with its progress: input, code, ideal code, error and Newton iterations
make check    # the tests, then signoff run on every configuration in signoff/, then the pending list
```

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator and g++ | the logic in d_cosim (`ngspice vlnggen`) and the logic bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models |
| `signoff` | sign-off of every configuration in signoff/, with the kit's KLayout DRC deck, Magic and netgen for the drawn cells |
| KLayout's Python module (`klayout`, under `$PYTHON_EXE`) | the layout script and its pictures |
| Icarus Verilog | the reset test of the logic |
| Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | the logic's flow on the ihp-sg13g2 platform (`make flow`) |
| Python 3 with venv | measurement code, the model and their tests (numpy, pytest and matplotlib are installed into build/venv) |

Further targets run parts of the sign-off alone: `make model` fits the model at ss_hot, lists the transition, DNL and INL of all 256 codes and redraws the datasheet's curves, `make logic` runs the logic bench and the reset test, and `make flow` takes the logic through the OpenROAD flow.

`signoff run signoff/nerpipe.toml` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending), each with its reason. While designing, `signoff sim signoff/nerpipe.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block; stage.spice and nerpipe.spice are the levels above; the drawn cells keep their estimated wire loads in `*wire` lines, which `make wired` turns into elements under build/wired/ for the converter's benches |
| rtl/ | sequencer and correction logic, and its d_cosim wrapper |
| flow/ | the logic's OpenROAD flow: its script, settings and constraints |
| layout/ | the script that draws the opamp and the stage core (`make layout`), the pictures' script (`make pictures`) and the extraction settings |
| benches/ | ngspice decks judged by signoff, block-alone decks under benches/block/, and the logic bench and reset test under benches/logic/ |
| nerpipe/ | measurement code run after the decks, the behavioural model and its bench |
| tests/ | tests of the measurement code |
| signoff/ | the locked limits, the configurations and the pending list |

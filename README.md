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

All figures come from the schematic (transistors with the kit's junction areas and estimated wire loads); no layout is extracted yet. Run A is the clean-clone CI run (`bash .ci/run`, which runs `signoff run signoff/nerpipe.toml`) on commit 9cac636, with the 152 fF Miller capacitors, the stability bench on the real stage and the wire loads of clockgen and refsel. Its converter deck stopped at ss_cold with "timestep too small" at 2.88 us (doc/failures.rst), so that run ended SIGNOFF FAIL and gives no ss_cold figure for the converter. The converter deck has since set xtrtol 2, as the over-range deck does; that deck has not been through a whole CI run yet. Run B is the clean-clone CI run on commit 80ab056, before those changes.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| Residue own settling error | at most 1.5 mV | 0.094 | 0.317 | 0.311 | 0.092 | A |
| Opamp DC gain, over +-0.2 V a side | at least 60 dB | 78.5 | 79.3 | 75.1 | 74.4 | A |
| Phase margin, hold and amplify, on the real stage | at least 60 deg | 73.5 | 81.6 | 79.3 | 66.5 | A |
| CMFB phase margin | at least 45 deg | 86.4 | 87.8 | 85.1 | 84.3 | A |
| First-stage common-mode loop phase margin (own row) | at least 45 deg | 99.9 | 98.0 | 93.9 | 97.3 | A |
| Start-up of the output common mode | at most 2 us | 0.224 | 0.324 | 0.224 | 0.174 | A |
| Set A/B offset difference, sigma of 30 samples, input-referred | at most 1.0 mV | 0.378 | | | | A |
| Set A/B gain difference, sigma of 30 samples | at most 0.2 % | 0.102 | | | | A |
| Whole converter, worst code error of 16 inputs | at most 1 LSB | 0.492 | stopped (0.492 in run B) | 0.508 | 0.508 | A |
| Code right after an over-range input (own row) | at most 1 LSB | 0.3 | 0.3 | 0.3 | 0.3 | A |
| comp_hi's wrong decisions around `last` (own row) | 0 | 0 | 0 | 0 | 0 | A |
| Power of the analog supply | at most 0.8 mW | 0.318 | | | | A |
| ENOB (model) | at least 7.2 bits | not built | | | | |

The matching rows are met from all 30 samples, with the largest fit residual at 0.058 mV against the bench's limit of 0.1 mV; the stretch row of 0.5 mV for the offset difference is met too. The power row covers the analog supply, which feeds every transistor block, and the logic's power will come from the OpenROAD flow's power report once the logic is taken through that flow, which is not built yet. The open rows and the parts not built yet are listed in [signoff/pending](signoff/pending), and the design failures met on the way in [doc/failures.rst](doc/failures.rst).

### Simulation budget

Simulation is counted in Newton iterations from ngspice's `rusage`, which repeat exactly from run to run, while seconds do not. `.ci/run` prints every run's iterations and accepted time points, their total and the wall time of `make check`, and fails on a count over its limit unless signoff/pending lists that limit. A deck that resets prints its counts before each reset, and the counts are summed; before run A the settling deck was counted without its fast run. Run A on 8 cores:

| Bench | Runs | Newton iterations | Limit |
|---|---|---|---|
| converter | 4 | 1,628,297 (366,908 to 515,693 a run; the ss_cold run stopped at 2.88 us) | 250,000 a run, 1,100 a half-phase at tt |
| settling | 4 | 871,200 (212,342 to 222,703 a run) | |
| overrange | 4 | 512,890 | |
| matching | 30 | 470,201 (15,512 to 16,049 a sample) | 12,000 a sample |
| startup | 4 | 179,099 | |
| opamp_gain | 4 | 84,845 | |
| last_threshold | 4 | 61,580 | |
| stability, and its run under the Miller fault | 8 | 19,320 | |
| whole run | 62 | 3,827,432 | 2,000,000 |

The converter took 2,176 iterations a half-phase at tt, and `make check` took 86.9 minutes against 40. These limits stay open in signoff/pending; the attempts are in doc/attempts.rst.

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

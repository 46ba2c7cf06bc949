# bandtag-sar

bandtag-sar is an 8-bit, 100 kS/s successive-approximation ADC macro for IHP SG13G2. It fills the
sensor word of a batteryless UHF transponder that wakes from a storage capacitor, converts once, sends
its word and sleeps. It runs from a harvested supply that droops from 1.32 to 1.08 V while the radio
talks, from -20 to 85 C, and it is meant to spend under 10 uW at 1.2 V.

The comparator is biased by a self-biased VGS/R generator: one transistor's gate-source voltage
across an rhigh resistor, with a dummy switch in that transistor's source that cancels the enable
switch's on-resistance, and a single VGS of stack so that it keeps its headroom at 1.08 V, slow and
cold. A charge-redistribution array of 256 cap_cmim units samples the input on its bottom plates
through CMOS transmission gates, a class-AB buffer holds Vcm at 0.45 x vref, and a resistively
loaded preamplifier with a StrongARM latch decides each bit. The comparator's reference node vcmh
carries about the capacitance of the top plate, so that a supply droop moves both inputs alike.
The cdac is drawn by a gdstk script, passes the kit's DRC and LVS, and every bench simulates its
extracted netlist. The logic is synthesisable SystemVerilog with a production-test mode that
bisects a major carry's threshold in about 30 clocks without a histogram.

```
            vref ──┬──────────────────────────────────────┐
                   │                                      │
 vin ──► sampler ──┤ bp0..bp8 ─► cdac (256 + 64 units) ── vtop ─┐
          ▲ vcm    │               ▲ reference switches          ▼
 vcm_buffer ────── vcmh ──────────────────────────────► comparator ─► dp, dn
          ▲ ibias_vcm              │                    ▲ ibias
  en ──► bias_vgsr ────────────────┼────────────────────┘
 clk ──► sar_ctrl ◄── dp, dn       │
           ├─► sample, top_rst, code[7:0], latch clock
           └─► data[7:0], valid, decision   ◄── test, scan_in
```

## Results

The table below is the one that `signoff run signoff/bandtag_sar.toml` wrote in the whole `.ci/run`
at commit bd95a6a, a clean clone with an empty HOME on 8 cores. That run ended SIGNOFF OPEN for the
converter: 42 of its 44 spec items met, the two MSB settling rows missed with a full-scale input
and listed open in `signoff/pending`, and all five planted faults caught (the header and array
faults by the typical code-error row of the levels deck). The drawn cdac signed off (SIGNOFF PASS)
and the crossings ended as given in doc/crossings.rst. The cdac is simulated from its extracted
layout in every bench, and every other block is a schematic of transistors, so signoff calls the
status "on the schematic". Worst is the worst corner or mismatch sample, and Where names it. The 16 DC levels of the code-error rows are the centres of
16 codes from 1.5 to 254.5 LSB, converted on a staircase that alternates low and high. The MSB
settling row takes the worse of a 0 V and a full-scale (1.0 V) input, and its worst is the
full-scale input at ss_cold and -20 C. The full-scale input also has a row of its own. The logic
acts through d_cosim in the transistor-level benches. The rows named "on the model" come from the
Python model in `model/`, whose parameters the model bench fits from block runs at the same corner;
signoff calls their status "on the schematic" because those block runs are. The sampled-offset
row is one of those block runs, the offset deck on transistors, whose figures the model bench
prints again.

The power-down row is the whole macro on transistors at tt and 85 C with en low: the analog
blocks, the hold gates on the lines into them, the logic's supply switch and the routed logic as
a SPICE netlist of the kit's cells. The logic draws nothing in d_cosim, so the power row adds the
routed flow's estimate of the logic's power to the analog power on transistors.

CI runs over its 40-minute aim. In the run above `.ci/run` took 5356 s of wall time on 8 cores,
with nothing else on the machine: tools 8 s, build 125 s, tests 25 s, the converter's
configuration 4738 s (spec items 3320 s, planted faults 1417 s), the drawn cdac 51 s and the
crossings 1824 s on every core, started 3322 s into the sign-off stage when the converter reached
its faults. It used 661 minutes of CPU, against 942 in the run at commit fc617f1 (7995 s), because
the comparator ramp makes 58 decisions rather than 161, the offset deck runs its twelve trials
after one start-up, and the model bench takes the levels bench's codes rather than running the
levels deck again at each corner (design notes, "Run time of the co-simulated decks"). Its longest ngspice runs were the array
fault's levels run (1412 s of CPU against its 3600 s time-out) and the levels deck's mismatch
samples (up to 1325 s against 3600 s).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst code error at 16 DC levels, typical | at most 1.5 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Worst code error at 16 DC levels, every corner | at most 3 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Worst code error at 16 DC levels, mismatch seeds | at most 3 | 1 | LSB | tt sample 3 | 0 | 1 | met on the schematic |
| Code-128 threshold, test mode against conversions | at most 0.5 | 0 | LSB | tt sample 1 | 0 | 0 | met on the schematic |
| MSB settling to a quarter LSB, extracted DAC | at most 200 | 329.96 | ns | ss_cold temp=-20 | 253.37 | 329.96 | missed on the schematic |
| Bias current change over 1.08 to 1.32 V | at most 3 | 0.22804 | % | ss_cold | 0.11732 | 0.22804 | met on the schematic |
| Bias current within 5% of final after enable | at most 1500 | 722.41 | ns | ss_cold | 374.62 | 722.41 | met on the schematic |
| Phase margin of the bias generator loop | at least 45 | 48.953 | deg | ss_cold | 48.953 | 77.093 | met on the schematic |
| Analog power on transistors plus logic power from the flow, 100 kS/s | at most 10 | 7.701 | uW | tt | 7.701 | 7.701 | met on the schematic |
| Power-down supply current at 85 C | at most 100 | 76.637 | nA | tt temp=85 | 76.637 | 76.637 | met on the schematic (stretch) |
| SNDR near Nyquist on the model | at least 46 | 49.815 | dB | ff_hot | 49.815 | 49.888 | met on the schematic |
| SNDR near Nyquist on the model | at least 48 | 49.815 | dB | ff_hot | 49.815 | 49.888 | met on the schematic (stretch) |
| Model codes against transistor codes at 16 levels | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 99.581 | ns | tt | 99.581 | 99.581 | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.1379 | ns | tt | 0.1379 | 0.1379 | met |
| Routing violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
| Preamplifier gain | at least 10 | 18.846 |  | ff_hot | 18.846 | 39.84 | met on the schematic |
| Comparator static current with the latch in reset | at most 2 | 1.6496 | uA | tt | 1.6496 | 1.6496 | met on the schematic |
| Drain-source voltage left on the preamplifier tail | at least 100 | 159.26 | mV | ss_cold | 159.26 | 504.57 | met on the schematic |
| Tail voltage less the preamplifier output level, the pair's own drain-source voltage | at least 150 | 378.93 | mV | ff_hot | 378.93 | 445.85 | met on the schematic |
| Decision time for 1 mV of input, both signs | at most 50 | 4.1707 | ns | ss_cold | 0.91882 | 4.1707 | met on the schematic |
| Wrong decisions for 1 mV of input, both signs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong decisions for 0.5 mV after a large opposite input | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Kickback on vcmh near the threshold | at most 1 | 0.20345 | mV | ff_hot | 0.10679 | 0.20345 | met on the schematic |
| Preamplifier tail current change over 1.08 to 1.32 V | at most 3 | 1.7337 | % | ss_cold | 0.93961 | 1.7337 | met on the schematic |
| Input-referred comparator noise, the latch divided by the preamplifier gain, an estimate from .noise | at most 400 | 133.69 | uV | ff_hot | 76.705 | 133.69 | met on the schematic |
| Comparator input offset, sigma over mismatch seeds | at most 2 | 0.92018 | mV | tt, sigma of 8 samples | 0.92018 | 0.92018 | met on the schematic |
| Threshold difference between rising and falling input ramps | at most 0.8 | 0.0040446 | mV | ss_cold | 0.0036927 | 0.0040446 | met on the schematic |
| MSB settling to a quarter LSB with a full-scale input, extracted DAC | at most 200 | 329.96 | ns | ss_cold temp=-20 | 253.37 | 329.96 | missed on the schematic |
| MSB threshold error with the sampler and the array attached, no mismatch | at most 0.5 | 0.021484 | LSB | tt | 0.0097656 | 0.021484 | met on the schematic |
| Tracking delay change of the bottom-plate lines over 0 to 1 V | at most 3 | 1.7304 | ns | ss_cold | 0.16593 | 1.7304 | met on the schematic |
| Vcm error 1 us after a full-scale step on the array | at most 10 | 8.0381 | mV | ss_cold | 4.818 | 8.0381 | met on the schematic |
| Vcm error at the end of the first sampling phase after en rises | at most 10 | 2.0452 | mV | tt | 1.2483 | 2.0452 | met on the schematic |
| Settled Vcm against 0.45 x vref after en rises | at most 10 | 3.8575 | mV | ff_hot | 0.76384 | 3.8575 | met on the schematic |
| Wake-up hold of the Vcm buffer still set 20 us after en rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Quiescent current of the Vcm buffer | at most 0.5 | 0.35039 | uA | tt | 0.35039 | 0.35039 | met on the schematic |
| Phase margin of the Vcm buffer with the array attached | at least 45 | 82.734 | deg | ss_cold | 82.734 | 83.815 | met on the schematic |
| Phase margin of the Vcm buffer with the array released | at least 45 | 108.04 | deg | ss_cold | 108.04 | 110.74 | met on the schematic |
| Code error of the first word after power-up with the input present, typical | at most 1.5 | 0 | LSB | tt vin_level=0.064453 | 0 | 0 | met on the schematic |
| Code error of the first word after power-up with the input present, every corner | at most 3 | 0 | LSB | tt vin_level=0.064453 | 0 | 0 | met on the schematic |
| Worst code error while the supply droops from 1.32 to 1.08 V in 2 us and returns | at most 1.5 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Shift of vtop against vcmh for a 1.32 to 1.08 V supply step after sampling | at most 1 | 0.25438 | LSB | ff_hot | 0.17005 | 0.25438 | met on the schematic |
| Worst INL on the model | at most 0.5 | 0.082005 | LSB | tt | 0.082005 | 0.082005 | met on the schematic |
| Worst DNL on the model | at most 0.5 | 0.12495 | LSB | ff_hot | 0.10932 | 0.12495 | met on the schematic |

The drawn cdac alone (`signoff run signoff/cdac.toml`, DRC 0, LVS match, extracted), from the whole CI run at commit bd95a6a:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst bit weight error against its binary share, extracted | at most 0.25 | 0.054083 | LSB | ff_hot | 0.046157 | 0.054083 | met |
| Sum of the bit weight errors, a bound on any code's error from the weights, extracted | at most 0.5 | 0.17159 | LSB | ff_hot | 0.14589 | 0.17159 | met |
| Capacitance from vtop to vss and the supplies as a share of the array, extracted | at most 10 | 1.9989 | % | ff_hot | 1.6766 | 1.9989 | met |

Rows that are open, with their reasons and best figures, are listed in `signoff/pending`. The
crossings of the specification's ranges are recorded in doc/crossings.rst.

## Running it

The project needs the tools of this machine's image: ngspice 45 with the XSPICE d_cosim model,
Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3, and `signoff`, the sign-off command
installed on the machine. `signoff run` judges every row of the specification and ends with one
verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in `signoff/pending`.

On a fresh machine of this kind, the two commands below are all the set-up: make installs the
pinned Python packages of `requirements.txt`, builds the logic and draws the cdac first. The main
job converts the 16 levels at tt with the logic in d_cosim and prints every code and the worst
code error:

```
make levels
```

The tests (Python unit tests of every measurement, the logic's self-checking bench and its reset
test) run with:

```
make test
```

`bash .ci/run` installs what the project uses, builds the logic and the cdac layout, runs the
tests and then `signoff run` on every configuration in `signoff/`: the converter at its locked
corners, the drawn cdac alone, and the crossings of the specification's ranges. The converter's
configuration runs first on every core; when it reaches its planted faults, signoff's last check,
the drawn cdac and then the crossings run on every core beside it. Each writes its own log, and
the logs are printed whole when all three have ended. It prints the list of open items, each stage's wall time (and each
configuration's own), the three longest ngspice runs of each configuration against their
time-outs, and its own wall time with the machine's load. The verdict lines come last.
`make bench BENCH=name CORNER=ss_cold` runs one bench at one corner while designing, and
`make crossings` runs the crossings configuration alone and rewrites the table in
doc/crossings.rst. `make levels-seeds` runs the levels deck over the eight
mismatch seeds at ss_cold, also outside CI, and records each seed at the end of that document.
`make model CORNER=ff_hot` runs the model bench alone.
`make datasheet RUN=... CDAC_RUN=... RUN_NAME=... CDAC_RUN_NAME=...` rewrites the datasheet's
results table and redraws its plots from the folders of a whole sign-off run
(`build/signoff/bandtag_sar` and `build/signoff/cdac` by default), and `make picture` draws
doc/cdac_layout.png from the GDS.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written subcircuit a block, and the top level sar_adc.spice |
| layout | the gdstk script that draws the cdac, its kit devices and its picture |
| benches | ngspice decks, one a bench, the Python post scripts that read them, and the model bench |
| model | the Python model of the converter's errors and noise, and the fit of its parameters |
| rtl, tb | the logic, its d_cosim wrapper, and its benches |
| sizing | the gm/ID, switch and delay sweeps and the sizing scripts that read them |
| tables | the tables of those sweeps, generated by `make tables` |
| signoff | the project's configurations (the converter, the drawn cdac alone and the crossings), its copy of the locked limits and the list of open items |
| crossings | the scripts that write the crossings table and the record of the levels deck over mismatch seeds |
| doc | the datasheet with its plots and their generators, block notes, design notes, the review table and the crossings |
| tests | unit tests, their cases and the planted faults |

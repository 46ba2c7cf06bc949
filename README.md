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

The figures below come from `signoff run signoff/bandtag_sar.toml` as `.ci/run` runs it, with every block as transistors on the schematic (no layout is extracted yet) and the logic acting through d_cosim. Worst is the worst corner or mismatch seed, and Where names it. Rows not measured are on the list of open items in `signoff/pending`. In that run the levels deck took 194 s of CPU at tt.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Worst code error at 16 DC levels, typical | at most 1.5 | 0 | LSB | tt | met on the schematic |
| Worst code error at 16 DC levels, every corner | at most 3 | 0 | LSB | tt | met on the schematic |
| Worst code error at 16 DC levels, mismatch seeds | at most 3 | 1 | LSB | tt sample 8 | met on the schematic |
| Code-128 threshold, test mode against conversions | at most 0.5 | 0 | LSB | tt sample 1 | met on the schematic |
| MSB settling to a quarter LSB, extracted DAC | at most 200 | 26.383 | ns | ss_cold temp=-20 | met on the schematic |
| Bias current change over 1.08 to 1.32 V | at most 3 | 0.16622 | % | ff_hot | met on the schematic |
| Bias current within 5% of final after enable | at most 1500 | 738.9 | ns | ss_cold | met on the schematic |
| Phase margin of the bias generator loop | at least 45 | 56.728 | deg | ss_cold | met on the schematic |
| Analog power on transistors plus logic power from the flow, 100 kS/s | at most 10 | 7.3238 | uW | tt | met on the schematic |
| Power-down supply current at 85 C | at most 100 | 81.224 | nA | tt temp=85 | met on the schematic (stretch) |
| SNDR near Nyquist on the model | at least 46 | - | dB | - | not measured |
| SNDR near Nyquist on the model | at least 48 | - | dB | - | not measured (stretch) |
| Model codes against transistor codes at 16 levels | at most 1 | - | LSB | - | not measured |
| Self-checking logic bench failures | at most 0 | 0 |  | tt | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 99.581 | ns | tt | met |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 0.1379 | ns | tt | met |
| Routing violations after detailed route | at most 0 | 0 |  | tt | met |
| Preamplifier gain | at least 10 | 12.828 |  | ff_hot | met on the schematic |
| Comparator static current with the latch in reset | at most 2 | 1.8092 | uA | tt | met on the schematic |
| Drain-source voltage left on the preamplifier tail | at least 100 | 165.79 | mV | ss_cold | met on the schematic |
| Decision time for 1 mV of input, both signs | at most 50 | 1.6325 | ns | ss_cold | met on the schematic |
| Wrong decisions for 1 mV of input, both signs | at most 0 | 0 |  | tt | met on the schematic |
| Wrong decisions for 0.5 mV after a large opposite input | at most 0 | 0 |  | tt | met on the schematic |
| Kickback on vcmh near the threshold | at most 1 | 0.7079 | mV | ff_hot | met on the schematic |
| Input-referred preamplifier noise, an estimate from .noise | at most 400 | 125.63 | uV | ff_hot | met on the schematic |
| Comparator input offset, sigma over mismatch seeds | at most 2 | 1.1593 | mV | tt, sigma of 8 samples | met on the schematic |
| Threshold difference between rising and falling input ramps | at most 0.8 | 0.0047002 | mV | tt | met on the schematic |
| MSB threshold error with the sampler and the array attached, no mismatch | at most 0.5 | 0.041016 | LSB | ff_hot | met on the schematic |
| Tracking delay change of the bottom-plate lines over 0 to 1 V | at most 3 | 1.3331 | ns | ss_cold | met on the schematic |
| Vcm error 1 us after a full-scale step on the array | at most 10 | 5.4085 | mV | ss_cold | met on the schematic |
| Vcm error at the end of the first sampling phase after en rises | at most 10 | 2.5633 | mV | ss_cold | met on the schematic |
| Quiescent current of the Vcm buffer | at most 0.5 | 0.23586 | uA | tt | met on the schematic |
| Phase margin of the Vcm buffer with the array attached | at least 45 | 83.486 | deg | ss_cold | met on the schematic |
| Phase margin of the Vcm buffer with the array released | at least 45 | 100.28 | deg | ss_cold | met on the schematic |
| Worst code error while the supply droops from 1.32 to 1.08 V in 2 us and returns | at most 1.5 | 5 | LSB | tt | missed on the schematic (stretch) |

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
tests and then `signoff run` on every configuration in `signoff/`, and prints the list of open
items, the levels deck's time and its own wall time with the machine's load.
`make bench BENCH=name CORNER=ss_cold` runs one bench at one corner while designing, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
outside CI and writes doc/crossings.rst. `make picture` draws doc/cdac_layout.png from the GDS.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written subcircuit a block, and the top level sar_adc.spice |
| layout | the gdstk script that draws the cdac, its kit devices and its picture |
| benches | ngspice decks, one a bench, and the Python post scripts that read them |
| rtl, tb | the logic, its d_cosim wrapper, and its benches |
| sizing | the gm/ID, switch and delay sweeps and the sizing scripts that read them |
| tables | the tables of those sweeps, generated by `make tables` |
| signoff | the project's configurations (the converter, and the drawn cdac alone), its copy of the locked limits and the list of open items |
| crossings | the configuration of the crossings run and the script that writes its table |
| doc | design notes, the review table and the datasheet |
| tests | unit tests, their cases and the planted faults |

bandtag-sar datasheet
=====================

bandtag-sar is an 8-bit successive-approximation ADC macro for IHP SG13G2 that converts one
single-ended input at 100 kS/s from a 1 MHz clock. It is meant for the sensor word of a
batteryless UHF transponder, which wakes from a storage capacitor, converts once, sends its word
and sleeps. On the schematic with the extracted cdac the macro spends 7.7 uW at 1.2 V and 27 C (the whole CI
run at commit bd95a6a) when it converts back to back, and it keeps its accuracy while the harvested supply droops from 1.32 to 1.08 V during a
conversion.

The input is sampled on the bottom plates of a binary array of 256 cap_cmim units (1.62 pF)
through CMOS transmission gates. The comparator is a resistively loaded preamplifier followed by a
StrongARM latch, and its bias comes from a self-biased VGS/R generator whose current moves by
0.23% at most over the supply range on the schematic. A class-AB buffer holds the common level Vcm at 0.45 x vref. The
control logic is synthesised from SystemVerilog onto the kit's standard cells, and has a
production-test mode that finds the input at which any one code trips without a histogram.

Offsets are not trimmed.

Block diagram
-------------

::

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

Operating conditions
--------------------

==========================  ================  ============================================
Quantity                    Value             Note
==========================  ================  ============================================
Supply vdd                  1.08 to 1.32 V    may droop across it in 2 us mid-conversion
Temperature                 -20 to 85 C
Reference vref              1.0 V             from a source of about 20 ohm
Clock clk                   1 MHz             ten cycles a conversion
Input vin                   0 to 1.0 V        single-ended, from a source of about 1 kohm
Conversion rate             100 kS/s
Resolution                  8 bits            1 LSB = vref / 256 = 3.906 mV
==========================  ================  ============================================

Code k covers inputs from k to k + 1 LSB, so the ideal threshold of code 128 is 0.5 V. The source
impedances in the table are the ones that every testbench uses. The input charges the array of
1.62 pF within the two sampling cycles, and the reference supplies the switched array during the
eight decision cycles.

vin must not be driven above vdd while the supply is down. The input then forward-biases the
sampler's PMOS junctions into their n-well on vdd, and a schematic run at ff_hot delivered up to
335 uA through 1 kohm with vin at 1.0 V and vdd at 30 mV.

Pins
----

=========  =========  ==========================================================================
Pin        Direction  Function
=========  =========  ==========================================================================
vdd, vss   supply     1.08 to 1.32 V
vref       input      1.0 V reference
vin        input      0 to 1.0 V
clk        input      1 MHz
en         input      high: bias on and conversions back to back; low: power-down and reset
test       input      production-test mode
scan_in    input      forced code in test mode, MSB first
data[7:0]  output     result, held until the next word; not driven while en is low
valid      output     one-cycle strobe of a new word, or of a new test-mode decision
decision   output     comparator decision, registered at every rising clock edge
=========  =========  ==========================================================================

Every input except vin and vref is a CMOS logic level on vdd.

Timing
------

A conversion takes ten clock cycles. Cycles 0 and 1 sample vin, and cycles 2 to 9 decide one bit
each, from the MSB down. The comparator evaluates at the falling edge in each decision cycle and
the logic takes its decision at the next rising edge. The word appears on data at the rising edge
that starts the next conversion, and valid is high for that one cycle. vin may change as soon as
valid is seen, because the following conversion samples for two whole cycles.

en is synchronised by two flip-flops. It resets the logic at once when it falls and is released on
the clock, so the first conversion starts sampling at the third rising edge after en rises. A
conversion that is running when en falls is abandoned. en must be low for at least one rising
clock edge after the supply comes up, because the logic has no reset of its own.

With en low the bias generator, the Vcm buffer and the comparator are off, the logic's supply is
switched off by a header and its clock is stopped at the macro's edge, so the clock may keep
running at the clk pin. The lines from the logic into the analog blocks are held low. data, valid
and decision are not driven while en is low, so the word must be read before en falls. When en
rises the header charges the logic's supply, and the logic's reset is released once that supply
is up. The first word after en rises is already within the limits of the results table, and the
power-up rows hold it at four input levels from 64 mV to 1.0 V.

Test mode
---------

Test mode lets a tester find the input at which any one code trips, by bisection on the
comparator's decision. It needs no histogram and no converted words.

1. The tester raises test ahead of a rising clock edge N. test is synchronised like en, and a
   conversion in progress is abandoned.
2. The logic takes scan_in at the eight rising edges N + 2 to N + 9, MSB first, and holds that
   code on the array. scan_in must be stable around each of these edges.
3. From edge N + 10 the logic repeats a frame of three cycles. Cycles 0 and 1 sample vin, and in
   cycle 2 the comparator compares it with the forced code. The frame's decision is registered
   at the rising edge that ends cycle 2, which also starts the next frame. valid is high for the
   cycle after it, and only decisions marked by valid follow a real comparison.
4. decision is high when vin lies at or above the forced code's threshold. The tester may move vin
   as soon as it sees valid.
5. To load another code, the tester holds test low for at least two rising edges and raises it
   again. With test low the logic returns to normal conversions, starting with a sampling phase.

Frame k's decision is registered at edge N + 10 + 3k. A bisection of one threshold to 1/256 LSB
takes twelve frames, so each threshold costs 46 cycles from N, and the eight major carries of the
converter take under 400 cycles at 1 MHz.

Worked example
~~~~~~~~~~~~~~

We find the threshold of code 128, the converter's major carry. The tester shifts in 1000 0000
(scan_in high at edge N + 2 and low at edges N + 3 to N + 9) and starts with the interval 120 to
136 LSB. Each frame applies the middle of the interval and keeps the half that holds the
threshold. In this example the threshold lies at 127.656 LSB, close to what the testmode bench
found at tt.

=====  ===========  ========  ========  =====================
Frame  vin (LSB)    vin (mV)  decision  interval after (LSB)
=====  ===========  ========  ========  =====================
1      128          500.000   1         120 to 128
2      124          484.375   0         124 to 128
3      126          492.188   0         126 to 128
4      127          496.094   0         127 to 128
5      127.5        498.047   0         127.5 to 128
6      127.75       499.023   1         127.5 to 127.75
7      127.625      498.535   0         127.625 to 127.75
8      127.6875     498.779   1         127.625 to 127.6875
9      127.65625    498.657   1         127.625 to 127.65625
10     127.640625   498.596   0         127.641 to 127.656
11     127.6484375  498.627   0         127.648 to 127.656
12     127.6523438  498.642   0         127.652 to 127.656
=====  ===========  ========  ========  =====================

The tester reports the middle of the last interval, 127.654 LSB (498.65 mV), which is 0.35 LSB
below the ideal 128. The testmode bench runs this search and the same search by ordinary
conversions on transistors, and the two thresholds must agree within 0.5 LSB. The steps of the
last three frames (1/64 to 1/256 LSB, 61 to 15 uV) lie below the comparator's input noise, which
the noise bench estimates at 79 to 139 uV rms, so a tester can stop earlier at little cost.

Results
-------

Every row of the specification and of the project is listed below with its limit and the worst
figure over the corners (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -20 C with the wcs passives,
ff_hot at 1.32 V and 85 C with the bcs passives) and over the mismatch samples where the row has
them. The 16 DC levels of the code-error rows are the centres of 16 codes from 1.5 to 254.5 LSB,
converted on a staircase that alternates low and high. The MSB settling row takes the worse of a
0 V and a full-scale (1.0 V) input, and its worst is the full-scale input at ss_cold and -20 C.
The full-scale input also has a row of its own. Where names the corner, sample or condition of
the worst figure, and From says what was simulated:

- schematic: every block is a schematic of transistors with junction areas and estimated wire
  loads;
- schematic, extracted cdac: the same, with the cdac simulated from its extracted layout;
- extracted: the drawn cdac alone, from its extracted layout;
- model: the Python model of the converter, with its parameters from block runs at the same
  corner;
- logic: the logic's own bench, its reset test in Icarus, or its routed flow.

The logic acts through d_cosim in every transistor-level bench and draws no current there. Its
power comes from the routed flow and is added to the analog power in the power row.

.. results table begins

The figures in the table come from these runs:

1. the whole CI run at commit bd95a6a
2. the drawn cdac's sign-off run in the whole CI run at commit bd95a6a

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 6 16 16 6 12

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - From
     - Run
     - Status
   * - Worst code error at 16 DC levels, typical
     - at most 1.5
     - 0
     - LSB
     - tt
     - schematic, extracted cdac
     - 1
     - met
   * - Worst code error at 16 DC levels, every corner
     - at most 3
     - 0
     - LSB
     - tt
     - schematic, extracted cdac
     - 1
     - met
   * - Worst code error at 16 DC levels, mismatch seeds
     - at most 3
     - 1
     - LSB
     - tt sample 3
     - schematic, extracted cdac
     - 1
     - met
   * - Code-128 threshold, test mode against conversions
     - at most 0.5
     - 0
     - LSB
     - tt sample 1
     - schematic, extracted cdac
     - 1
     - met
   * - MSB settling to a quarter LSB, extracted DAC
     - at most 200
     - 329.96
     - ns
     - ss_cold temp=-20
     - schematic, extracted cdac
     - 1
     - missed
   * - Bias current change over 1.08 to 1.32 V
     - at most 3
     - 0.22804
     - %
     - ss_cold
     - schematic
     - 1
     - met
   * - Bias current within 5% of final after enable
     - at most 1500
     - 722.41
     - ns
     - ss_cold
     - schematic
     - 1
     - met
   * - Phase margin of the bias generator loop
     - at least 45
     - 48.953
     - deg
     - ss_cold
     - schematic
     - 1
     - met
   * - Analog power on transistors plus logic power from the flow, 100 kS/s
     - at most 10
     - 7.701
     - uW
     - tt
     - schematic, extracted cdac
     - 1
     - met
   * - Power-down supply current at 85 C
     - at most 100
     - 76.637
     - nA
     - tt temp=85
     - schematic, extracted cdac
     - 1
     - met (stretch)
   * - SNDR near Nyquist on the model
     - at least 46
     - 49.815
     - dB
     - ff_hot
     - model
     - 1
     - met
   * - SNDR near Nyquist on the model
     - at least 48
     - 49.815
     - dB
     - ff_hot
     - model
     - 1
     - met (stretch)
   * - Model codes against transistor codes at 16 levels
     - at most 1
     - 0
     - LSB
     - tt
     - model
     - 1
     - met
   * - Self-checking logic bench failures
     - at most 0
     - 0
     -
     - tt
     - logic
     - 1
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     -
     - tt
     - logic
     - 1
     - met
   * - Worst setup slack, slow and fast, 5% derate
     - at least 0
     - 99.581
     - ns
     - tt
     - logic
     - 1
     - met
   * - Worst hold slack, slow and fast, 5% derate
     - at least 0
     - 0.1379
     - ns
     - tt
     - logic
     - 1
     - met
   * - Routing violations after detailed route
     - at most 0
     - 0
     -
     - tt
     - logic
     - 1
     - met
   * - Preamplifier gain
     - at least 10
     - 18.846
     -
     - ff_hot
     - schematic
     - 1
     - met
   * - Comparator static current with the latch in reset
     - at most 2
     - 1.6496
     - uA
     - tt
     - schematic
     - 1
     - met
   * - Drain-source voltage left on the preamplifier tail
     - at least 100
     - 159.26
     - mV
     - ss_cold
     - schematic
     - 1
     - met
   * - Tail voltage less the preamplifier output level, the pair's own drain-source voltage
     - at least 150
     - 378.93
     - mV
     - ff_hot
     - schematic
     - 1
     - met
   * - Decision time for 1 mV of input, both signs
     - at most 50
     - 4.1707
     - ns
     - ss_cold
     - schematic
     - 1
     - met
   * - Wrong decisions for 1 mV of input, both signs
     - at most 0
     - 0
     -
     - tt
     - schematic
     - 1
     - met
   * - Wrong decisions for 0.5 mV after a large opposite input
     - at most 0
     - 0
     -
     - tt
     - schematic
     - 1
     - met
   * - Kickback on vcmh near the threshold
     - at most 1
     - 0.20345
     - mV
     - ff_hot
     - schematic
     - 1
     - met
   * - Preamplifier tail current change over 1.08 to 1.32 V
     - at most 3
     - 1.7337
     - %
     - ss_cold
     - schematic
     - 1
     - met
   * - Input-referred comparator noise, the latch divided by the preamplifier gain, an estimate from .noise
     - at most 400
     - 133.69
     - uV
     - ff_hot
     - schematic
     - 1
     - met
   * - Comparator input offset, sigma over mismatch seeds
     - at most 2
     - 0.92018
     - mV
     - tt, sigma of 8 samples
     - schematic
     - 1
     - met
   * - Threshold difference between rising and falling input ramps
     - at most 0.8
     - 0.0040446
     - mV
     - ss_cold
     - schematic
     - 1
     - met
   * - MSB settling to a quarter LSB with a full-scale input, extracted DAC
     - at most 200
     - 329.96
     - ns
     - ss_cold temp=-20
     - schematic, extracted cdac
     - 1
     - missed
   * - MSB threshold error with the sampler and the array attached, no mismatch
     - at most 0.5
     - 0.021484
     - LSB
     - tt
     - schematic, extracted cdac
     - 1
     - met
   * - Tracking delay change of the bottom-plate lines over 0 to 1 V
     - at most 3
     - 1.7304
     - ns
     - ss_cold
     - schematic, extracted cdac
     - 1
     - met
   * - Vcm error 1 us after a full-scale step on the array
     - at most 10
     - 8.0381
     - mV
     - ss_cold
     - schematic, extracted cdac
     - 1
     - met
   * - Vcm error at the end of the first sampling phase after en rises
     - at most 10
     - 2.0452
     - mV
     - tt
     - schematic, extracted cdac
     - 1
     - met
   * - Settled Vcm against 0.45 x vref after en rises
     - at most 10
     - 3.8575
     - mV
     - ff_hot
     - schematic, extracted cdac
     - 1
     - met
   * - Wake-up hold of the Vcm buffer still set 20 us after en rises
     - at most 0
     - 0
     -
     - tt
     - schematic, extracted cdac
     - 1
     - met
   * - Quiescent current of the Vcm buffer
     - at most 0.5
     - 0.35039
     - uA
     - tt
     - schematic, extracted cdac
     - 1
     - met
   * - Phase margin of the Vcm buffer with the array attached
     - at least 45
     - 82.734
     - deg
     - ss_cold
     - schematic, extracted cdac
     - 1
     - met
   * - Phase margin of the Vcm buffer with the array released
     - at least 45
     - 108.04
     - deg
     - ss_cold
     - schematic, extracted cdac
     - 1
     - met
   * - Code error of the first word after power-up with the input present, typical
     - at most 1.5
     - 0
     - LSB
     - tt vin_level=0.064453
     - schematic, extracted cdac
     - 1
     - met
   * - Code error of the first word after power-up with the input present, every corner
     - at most 3
     - 0
     - LSB
     - tt vin_level=0.064453
     - schematic, extracted cdac
     - 1
     - met
   * - Worst code error while the supply droops from 1.32 to 1.08 V in 2 us and returns
     - at most 1.5
     - 0
     - LSB
     - tt
     - schematic, extracted cdac
     - 1
     - met
   * - Shift of vtop against vcmh for a 1.32 to 1.08 V supply step after sampling
     - at most 1
     - 0.25438
     - LSB
     - ff_hot
     - schematic, extracted cdac
     - 1
     - met
   * - Worst INL on the model
     - at most 0.5
     - 0.082005
     - LSB
     - tt
     - model
     - 1
     - met
   * - Worst DNL on the model
     - at most 0.5
     - 0.12495
     - LSB
     - ff_hot
     - model
     - 1
     - met
   * - Worst bit weight error against its binary share, extracted
     - at most 0.25
     - 0.054083
     - LSB
     - ff_hot
     - extracted
     - 2
     - met
   * - Sum of the bit weight errors, a bound on any code's error from the weights, extracted
     - at most 0.5
     - 0.17159
     - LSB
     - ff_hot
     - extracted
     - 2
     - met
   * - Capacitance from vtop to vss and the supplies as a share of the array, extracted
     - at most 10
     - 1.9989
     - %
     - ff_hot
     - extracted
     - 2
     - met

.. results table ends

Notes on the table:

- The model's rows come from the model bench at each corner. It runs the block decks at that
  corner on transistors, fits the model's parameters, converts a coherent sine of 1019 cycles in
  2048 samples (49.76 kHz) at full scale less half an LSB, and runs the 16 levels on transistors
  to compare their codes with the model's. The comparator's noise is the .noise estimate of the
  noise row, drawn as seeded random numbers (seed 1). The table calls these rows "schematic"
  because their parameters come from the schematic with the extracted cdac.
- The power-down row is the whole macro on transistors at tt and 85 C with en low: the analog
  blocks, the hold gates on the lines into them, the logic's supply switch and the routed logic
  as a SPICE netlist of the kit's cells.
- The logic draws no current in d_cosim, so the power row adds the routed flow's estimate of the
  logic's power at 1 MHz to the analog power on transistors.
- The two MSB settling rows miss their 200 ns limit with a full-scale input, at ss_cold and
  -20 C (253.37 ns at 85 C); a 0 V input reads 56.0 ns at -20 C and 42.3 ns at 85 C in
  ``signoff sim signoff/bandtag_sar.toml dac_settle --corner ss_cold --samples 0 --at
  temp=-20,85`` at commit 04d56ab, the same deck. The rows are open in ``signoff/pending``.
- The sampled-offset row is the offset deck on transistors, which the model bench runs at each
  corner for its fit and whose figures it prints again.

Curves
------

Bias current against supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/bias_supply.png
   :width: 600

The bias generator's output current over the supply range at each corner, from the schematic in
run 1. The legend gives the bias_supply bench's own figure, the spread of the current over the
range as a share of its mean.

Power by block
~~~~~~~~~~~~~~

.. image:: plots/power.png
   :width: 600

The power at tt (1.2 V, 27 C) while the converter runs at 100 kS/s, from the schematic with the
extracted cdac, all from run 1. The three upper bars are static currents from block benches at
1.2 V, each block on a supply of its own: the bias generator with both outputs loaded
(bias_supply), the comparator with the latch in reset (comparator_dc) and the Vcm buffer at rest
(vcm_step). The other bars come from the power deck, averaged over two conversions. The rest of
vdd is the deck's vdd power less the three static powers, and holds the switching of the
reference drivers, the latch and the sampler and the interface buffers. The vref part is the
charge that the cdac draws from vref together with the Vcm buffer's divider, and the logic's part
is the routed flow's estimate at 1 MHz.

Drawn cdac
~~~~~~~~~~

.. image:: cdac_layout.png
   :width: 400

The unit array of the cdac in its ring of dummies, with the reference switches and their drivers
below it, drawn from the GDS that the layout script writes.

Spectrum and linearity
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/model_spectrum.png
   :width: 600

.. image:: plots/model_linearity.png
   :width: 600

The spectrum of the model's 2048-sample sine near Nyquist and its DNL and INL over every code,
at the corner where the model's SNDR is lowest, from the model bench in run 1. The spectrum is
read with a rectangular window because the record is coherent, as the bench reads it. The
transitions of the linearity plot come from a noise-free ramp of 64 points per LSB through the
model, so they show the weights of the extracted cdac and the reference's settling residue. The
comparator's noise and the sampler's tracking delay, which needs a moving input, are not in them.

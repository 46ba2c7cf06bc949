Crossings
=========

The locked corners pair slow devices with cold, low supply and slow passives, and fast devices
with hot, high supply and fast passives. The specification's ranges also allow the crossings
below. The configuration ``signoff/crossings.toml`` (kind models, schematic blocks with the
extracted cdac) runs each block's short benches at each of them, the first word after power-up at
mid-scale, at the centre of code 254 and at the reference, and the comparator's offset over eight
mismatch seeds at the crossing where the preamplifier's gain is lowest. CI runs it whole beside the
locked configuration, so a figure with no value is a miss there and the record cannot go stale.
``make crossings`` runs it alone and rewrites the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_fast_passives
     - ss
     - 1.08 V
     - -20 C
     - res, cap and hbt bcs
   * - ff_hot_low_supply
     - ff
     - 1.08 V
     - 85 C
     - res, cap and hbt wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - typical
   * - ss_hot_fast_passives
     - ss
     - 1.08 V
     - 85 C
     - res, cap and hbt bcs
   * - ff_cold_low_supply
     - ff
     - 1.08 V
     - -20 C
     - res, cap and hbt wcs
   * - ff_cold_high_supply
     - ff
     - 1.32 V
     - -20 C
     - typical

Results
-------

The table is written by ``crossings/report.py`` from the last crossings run. Each cell holds the
worst figure at that crossing, and a figure past its limit is marked as missed.

.. crossings table begins

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_fast_passives
     - ff_hot_low_supply
     - ss_hot
     - ff_cold_high_supply
   * - Bias current change over 1.08 to 1.32 V
     - at most 3 %
     - 0.6749
     - 0.3626
     - 0.2263
     - 0.1028
   * - Bias current within 5% of final after enable
     - at most 1500 ns
     - 379.9
     - 1808 (missed)
     - 701.8
     - 826.6
   * - Phase margin of the bias generator loop
     - at least 45 deg
     - 59.14
     - 82.1
     - 72.68
     - 68.51
   * - Tracking delay change of the bottom-plate lines over 0 to 1 V
     - at most 3 ns
     - 1.661
     - 0.3634
     - 0.3776
     - 0.3151
   * - Vcm error 1 us after a full-scale step on the array
     - at most 10 mV
     - 5.856
     - 28.02 (missed)
     - 3.438
     - 7.853
   * - Vcm error at the end of the first sampling phase after en rises
     - at most 10 mV
     - 3.379
     - 17.1 (missed)
     - 8.698
     - 11.48 (missed)
   * - Settled Vcm against 0.45 x vref after en rises
     - at most 10 mV
     - 1.528
     - 9.647
     - 2.158
     - 0.8531
   * - Phase margin of the Vcm buffer with the array attached
     - at least 45 deg
     - 83.31
     - 81.76
     - 84.79
     - 83.51
   * - Phase margin of the Vcm buffer with the array released
     - at least 45 deg
     - 108.8
     - 107.4
     - 109.4
     - 110.5
   * - MSB settling to a quarter LSB
     - at most 200 ns
     - 94.09
     - 170.6
     - 87.99
     - 79.4
   * - Preamplifier gain
     - at least 10
     - 5.645 (missed)
     - 8.204 (missed)
     - 4.937 (missed)
     - 15.94
   * - Drain-source voltage left on the preamplifier tail
     - at least 100 mV
     - 139.3
     - 330.7
     - 205.6
     - 453.8
   * - Decision time for 1 mV of input, both signs
     - at most 50 ns
     - 1.509
     - 1.363
     - 1.045
     - 0.7117
   * - Wrong decisions for 1 mV of input, both signs
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - Wrong decisions for 0.5 mV after a large opposite input
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - MSB threshold error with the sampler and the array attached, no mismatch
     - at most 0.5 LSB
     - no value
     - no value
     - no value
     - no value
   * - Code error of the first word after power-up with the input present
     - at most 3 LSB
     - 0
     - 0
     - 0
     - 0

.. crossings table ends

The run above was made by ``make crossings`` on the schematic blocks with the extracted cdac,
after the vcmh balance capacitor, the matched vcmh switch and the widened small-line gates were
in place. It took 11 minutes on 8 cores shared with other runs.

Findings
--------

Every crossing converts. The first word after power-up is exact at mid-scale and at the centre of
code 254 at all four crossings, and every comparator decision and latch-memory case is right.
These rows missed in that run. The last two have since been met, and the first stands in the
list of open items:

- Preamplifier gain, at three crossings (crossing_preamp_gain). The preamplifier's output level
  is its share of the generator's VGS/R current times an rhigh load. Slow and cold with fast
  passives the current is 406 nA, against 217 nA at ss_cold, and the output sits at 0.879 V with
  the tail at 0.941 V, so the pair leaves saturation and the gain falls to 5.6. Slow and hot the
  output sits 80 mV under the tail (gain 4.9). Fast and hot at 1.08 V with slow passives the
  current is 111 nA and the output sits at 0.33 V (gain 8.2). At ss_hot_fast_passives, added
  after the run of the table, a design review read 0.87 in plain ngspice. Two attempts with a
  degenerated copy of the generator's current met the gain at every locked corner and crossing,
  but were not kept (see the design notes), so the item stays open.
- The Vcm buffer at fast, hot and 1.08 V with slow passives (crossing_vcm_buffer). The buffer's
  bias is a copy of the generator's current, 111 nA there against 236 nA at tt, and its class-AB
  boost and the wake-up stage scale with it. vcm_step reads 28 mV and vcm_wake 17.1 mV against
  10 mV, and the offset bench stopped because Vcm sat 62 mV high before its sample, so the
  sampled offset has no value at any crossing in the table. Its run logs give 0.018 LSB at the
  other three crossings. Fast and cold at 1.32 V, vcm_wake reads 11.5 mV. Three attempts at the
  buffer are recorded in the design notes. The best met vcm_recovery at every corner and crossing
  (worst 8.9 mV) but read 10.15 mV in vcm_wake at ff_hot. A fourth design, with a tail boost
  gated from the divider and a wake-up stage of lower offset (attempt 7 in the design notes),
  has since met every Vcm row at every corner and crossing in single runs of signoff sim, and
  the offset bench reads 0.014 LSB at this crossing. The table above is from the run before it.
- Bias start-up at fast, hot and 1.08 V with slow passives. The current settled within 5% 1.81 us
  after en, against 1.5 us, in the run of the table. The generator's compensation capacitor was
  then cut from 0.66 to 0.49 pF (the third attempt in the design notes), and a single run of
  bias_startup at that crossing reads 1381 ns. The table's bias rows are from the run before
  that change, and the crossings have not been run whole since.

Levels over mismatch at ss_cold
-------------------------------

No row runs mismatch at ss_cold, so ``make levels-seeds`` runs the levels deck over the eight
mismatch seeds of the locked configuration at ss_cold once, outside CI, with the schematic blocks
and the extracted cdac. The table below is rewritten from that run. It gives each seed's worst
code error over the 16 levels and its analysis time, or the reason that the run stopped, and the
target fails when any seed gives no code error.

.. levels seeds record begins

.. list-table::
   :header-rows: 1

   * - Seed
     - Code error (LSB)
     - Analysis time (s)
   * - 1
     - 0
     - 411
   * - 2
     - 0
     - 395
   * - 3
     - stopped: Timestep too small; time = 5.52186e-06, timestep = 1.25e-19: cause unrecorded.
     - none
   * - 4
     - 1
     - 383
   * - 5
     - 0
     - 380
   * - 6
     - 0
     - 373
   * - 7
     - 0
     - 356
   * - 8
     - 1
     - 359

.. levels seeds record ends

The table above is from one run of ``make levels-seeds`` on 8 cores shared with other runs, made
while the levels deck ran at a relative tolerance of 2e-4 with a breakpoint at each of the
logic's clock and enable edges. That pair was withdrawn, because mismatch sample 4 at tt then
stopped on "timestep too small" (the design notes give the cases), so the table is not of the
deck as it stands. With the deck as it stands, a design review's run of the same seeds stopped
seeds 2, 6 and 7 on "time reversal in Icarus Shim VPI" and seed 5 on "timestep too small" at
8.36 us, and the four other seeds read 0, 1, 1 and 1 LSB. Direct runs of seeds 2 and 5 stopped in
the same way. The seeds are among the open items.

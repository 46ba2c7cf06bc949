Crossings
=========

The locked corners pair slow devices with cold, low supply and slow passives, and fast devices
with hot, high supply and fast passives. The specification's ranges also allow the crossings
below. The configuration ``signoff/crossings.toml`` (kind models, schematic blocks with the
extracted cdac) runs each block's short benches at each of them, the first word after power-up at
mid-scale, at the centre of code 254 and at the reference, and the comparator's offset over eight
mismatch seeds at the crossing where the preamplifier's gain is lowest, and the Vcm rows over
eight mismatch seeds at ff_cold_high_supply and ss_hot_fast_passives. CI runs it whole after the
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
     - ss_hot_fast_passives
     - ff_cold_low_supply
     - ff_cold_high_supply
   * - Bias current change over 1.08 to 1.32 V
     - at most 3 %
     - 0.6749
     - 0.3626
     - 0.2263
     - 1.084
     - 0.09612
     - 0.1028
   * - Bias current within 5% of final after enable
     - at most 1500 ns
     - 345.5
     - 1381
     - 486.3
     - 631.5
     - 1041
     - 882
   * - Phase margin of the bias generator loop
     - at least 45 deg
     - 51.99
     - 79.69
     - 67.98
     - 69.31
     - 64.05
     - 62.95
   * - Tracking delay change of the bottom-plate lines over 0 to 1 V
     - at most 3 ns
     - 1.661
     - 0.1263
     - 0.3858
     - 0.3705
     - 0.1889
     - 0.2051
   * - Vcm error 1 us after a full-scale step on the array
     - at most 10 mV
     - 6.159
     - 4.398
     - 6.587
     - 8.184
     - 2.981
     - 4.272
   * - Vcm error at the end of the first sampling phase after en rises
     - at most 10 mV
     - 0.1171
     - 6.014
     - 2.644
     - 6.168
     - 0.6592
     - 5.472
   * - Settled Vcm against 0.45 x vref after en rises
     - at most 10 mV
     - 1.489
     - 3.578
     - 2.098
     - 2.702
     - 0.764
     - 1.057
   * - Wake-up hold of the Vcm buffer still set 20 us after en rises
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Vcm error 1 us after a full-scale step on the array, every mismatch seed
     - at most 10 mV
     - not run here
     - not run here
     - not run here
     - 8.715
     - not run here
     - 4.782
   * - Vcm error at the end of the first sampling phase after en rises, every mismatch seed
     - at most 10 mV
     - not run here
     - not run here
     - not run here
     - 9.427
     - not run here
     - 6.302
   * - Settled Vcm against 0.45 x vref after en rises, every mismatch seed
     - at most 10 mV
     - not run here
     - not run here
     - not run here
     - 5.416
     - not run here
     - 6.764
   * - Phase margin of the Vcm buffer with the array attached
     - at least 45 deg
     - 82.6
     - 84.61
     - 84.08
     - 83.89
     - 83.56
     - 83.22
   * - Phase margin of the Vcm buffer with the array released
     - at least 45 deg
     - 108.2
     - 110.4
     - 109.1
     - 109.2
     - 109.6
     - 109.8
   * - MSB settling to a quarter LSB
     - at most 200 ns
     - 182.5
     - 734.8 (missed)
     - 204.8 (missed)
     - 169
     - 897 (missed)
     - 802.7 (missed)
   * - Preamplifier gain
     - at least 10
     - 39.32
     - 14.46
     - 28.42
     - 27.85
     - 25.26
     - 26.91
   * - Drain-source voltage left on the preamplifier tail
     - at least 100 mV
     - 142.9
     - 330.7
     - 209.4
     - 194.7
     - 256.2
     - 454
   * - Tail voltage less the preamplifier output level, the pair's own drain-source voltage
     - at least 150 mV
     - 384.1
     - 429
     - 313.1
     - 248.5
     - 478.4
     - 493.3
   * - Decision time for 1 mV of input, both signs
     - at most 50 ns
     - 1.357
     - 1.595
     - 1.091
     - 0.8466
     - 2.518
     - 2.61
   * - Wrong decisions for 1 mV of input, both signs
     - at most 0
     - 0
     - 0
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
     - 0
     - 0
   * - Kickback on vcmh near the threshold
     - at most 1 mV
     - 0.1753
     - 0.1301
     - 0.1694
     - 0.209
     - 0.1361
     - 0.1395
   * - Preamplifier tail current change over 1.08 to 1.32 V
     - at most 3 %
     - 2.59
     - 0.9976
     - 1.287
     - 2.418
     - 1.053
     - 1.118
   * - Input-referred comparator noise, the latch divided by the preamplifier gain, an estimate from .noise
     - at most 400 uV
     - 75.17
     - 165.3
     - 106.9
     - 107
     - 99.85
     - 93.96
   * - Comparator input offset, sigma over mismatch seeds
     - at most 2 mV
     - not run here
     - 1.282
     - not run here
     - not run here
     - not run here
     - not run here
   * - MSB threshold error with the sampler and the array attached, no mismatch
     - at most 0.5 LSB
     - 0.02148
     - 0.01367
     - 0.02148
     - 0.02148
     - 0.001953
     - 0.02539
   * - Code error of the first word after power-up with the input present
     - at most 3 LSB
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

.. crossings table ends

The table above is from the crossings configuration in the whole CI run of 25 December 2026 at
commit bd95a6a, a clean clone with an empty HOME (schematic blocks with the extracted cdac), which
ended SIGNOFF OPEN for this configuration: 25 of 26 items met, and the MSB settling row missed at
four crossings with a full-scale input, open in ``signoff/pending``. The settling deck samples
both a 0 V and a full-scale input; the full-scale input is the worse at every crossing (0 V reads
at most 72.7 ns in ``signoff sim signoff/crossings.toml dac_settle --samples 0`` at commit
04d56ab, the same deck). A row that the configuration runs at named crossings only (the rows over
mismatch seeds) reads "not run here" elsewhere; over the seeds the worst sample is given, and for
the comparator's offset the sigma of the eight samples.

Findings
--------

Every crossing converts, and the first word after power-up is exact at mid-scale, at the centre
of code 254 and at the reference at all six crossings. Earlier runs of these crossings found the
faults below, each now mended and held by a row that CI runs here:

- Preamplifier gain. The preamplifier's output level used to be its share of the generator's
  VGS/R current times an rhigh load, so it followed the generator's VGS and not the pair. Slow
  and cold with fast passives the output sat 62 mV under the tail (gain 5.6), slow and hot 80 mV
  (gain 4.9), slow and hot with fast passives 36 mV (gain 0.87), and fast and hot at 1.08 V with
  slow passives the level fell to 0.33 V (gain 8.2). The loads now return to a node that gates
  two NMOS sinks, so the level is the sinks' VGS. The gain is at least 14.5 (ff_hot_low_supply)
  and pair_headroom holds the pair's own drain-source voltage. The comparator's offset over
  eight seeds at ff_hot_low_supply, where the gain is lowest, is held to 2 mV sigma.
- The Vcm buffer. Its bias is a copy of the generator's current, 111 nA at ff_hot_low_supply
  against 236 nA at tt, and vcm_step read 28 mV and vcm_wake 17.1 mV there against 10 mV. A
  weak-inversion boost gated from the divider's 0.2 x vref tap and a wake-up stage of lower
  offset meet every Vcm row at every crossing. On the 0.15 x vref tap, a design review found
  vcm_step at 12.2 mV at ff, -20 C and 1.08 V with slow passives, which is now the crossing
  ff_cold_low_supply.
- The Vcm buffer over mismatch. Over eight seeds the settled Vcm had a sigma of 6.3 mV at
  ff_cold_high_supply, and vcm_level read up to 13.2 mV there and vcm_wake up to 11.1 mV at
  ss_hot_fast_passives. The main pair and the load's fingers now have four times their area,
  and the rows over the seeds at both crossings run here.
- Bias start-up at fast, hot and 1.08 V with slow passives took 1.81 us against 1.5 us before
  the generator's compensation capacitor was cut from 0.66 to 0.49 pF. It reads 1381 ns, the
  row's smallest margin at any corner or crossing (8%).
- The power-up deck stopped on "time reversal in Icarus Shim VPI" at ss_hot at every input
  level. Each edge of the logic's clock and enable is now a breakpoint in that deck.
- The MSB settling deck and the model's settling run lost their operating point at ss_cold and
  ss_cold_fast_passives once the preamplifier had its sink loads. They now ramp the supplies from
  zero and keep the last 3.5 us of the run. The settling deck then ran at its 0.1 ns print step
  as its step limit, and in a whole CI run it did not finish within 30 minutes at any crossing.
  It now holds its steps to 1 ns.
- The offset bench's operating point failed at ss_cold_fast_passives once the Vcm buffer's pair
  and load fingers had grown. The run now ramps the supplies from zero, once, and its twelve
  trials follow as frames of one transient with the first trial at 0 LSB, so that the start-up
  is the same whatever the threshold.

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
     - 412
   * - 2
     - 0
     - 406
   * - 3
     - 1
     - 418
   * - 4
     - 0
     - 426
   * - 5
     - 0
     - 437
   * - 6
     - 0
     - 454
   * - 7
     - 0
     - 434
   * - 8
     - 0
     - 422

.. levels seeds record ends

The table above is from one run of ``make levels-seeds SEEDS_JOBS=5`` on the deck as it stands
(steps held to 5 ns and a breakpoint at each edge of the logic's clock and enable), on 8 cores
shared with single-corner runs of the other co-simulated decks. Every seed finished, with at most
1 LSB of error. An earlier design review's run of the same seeds, with steps of up to 100 ns and no edge
breakpoints, stopped seeds 2, 6 and 7 on "time reversal in Icarus Shim VPI" and seed 5 on
"timestep too small" at 8.36 us (the design notes give the cause).

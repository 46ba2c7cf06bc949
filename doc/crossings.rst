Crossings
=========

The locked corners pair slow devices with cold, low supply and slow passives, and fast devices
with hot, high supply and fast passives. The specification's ranges also allow the crossings
below, and each block's shortest bench is run once at each of them, outside CI, by
``make crossings`` (configuration ``crossings/crossings.toml``, kind models, on the schematic
unless a row says otherwise).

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
     - not run
     - not run
     - not run
     - not run
   * - Code error of the first word after power-up with the input present
     - at most 3 LSB
     - 0
     - 0
     - 0
     - 0

.. crossings table ends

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

Not run yet.

.. crossings table ends

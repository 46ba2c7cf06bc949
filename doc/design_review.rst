Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults that they could show. A second reading
of the plan added cases S1 to S3. The table keeps each finding, its severity, the fix that the
design carries and the bench or run that covers it. A case that no run covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - A common-source sensing device that drives the feeder's gate directly closes a loop with two
       inversions. It latches near I = VDD/R1, which moves about 20% over the supply range.
     - Blocks the bias rows and the converter
     - The sensing drain drives a PMOS diode whose copy drives the high-impedance gate node of the
       feeder against a sink that copies the feeder current. Three inversions make the loop
       negative with one VGS of stack.
     - bias_supply, bias_loop, bias_startup at every corner
   * - R1
     - vcmh held only by the preamplifier gate, while vtop holds the whole array. Equal top-plate
       switches inject equal charge into unequal capacitance, 1 to 3.4 LSB of offset at every code.
       A comparator-only run never sees it.
     - Blocks code_error_typical, threatens model_agreement
     - 64 units on vcmh (a quarter of the array) with a switch a quarter of the vtop switch. The
       offset is taken from a run with the sampler and array attached.
     - levels at tt; offset bench (sampled_offset row) at every corner
   * - R2
     - The logic had no reset. An unknown counter at power-up stays unknown, a word abandoned by en
       falling went out with valid, and the latch clock ran in power-down.
     - Blocks logic_reset_unknowns, levels, powerdown_current
     - en is the reset through a two-flop synchronizer, asserted at once and released on the clock.
       In reset, sample, top_rst, valid and the latch clock are low. en falling abandons the word.
     - logic bench (power-up, en falling mid-conversion); powerdown
   * - R3
     - In power-down the bias node X floats. Low, the start-up device fights the pull-up on Z. High,
       the sensing device conducts.
     - Blocks powerdown_current
     - X is clamped to vss while en is low and the start-up device is gated by en.
     - powerdown at 85 C; bias_startup
   * - R4
     - Vcm from a high-impedance divider cannot return the 1.6 pC of a full-scale sample in time and
       is far off its level at the first sample after wake.
     - Blocks the one-conversion wake, misses powerdown_current
     - A class-AB Vcm buffer biased from the generator and gated by en. The levels order alternates
       low and high codes so that every step is large.
     - levels (alternating order, en rising at the start); vcm_step; vcm_wake; powerdown
   * - R5
     - With the compensation capacitor from Z to vss, a supply droop of 0.24 V in 2 us leaves Z
       behind and cuts the bias current by about a third.
     - Degrades margin
     - The compensation capacitor is tied from Z to vdd.
     - droop bench, a stretch row (droop_code_error)
   * - R6
     - A DC tracking rule allows a tracking time constant that varies 2:1 with the input. Near
       Nyquist at ss_cold that gives about 6 LSB of error.
     - Blocks model_sndr once the model carries the sampler
     - The tracking delay must vary by at most 3 ns over 0 to 1 V at ss_cold, decided from the
       switch tables before sizing.
     - sampler_track at every corner; model_sndr (not built yet)
   * - R7
     - At Vcm = 0.6 V the NMOS top-plate switch has almost no drive at ss_cold and 1.08 V, and an
       NMOS preamplifier pair starves its tail.
     - Blocks code_error_corners
     - Vcm is 0.45 V and the preamplifier has a PMOS input pair.
     - levels at ss_cold; dac_settle
   * - R8
     - A grounded compensation capacitor with the feeder in weak inversion needs 7 to 15 pF for 45
       degrees and then misses the start-up time.
     - Blocks bias_stability or bias_startup
     - The feeder and its copies run in strong inversion, and about 2 pF from Z to vdd gives 45
       degrees.
     - bias_loop and bias_startup at every corner
   * - R9
     - The plan's offset budget disagreed with its block table (sigma 2 mV against 0.78 mV).
     - Budget error
     - Systematic terms within 1.0 LSB at tt without mismatch, and 3.5 LSB over the seeds.
     - levels at tt and over eight seeds
   * - R10
     - About 17 full-length transients in CI. Above 7 CPU minutes each the 30-minute aim is lost.
     - Threatens CI
     - The levels deck has a budget of 5 CPU minutes at tt and saves only the nodes that it reads.
     - levels prints cpu_s (267 s at tt, schematic, on a machine shared with other runs)
   * - S1
     - The levels and model rows use ideal schematic weights. Routing of 40 fF from the MSB line to
       vtop moves the code-128 threshold by 3.1 LSB while DRC, LVS and settling still pass.
     - Blocks the extracted layout
     - The analog configuration of the drawn cdac must run dac_settle on the extracted netlist and
       hold each bit's extracted weight error, and the model must read the extracted weights.
     - cdac_weights at every corner of signoff/cdac.toml and dac_settle, both extracted; the
       model is not built yet
   * - S2
     - The test-mode protocol did not say when a code is loaded, how a new one is loaded or which
       decision counts.
     - Blocks a tester built from the datasheet
     - The protocol is fixed in the logic and in the interface notes: eight shifts from the third rising
       edge after test rises, then repeated three-cycle frames, each decision marked by valid. A
       new code is loaded by taking test low for two clocks and raising it again.
     - logic bench; testmode
   * - S3
     - The Vcm buffer is a feedback amplifier whose stability was never shown, with a load that
       changes from about 2 pF to wiring alone.
     - Threatens every conversion row
     - A loop bench of the buffer with top_rst high and low, at every corner, held to 45 degrees.
     - vcm_loop

Interface and timing
====================

The macro is the analog top level cells/sar_adc.spice and the logic rtl/sar_ctrl.sv. The logic
runs on the 1 MHz bench clock and drives the analog blocks through kit buffers at the macro's
edge.

Ports
-----

=========  =========  ==========================================================================
Port       Direction  Function
=========  =========  ==========================================================================
vdd, vss   supply     1.08 to 1.32 V
vref       input      1.0 V reference from the bench
vin        input      0 to 1.0 V, single-ended
clk        input      1 MHz
en         input      high: bias on and conversions back to back; low: power-down and reset
async_en   input      mode, taken while en is low: low for ten clocked decisions, high for
                      self-timed decisions; must be stable from before en rises until en falls
test       input      production-test mode
scan_in    input      forced DAC code in test mode, MSB first
data[7:0]  output     result, held until the next word
valid      output     one-cycle strobe of a new word, or of a new test-mode decision
decision   output     comparator decision, registered at every rising clock edge
=========  =========  ==========================================================================

Conversion
----------

A conversion takes ten clock cycles. Cycles 0 and 1 sample vin on the bottom plates while the
top plate and vcmh are held at Vcm (0.45 V). At the rising edge that starts cycle 2, top_rst and
sample fall and the MSB trial is set. The comparator evaluates at every falling clock edge of
cycles 2 to 9, and the logic takes each decision at the next rising edge. The word appears on
data at the rising edge that starts the next conversion, and valid is high for that one cycle.

en is the logic's reset through a two-flop synchronizer. It is asserted at once and released on
the clock, so the first conversion starts sampling at the second rising edge after en rises. In
reset, sample, top_rst, valid and the comparator clock are low, and no word is given. en falling
in mid-conversion abandons that word. en must be low for at least one rising clock edge after the
supply comes up, because the logic has no reset of its own.

Both modes share the frame of ten clock cycles, the sampling phase and the edge that gives the
word. The diagram below shows one conversion (S: sampling, b7 to b0: the trials).

.. code-block:: text

   cycle        |  0  |  1  |  2  |  3  |  4  | ... |  9  |  0  |
   clk          _/~~\__/~~\__/~~\__/~~\__/~~\__ ... _/~~\__/~~\__
   sample       ~~~~~~~~~~~~\____________________ ... ______/~~~~~
   ten-clock    latch high in the second half of cycles 2 to 9, one trial a cycle
                            |b7 |b6 |b5 |b4 |     ...  |b0 |
   asynchronous all eight trials inside cycles 2 to 5 at every corner
                            |b7|b6|b5|b4|b3|b2|b1|b0|
   wake         ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___ ... ______/~~~~~
   data, valid                                              word out at the edge that starts
                                                            the next sampling phase

Asynchronous decisions
----------------------

With async_en high the eight trials run self-timed after the edge that ends sampling. The logic
raises go, and the settling delay (cells/settle_delay.spice) answers with settled 188 to 376 ns
later, at least 1.25 times the preamplifier's recovery from a saturated trial and several times
the array's settling at every corner and crossing (settle_delay bench). settled clocks
the comparator. Its completion detector raises done after both the StrongARM and its SR latch
have decided, and done registers the decision, sets the next trial on the code lines and drops go,
which resets the delay and the latch. The loop then starts the next trial. After the eighth
decision the logic drops wake, which switches off the preamplifier's tail and the latch until
the next sampling phase. wake rises again at the edge that starts sampling, and the preamplifier
is awake within 510 ns at every corner (comparator_wake bench).

The trials must end within half of the eight cycles that the frame leaves them (4 us, the
decision_window row). The levels_async deck measured 1969 ns at tt (schematic with the extracted
cdac, a `signoff sim` run of the first cut). The word is taken from the trial register at the
tenth edge as in the ten-clock mode. If a decision never completes, the word holds the bits
decided so far, a 1 on the pending trial and 0 below it (128 when the MSB never completes), and
the next conversion starts normally.

In d_cosim the logic's gates have 10 ps delays, so the loop's margin comes from the
transistors: the delay cell, the comparator and the completion detector. The routed flow times
done as a clock of the trial register and bounds the other paths of the loop (doc/notes/flow.rst).
Test mode uses the clocked comparator in both modes.

Power-down
----------

While en is low the logic's supply is switched off by a header switch, and the clock into the
logic is stopped at the macro's edge. The clock may keep running at the clk pin. AND gates at the
analog edge hold sample, top_rst, the comparator clock and the code lines low, which is what the
logic drives in reset. data, valid and decision come straight from the logic and are not driven
while en is low, so the word must be read before en falls.

When en rises, the header charges the logic's supply, and the logic's reset is released only
once that supply has passed the threshold of the gate that releases it. That release lags en by
about 2.3 ns at ss_cold, well inside the 100 ns that the logic's timing constraints allow en, so
the first conversion still starts sampling at the second rising edge after en rises.

Test mode
---------

Test mode lets a tester find the input that trips any one trial code without a histogram. test
passes through a two-flop synchronizer like en.

1. The tester raises test ahead of a rising clock edge N. Any conversion in progress is
   abandoned.
2. The logic takes scan_in at exactly eight rising edges, N + 2 to N + 9, MSB first. scan_in must
   be stable around each of these edges.
3. From edge N + 10 the logic repeats a frame of three cycles. Cycles 0 and 1 sample vin, and
   cycle 2 compares it with the forced code. The decision of the frame is registered at the
   rising edge that ends cycle 2, where the next frame starts sampling. valid is high for the one
   cycle that follows, and only decisions marked by valid follow a real comparison.
4. The tester may change vin as soon as it sees valid, because the frame that starts at that edge
   samples for two whole cycles.
5. A new code is loaded by taking test low for at least two rising edges and raising it again,
   which starts again at step 1. With test low the logic returns to normal conversions, starting
   with a sampling phase.

When en and test rise together, both synchronizers are released at the same edge, and the eight
shift edges follow the same rule. A bisection of one threshold in steps of a fraction of an LSB
takes ten to twelve frames, about 30 to 36 cycles, after the eight shift cycles.

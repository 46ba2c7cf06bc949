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
the clock, so the first conversion starts sampling at the third rising edge after en rises. In
reset, sample, top_rst, valid and the comparator clock are low, and no word is given. en falling
in mid-conversion abandons that word. en must be low for at least one rising clock edge after the
supply comes up, because the logic has no reset of its own.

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
the first conversion still starts sampling at the third rising edge after en rises.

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

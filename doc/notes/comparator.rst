Comparator
==========

Design
------

The comparator is a resistively loaded PMOS preamplifier followed by an NMOS StrongARM
latch and an SR latch of kit NOR gates. The preamplifier pair (W = 24 um, L = 1 um) runs in
weak inversion at about 0.75 uA a side, with a gm/ID near 29 V^-1 at tt. Its rhigh loads
(805 kohm each) set the output level near 0.6 V, which gives the NMOS latch pair
(W = 1 um, L = 0.26 um) about 0.17 V of overdrive at ss_cold. A PMOS latch pair would have
had no gate drive left at 1.08 V with its gates at that level, so the latch is NMOS.

The tail is five repeated PMOS units copied from a PMOS diode, which is fed by a 1:1 copy of
the 250 nA receiving diode on ibias. The pair's well is tied to vdd. The body effect lifts the
tail node, so the pair stays in saturation with its drain at 0.6 V.

==========  =========  =======================================================
Port        Direction  Function
==========  =========  =======================================================
vtop, vcmh  input      top plate and reference node, near 0.45 V
ibias       input      250 nA into the w=1u l=4u receiving diode
clk         input      high: evaluate, low: reset
dp          output     high when v(vcmh) > v(vtop) at the last rising clk edge
dn          output     complement of dp, held by the SR latch through reset
==========  =========  =======================================================

We made the following choices:

- A 30 fF cap_cmim on each preamplifier output divides the charge that the latch pair kicks
  onto it when clk rises and falls. The output time constant is then about 40 ns at tt.
- Each StrongARM output drives one kit inverter, and the inverters set the NOR latch.
- The benches feed ibias from 3 V through a resistor that follows the corner's rhigh sheet and
  its temperature coefficients, so the current follows the resistor corner as the VGS/R
  generator's does. The preamplifier output level is then set by a ratio of rhigh values and
  moves only with the generator's VGS.

Results
-------

All figures are from the schematic, one bench run at each corner. comparator_offset at tt with
8 mismatch samples gives an offset sigma of 1.16 mV (samples from -1.67 to 1.93 mV) and a
hysteresis of at most 0.005 mV. Its nominal ff_hot run stalls (see below).

=======================  =====  =======  =======  =================
Figure                   tt     ss_cold  ff_hot   Bench
=======================  =====  =======  =======  =================
preamp_gain              15.9   18.1     12.8     comparator_dc
supply_ua (clk low)      1.81   1.18     2.90     comparator_dc
tail_headroom_mv         323    166      489      comparator_dc
decision_ns              0.60   1.63     0.47     comparator_timing
wrong_decisions          0      0        0        comparator_timing
memory_errors            0      0        0        comparator_timing
kickback_small_vtop_mv   0.17   0.11     0.21     comparator_timing
kickback_small_vcmh_mv   0.57   0.39     0.71     comparator_timing
kickback_mv (any input)  3.5    2.5      4.2      comparator_timing
noise_uv_rms             100    84       126      comparator_noise
hysteresis_mv            0.005  0.005    stalled  comparator_offset
=======================  =====  =======  =======  =================

The noise figure is an estimate from .noise. ngspice has no periodic noise analysis and its
devices are silent in transient. The output noise of the preamplifier is integrated from
10 Hz to 1 GHz and divided by its gain at 10 Hz. The upper limit lies far above the
preamplifier's own pole (about 4 MHz) and near the bandwidth of a latch that integrates for
under a nanosecond, so the latch sees the whole preamplifier band. The lower limit covers the
length of a long FFT record. The latch's own noise, divided by the preamplifier gain, is not
included. The bench checks that rhigh makes thermal noise in .noise: a spare copy of the load
resistor must show 4kTR within 10%, and the ratio is printed as resistor_noise_ratio (1.00 at
every corner).

The offset is the mean of the thresholds found on a rising and a falling ramp of vtop
(0.1 mV a decision, 4 mV either side of vcmh), and the hysteresis is their difference. A
sample whose offset lies outside the ramp makes the run fail.

Design notes
------------

- The first DC run read 28 uA of static current. The SR latch had settled at its metastable
  point in the operating point and stayed there, drawing crowbar current in its gates and
  in the load inverters. The DC bench now clocks one decision before it measures.
- The preamplifier output sat 20% higher than planned. The rhigh model narrows the drawn width
  by 0.08 um in all, not by 0.04 um, and the NMOS copy of the ibias diode carries about 300 nA
  because its drain sits at 0.8 V against 0.27 V on the diode. The sizing script now uses the
  model's width, the mirror gain of 1.2 is taken as measured, and the tail has five units instead
  of six, which keeps the preamplifier at 1.8 uA.
- With the pair's well on its source the drain of the pair came within 0.12 V of its source,
  and the gain fell short of the table estimate. The well was moved to vdd.
- A 0.5 mV trial after a 0.5 V opposite one was decided wrongly at tt. The NAND latch sat
  directly on the StrongARM outputs, and the input of the gate whose output was about to
  switch carried more Miller charge than the other, so the latch preferred its last decision.
  Each StrongARM output now drives an inverter that starts low after every reset, and the
  inverters set a NOR latch.
- Kickback on vcmh was 1.7 mV at every decision with the first latch pair (W = 2 um). Halving
  the pair and adding the 30 fF output capacitors brought it to about 0.6 mV on vcmh and 0.17 mV
  on vtop near the threshold. The charge is the same on both nodes, and vcmh, with a quarter of
  the capacitance, moves four times as far. With vtop at 0.95 V the pair is fully steered and
  its conducting device leaves saturation, so the kick on vcmh reaches about 4 mV. It returns
  at reset and has not changed a decision.
- With the VGS/R generator cell in place of the bench feed (a hand run of comparator_dc outside
  CI, 733 kohm loads), the gain at ff_hot was 9.4, because the generator's VGS falls at the fast,
  hot corner. The loads were raised to 805 kohm. The ff_hot output level is then still 0.2 V
  below the pair's source.
- With the higher loads, the 0.5 mV memory trial failed at ss_cold. The preamplifier output
  needs about 70 ns a time constant there to recover from a full swing, and the bench changed
  vtop 100 ns after clk fell, which left it 400 ns. The bench now changes vtop as clk falls, as
  the DAC code does, and the trial passes.
- Runs of comparator_offset stopped with "timestep too small" at clk edges, naming ibias, vtop
  or vcmh, in up to half of the mismatch samples and once in the nominal tt run. A failing run
  stops at exactly the same edge whatever the solver options, so the cause is a kink in some
  device model that a given time grid happens to hit. None of these cured it for good: a kit
  rhigh in place of a current-controlled copy as the bench's ibias feed, a plain resistor that
  follows the rhigh sheet in its place, 200 fF on ibias, a 2 ns largest step, a 1 Tohm or
  1 Gohm shunt on every node (.option rshunt) and itl4=100. A 96 fF cap_cmim on ibias inside
  the cell made it worse (four of eight samples stopped) and was taken out. The 0.5 ns largest
  step of the timing deck, which has never stalled, let the failing runs finish. The offset
  deck now uses it with a shorter ramp (4 mV either side), and keeps the 1 Gohm shunt, which
  moves the gain and ibias by about 0.1%. All eight mismatch samples then finished, but the
  nominal ff_hot run still stalls at ibias at 20.5 us. An earlier version of the deck (2 ns
  step) finished at ff_hot with an offset of 0.00 mV and a hysteresis of 0.005 mV. Top-level
  decks may meet the same stall.

Open points
-----------

- The stall of comparator_offset at ff_hot is not solved. The device whose model kinks has not
  been found. A search would dump the node voltages just before the failing edge and step each
  StrongARM and mirror device alone.
- The comparator benches feed ibias from a resistor that follows the rhigh sheet, not from
  the generator cell. The generator
  run above should become the bench feed, or a crossing run, once the generator is final.
- Latch noise is not simulated. Its share, divided by the preamplifier gain, is expected to be
  small next to 100 uV, but no run shows it.
- The memory trial passes at ss_cold, but its margin was not measured. A trial smaller than
  0.5 mV, or a search for the smallest input decided right, would show it.

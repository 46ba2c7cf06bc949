Comparator
==========

Design
------

The comparator is a resistively loaded PMOS preamplifier followed by an NMOS StrongARM
latch and an SR latch of kit NOR gates. The preamplifier pair (W = 24 um, L = 1 um) runs in
weak inversion at about 0.7 uA a side, with a gm/ID near 29 V^-1 at tt. Its rhigh loads
(890 kohm each) set the output level near 0.63 V at tt. A PMOS latch pair would have had no
gate drive left at 1.08 V with its gates at that level, so the latch is NMOS.

==========  =======  =======  ======  ========  ==========================================
Device      Drain    Gate     Source  W/L (um)  Role
==========  =======  =======  ======  ========  ==========================================
XMBCD       ibias    ibias    bd      1/4       upper diode, sets the cascode gate
XMBD        bd       bd       vss     1/4       receiving diode
XMBN        bm       bd       vss     1/4       1:1 copy
XMBC        pbias    ibias    bm      1/4       cascode of the copy
XMBP        pbias    pbias    vdd     8/8       diode of the tail mirror
XMT1..XMT6  tail     pbias    vdd     8/8       tail units, 1.41 uA in all at tt
XMIT        outa     vtop     tail    24/1      pair, well on vdd
XMIC        outb     vcmh     tail    24/1      pair, well on vdd
==========  =======  =======  ======  ========  ==========================================

The generator sources its output into a stack of two NMOS diodes (XMBCD on XMBD), so
ibias sits at two VGS (0.57 V at tt). XMBN copies XMBD into the PMOS diode XMBP through the cascode XMBC,
whose gate is the top of the stack. XMBN's drain is then held at the level of XMBD's drain,
and the copy does not move when vdd moves the drain of XMBC. The tail is six repeated PMOS
units of 8/8 um copied 1:1 from XMBP. The units are long because their drain swings with vdd
and their diode's drain does not.

The pair's well is tied to vdd. The body effect lifts the tail node, which leaves the pair
room to saturate at ss_cold, where the output level is highest.

The balance capacitor XCBAL (cap_cmim, 27.5 um square, 1.14 pF) brings vcmh to about the
capacitance of the top plate, near 1.8 pF each with the array, the pair's gates, the switches
and the wires. Every charge that reaches both inputs alike then moves them alike: the pair's
gate-to-well charge when vdd moves, the charge that a moving tail couples through the gates,
and the common part of the latch kick.

==========  =========  =============================================================
Port        Direction  Function
==========  =========  =============================================================
vtop, vcmh  input      top plate and reference node, near 0.45 V
ibias       input      240 nA from the generator into the two-diode stack
clk         input      high: evaluate, low: reset
dp          output     high when v(vcmh) > v(vtop) at the last rising clk edge
dn          output     complement of dp, held by the SR latch through reset
==========  =========  =============================================================

We made the following choices:

- A 30 fF cap_cmim on each preamplifier output divides the charge that the latch pair kicks
  onto it when clk rises and falls. The output time constant is then about 40 ns at tt.
- Each StrongARM output drives one kit inverter, and the inverters set the NOR latch.
- Every comparator bench is fed from the bias_vgsr cell, as the converter is. The output level
  is then a ratio of rhigh values times the generator's VGS, so it runs from 0.46 V at ff_hot
  to 0.79 V at ss_cold, and the loads are sized for the gain at ff_hot.

Supply droop
------------

In the first landing the droop bench read 215 for 220 and 141 for 136 when vdd fell from 1.32 to
1.08 V in 2 us during the trials. The pair's gate-to-well capacitance (about 51 fF a side) puts
equal charge on vtop and on vcmh, and vcmh held a third of vtop's capacitance. The uncascoded
copy into the tail's diode added a tail current that followed vdd.

With the cascoded tail mirror and the 890 kohm loads in place, we tried four ways out on the
schematic. The droop figure is droop_hold at tt, ss_cold and ff_hot. The gain is comparator_dc
at ff_hot, and the kickback is kickback_small_vcmh_mv of comparator_timing at ss_cold, run
while vcmh was fed through 40 kohm in that bench.

===========================  ==================  ======  =============
Pair's well, vcmh            droop_hold (LSB)    Gain    Kickback (mV)
===========================  ==================  ======  =============
vdd, no balance              4.85, 4.41, 5.37    10.70   0.89
tail, no balance             0.06, 0.19, 0.05    10.30   1.84
vref, no balance             0.04, 0.14, 0.03    10.54   1.13
vdd, 1.14 pF on vcmh         0.09, 0.04, 0.11    10.70   0.28
===========================  ==================  ======  =============

The well on the tail takes the body effect away, so the tail falls by about 30 mV at ss_cold
and the pair's drain comes within 0.1 V of its source. The pair's gate-to-drain capacitance then
grows, and the latch kick on vcmh exceeds its 1 mV row. The well on vref does the same at a
smaller scale and needs a vref port on the comparator. The review of the first landing (Design
review of the architecture, case V1) also found the tail junction forward-biased by up to
0.17 V at ss_cold with the well on vref, and about 1 mV left with 137 fF of cap_cmim from vtop
to vdd, a capacitor that couples the supply into the top plate on purpose.

The balance capacitor keeps the well's body effect and the margin of every row, and it cuts the
kickback on vcmh to a third. We chose it. The balance rests on a ratio of cap_cmim values, so it
holds across the cap corners. It costs static offset, because the sampler's vcmh switch is a
quarter of the vtop switch and now injects into about the same capacitance. The sampled offset
grows from 0.04 to 0.24 LSB (the offset bench at ff_hot, limit 0.5 LSB). A vcmh switch of the
vtop switch's size would take this out.

Results
-------

All figures are from the schematic, one bench run at each corner with the bias_vgsr cell as
the feed. The benches feed vtop through 10 kohm with 1.6 pF and vcmh through 10 kohm with
0.4 pF, so that both inputs share a time constant of about 16 ns with the balance capacitor.

=========================  =====  =======  =======  =================
Figure                     tt     ss_cold  ff_hot   Bench
=========================  =====  =======  =======  =================
preamp_gain                16.6   20.8     10.7     comparator_dc
supply_ua (clk low)        1.65   1.50     1.87     comparator_dc
tail_headroom_mv           325    158      505      comparator_dc
output_level_v             0.63   0.79     0.46     comparator_dc
tail_change_pct            1.13   1.74     0.94     comparator_tail
tail_ua                    1.41   1.29     1.58     comparator_tail
decision_ns                0.54   1.22     0.76     comparator_timing
wrong_decisions            0      0        0        comparator_timing
memory_errors              0      0        0        comparator_timing
kickback_small_vtop_mv     0.18   0.26     0.15     comparator_timing
kickback_small_vcmh_mv     0.18   0.25     0.17     comparator_timing
kickback_mv (any input)    0.87   0.64     1.04     comparator_timing
noise_uv_rms               99     79       139      comparator_noise
offset_mv (nominal)        0.00   0.00     0.00     comparator_offset
hysteresis_mv              0.004  0.004    0.004    comparator_offset
hold_shift_lsb             0.09   0.04     0.11     droop_hold
code_error_lsb             0      0        0        droop
=========================  =====  =======  =======  =================

supply_ua is the comparator's own current. The generator's current is counted in its own block.
The tail current is the sum of the six tail units' drain currents, read from the devices, so
that neither the PMOS diode nor the latch's leakage enters it. The two tail rows are from the
whole CI run at commit 5c20dcf; the bench read 1.19%, 1.79% and 1.20% when it still took the
supply current less the diode's. comparator_tail steps vdd from 1.08 to
1.32 V in 20 mV steps, with one decision and the latch in reset at each step, because a DC sweep
leaves the SR latch at its metastable point.

droop_hold instantiates the converter with its logic inputs driven from sources. It samples an
input 2 LSB above mid-scale at 1.32 V, decides the MSB trial, holds the code and steps vdd to
1.08 V in 2 us. The figure is the change of vtop - vcmh from before the step to 2 us after it,
less the same change in a run at a steady supply, in units of the top plate's step for one LSB
of code with the comparator attached (0.82 of vref/256 at tt). Its limit of 1 LSB is the droop
row's 1.5 LSB less the 0.5 LSB that sampled_offset allows. A level at the centre of its code
then lands at most one code off.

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
(0.1 mV a decision, 4 mV either side of vcmh), and the hysteresis is their difference. Some
mismatch samples read 0.095 mV, one step of the ramp. A sample whose offset lies outside the
ramp makes the run fail. The ramp bench drives clk through sg13g2_buf_2 and 15 fF, as the
converter drives the latch line.

Design notes
------------

- The first DC run read 28 uA of static current. The SR latch had settled at its metastable
  point in the operating point and stayed there, drawing crowbar current in its gates and
  in the load inverters. The DC bench now clocks one decision before it measures.
- The preamplifier output sat 20% higher than planned. The rhigh model narrows the drawn width
  by 0.08 um in all, not by 0.04 um. The sizing script now uses the model's width.
- With the pair's well on its source the drain of the pair came within 0.12 V of its source,
  and the gain fell short of the table estimate. The well was moved to vdd.
- A 0.5 mV trial after a 0.5 V opposite one was decided wrongly at tt. The NAND latch sat
  directly on the StrongARM outputs, and the input of the gate whose output was about to
  switch carried more Miller charge than the other, so the latch preferred its last decision.
  Each StrongARM output now drives an inverter that starts low after every reset, and the
  inverters set a NOR latch.
- Kickback on vcmh was 1.7 mV at every decision with the first latch pair (W = 2 um). Halving
  the pair and adding the 30 fF output capacitors brought it to about 0.6 mV.
- With the higher loads, the 0.5 mV memory trial failed at ss_cold. The preamplifier output
  needs about 70 ns a time constant there to recover from a full swing, and the bench changed
  vtop 100 ns after clk fell, which left it 400 ns. The bench now changes vtop as clk falls, as
  the DAC code does, and the trial passes.
- The tail of the first landing was a second mirror copy whose NMOS copy had its drain at
  vdd - VSG and its diode at VGS, so the tail moved 8.7% over 1.08 to 1.32 V at tt. The lv NMOS
  has an intrinsic gain near 50 at these densities, against several hundred for the PMOS. A
  sinking output of the generator on n4 was tried first, and it moved 2.6% by itself, because
  MNS's own current follows its drain. The copy into the PMOS diode is now cascoded from a
  two-diode stack (1.2% at tt, 1.8% at ss_cold, comparator_tail). 4 um tail units gave 2.3% at
  ss_cold, so the units are 8 um long.
- Fed from the generator, the gain at ff_hot was 9.75 with 805 kohm loads, because the
  generator's VGS, and with it the output level, is lowest there. The loads were raised to
  890 kohm. 930 kohm gave 10.55 at ff_hot but put the pair near triode at ss_cold (gain 12.4).
- Runs of comparator_offset stopped with "timestep too small" at clk edges, naming ibias, in
  some mismatch samples and in the nominal ff_hot run, while ibias came from 3 V through a
  resistor. The deck keeps the 0.5 ns largest step and the 1 Gohm shunt of that search. With
  the generator as the feed, the nominal runs finish at every corner, but mismatch sample 2 at
  tt stopped at 130.5 us, naming vtop. With clk through sg13g2_buf_2 and 15 fF, as the latch
  line of the converter, samples 7 and 8 stop instead at falling clk edges, naming the
  generator's enb, a node that an on NMOS holds at 0 V. Limiting gear to second order
  (maxord=2) did not help. Driving en through sg13g2_buf_1 too made three samples and the
  nominal tt run stop at the buffer's inner node, which also sits at 0 V, so en stays an ideal
  source. The device whose model kinks was not found, and the sigma row stays open.
- The offsets of samples 1 and 2 at tt moved from -0.35 and 0.25 mV to -1.05 and -2.10 mV when
  the clk buffer was added, while the nominal offset stayed under 0.01 mV. A new instance with
  kit transistors most likely changes the order of the mismatch draws, so each bench change
  gives a different set of eight samples.

Open points
-----------

- At crossings of the specification's ranges the gain misses 10, because the output level
  follows the generator's VGS (see the design notes and doc/crossings.rst). A degenerated copy
  that met it everywhere was tried and not kept.
- comparator_offset_sigma runs all eight samples at tt since the ramp bench got its shunt and
  5 ns clock edges, and reads 1.35 mV against 2 mV in the whole CI run at commit 5c20dcf. The
  device behind the earlier stops was not found.
- comparator_dc, comparator_timing and comparator_noise still drive clk from an ideal source
  with 2 ns edges. The timing figures with the buffered clk are not measured.
- Latch noise is not simulated. Its share, divided by the preamplifier gain, is expected to be
  small next to 100 uV, but no run shows it.
- The memory trial passes at ss_cold, but its margin was not measured. A trial smaller than
  0.5 mV, or a search for the smallest input decided right, would show it.

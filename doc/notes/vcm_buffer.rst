Vcm buffer (vcm_buffer)
=======================

The Vcm buffer sets the common-mode level vcm at 0.45 x vref for the top
plate and vcmh. It contains the rhigh divider, a class-AB buffer in unity
gain and the wake-up circuit that brings vcm up within the first sampling
phase after en rises. The sampler's top-plate switches are its load.

=========  =========  ==================================================
Port       Direction  Function
=========  =========  ==================================================
vdd, vss   supply
vref       input      reference, top of the divider
en         input      high for operation, low for power-down with vcm at vss
ibias_vcm  input      bias current from the bias generator (236 nA at tt)
top_rst    input      the sink's gate floats on its capacitor while high
vcm        output     0.45 x vref
=========  =========  ==================================================

Reference and buffer
--------------------

Vcm is 0.45 x vref from twenty equal rhigh units of 500 kohm (100 nA from
vref at tt). A PMOS head switch opens the divider with en and the divider
falls to vss, so vref draws only leakage in power-down. The divider costs
about 3.4 mm of 0.5 um rhigh. A MOS divider would be smaller, but its ratio
would follow its bias, so we kept the resistors.

The buffer is a two-stage amplifier in unity gain:

- An NMOS pair (tail of eight diode copies in series, an eighth of
  ibias_vcm, and a boost stack gated from the divider) with a PMOS mirror
  drives node a.
- The output source (PMOS, ten load fingers of 1/1 um) sits on a, with a 1 pF Miller
  capacitor to vcm.
- The output sink (NMOS, five fingers) is biased from a one-finger copy fed by
  two copies of the load. Its gate is tied to that bias while top_rst is low
  and floats on a 0.1 pF capacitor to vcm while it is high.
- A 0.38 pF cap_cmim decouples vcm. While top_rst is high, vcmh with the
  comparator's 1.14 pF balance capacitor hangs on vcm through its switch and
  adds about 1.6 pF.

The output stage is class AB through its capacitors. A fast move of vcm
carries a and the sink's gate with it, so one output device turns on far
beyond its quiescent current (about 155 nA) and the other turns off. The
charge on both capacitors is kept, so vcm returns to the level it had before
the step without help from the first stage. The first stage only holds the
level, with a crossover near 35 kHz while top_rst is high and 80 kHz while it
is low.

In power-down the diode and the sink bias are clamped to vss, a is pulled to
vdd and vcm is pulled to vss.

Mismatch
--------

The buffer's VT mismatch moves Vcm as an input offset. The load's VT mismatch
reaches the input scaled by gm(load)/gm(pair), and at 0.5/0.5 um it was the
larger share. The main pair is 4/2 um and every finger of the load and of its
copies (the sink bias copies, the output source and the hold diode) is 1/1 um,
four times the area of the first sizes at the same W/L, so each keeps its
inversion level and current and its VT sigma halves. Over eight mismatch
seeds at ff_cold_high_supply the settled Vcm then has a sigma of 3.2 mV
against 6.3 mV, and every Vcm row holds at every seed there and at
ss_hot_fast_passives (design notes, Sampler and Vcm buffer; the crossings
configuration runs them). The error is common to vtop and vcmh at the
comparator.

Bias over the generator's spread
--------------------------------

ibias_vcm is a copy of the generator's VGS/R current. Over the corners and
crossings it spans 111 to 514 nA (DC operating points of the generator with
its output into a diode). It is lowest at ff, 85 C and 1.08 V with wcs
passives (ff_hot_low_supply), where the VGS is small and rhigh is high. Every
current of the buffer used to follow it, and there the output devices ran at
about 70 nA with n UT near 40 mV.

The recovery after a step is set by the output devices. With the gate moved
by the step, the error decays as

.. math::

   \Delta(t) = -n U_T \ln\left(1 - e^{-t/\tau}\right), \qquad
   \tau = \frac{C\, n U_T}{I_q}

so a 10 mV error after 1 us at n UT = 40 mV needs tau below about 0.66 us.
Fitted to the vcm_step figures of the earlier cell (4.5 and 28.0 mV, with
n UT taken as 34 and 40 mV), tau was 0.48 us at tt and 1.45 us at
ff_hot_low_supply, so the quiescent current there had to rise at least
twofold without raising it at tt, where the current row is set.

The tail therefore has a second branch, a stack of four 1/4 um NMOS devices
gated from the divider's tap at 0.2 x vref. A fixed gate voltage below the
threshold gives a weak-inversion current that rises steeply as the threshold
falls with ff and with temperature, the opposite of the generator's current.
Every copy of the load (output source, sink bias) follows the tail, so the
output stage follows the sum.

=====================  ==========  ==========  ==========
Corner                 ibias_vcm   Boost       Tail
=====================  ==========  ==========  ==========
tt                     236         2.8         32.3
ss_cold                218         0.1         27.4
ff_hot                 262         27.4        60.1
ss_cold_fast_passives  408         0.1         51.1
ff_hot_low_supply      111         27.4        41.3
ss_hot                 345         4.2         47.3
ss_hot_fast_passives   514         4.2         68.4
ff_cold_high_supply    159         2.5         22.4
=====================  ==========  ==========  ==========

Currents are in nA, from DC operating points in plain ngspice (the generator
with its outputs into diodes, and the stack alone with its drain at 0.2 V),
for the stack on the 0.15 x vref tap that the cell first had. The tail column
adds an eighth of ibias_vcm to the boost. The divider's tap draws no current,
and the stack is off with the divider in power-down.

At ff, -20 C and 1.08 V with wcs passives, a crossing that the configuration
did not run then, the 0.15 x vref tap gave the stack only 2.5 nA, and
vcm_step read 12.2 mV. The stack and its sixteen copies in the hold were
moved to the 0.2 x vref tap, which raises the boost about fivefold at -20 C
and about threefold at 85 C, and the crossing (ff_cold_low_supply) is now in
the crossings configuration. The results below are from the 0.2 x vref tap.

The hold of the wake-up circuit (node c) must carry the load's current
density, so it has sixteen copies of the boost stack beside its two diode
copies. Without them c sat 50 mV above the working level of a at
ff_hot_low_supply, and the wake-up stage held vcm 20 mV below ref against the
surplus current of the sink.

Wake-up
-------

The first conversion after en rises must find Vcm settled when its sampling
phase ends, 4.3 us after en (2 us of reset, 2 us of sampling). The buffer
alone cannot do it. In power-down a sits at vdd and vcm near vss, so the
Miller capacitor holds about 1.2 V against 0.45 V in operation, and the first
stage moves that charge with its 31 nA tail at 0.03 V/us. In the vcm_wake
testbench without any wake-up circuit, Vcm was still at 0.25 V 20 us after
en.

A wake-up circuit runs from en rising until vcm first reaches ref:

- s is precharged high while en is low. run (s and en) drives every switch
  of the circuit, so no branch conducts in power-down.
- a is held at c, a diode of 32 load fingers on two copies of the bias
  diode and sixteen copies of the tail boost. c has the current density of
  the load, so a sits at its working level and the Miller capacitor gets its
  working charge while vcm rises.
- An auxiliary five-transistor stage (tail of six diode fingers, about
  1.4 uA) drives vcm to ref. It sees ref through a transmission gate (node
  rg). Its pair is 8 um long and its PMOS mirror 6 um, and its output copy is
  13/16 of the mirror's diode against 7/8 for the pair, which is explained
  below.
- A flag device, an eighth of the stage's vcm side, discharges s through a
  diode once the stage balances. The 84 fF on s holds the release about
  0.4 us past the balance, so the stage and the hold have settled. The keeper
  then latches s low until the next power-down.
- While run is high, XMREF keeps the sink's gate on its bias even when a
  sampling phase has started.
- The flag reaches s only while top_rst is low, so the stage is never
  released during a sampling phase.

At the release the transmission gate opens first and rg is pulled to vss
after it, so the pair's channel charge stays off the divider. The stage's
supply head, its tail and the hold's sink are then off, and the circuit draws
only leakage. vcm is clamped to vss in power-down, so it always starts below
ref and the flag cannot release the stage before vcm has risen.

The stage holds vcm through the first sampling phase at most corners, so its
own offset goes straight into vcm_wake_mv. It is systematic. The pair's vcm
side has its drain at vcm, and the ref side at sd, one VSG below vdd (0.49 to
0.98 V), while the mirror's output device sees the larger source-drain
voltage. Both push vcm up, most at 1.32 V. Lengthening the pair to 8 um and
the mirror to 6 um roughly halved the offset, and the output copy was then cut
from 7/8 to 13/16 of the diode to take out the mean.

=====================  ==========  ============  =======
Corner                 First cut   8 and 6 um    Final
=====================  ==========  ============  =======
tt                     9.2         6.3           3.4
ss_cold                6.3         4.7           2.2
ff_hot                 11.3        6.2           1.8
ss_cold_fast_passives  5.2         3.5           0.6
ff_hot_low_supply      7.4         3.4           -1.9
ss_hot                 5.2         2.1           -1.7
ss_hot_fast_passives   3.9         0.8           -3.3
ff_cold_high_supply    12.0        9.3           7.2
=====================  ==========  ============  =======

The table gives vcm - ref in mV from DC operating points in plain ngspice of
the generator and the buffer with s held high, top_rst high and 1 pF on vcm.
The first cut had the pair at 4 um and the mirror at 2 um, and the middle
column has no tail boost yet. A 12/16 copy moved
the range to -8.0 to +5.0 mV, too far at ss_hot_fast_passives.

vcm_wake wakes the real bias generator (with the comparator's receiving
diode on ibias) and the buffer, loaded by the sampler and the cdac cell with
its code inputs low.
The supplies ramp up in 100 ns, en rises at 0.2 us, and sample and top_rst
are high from 2.5 to 4.5 us with vin at full scale through 1 kohm, where
the first sample takes the most charge from vcm.
vcm_wake_mv is the distance at 4.5 us from the level at 20 us, with the array
idle since 4.5 us. vcm_wake_us comes from a second run with the array idle
throughout, because every sampling phase moves Vcm by more than the 2 mV band.
The settled level includes the divider's own start-up, which at ss_cold takes
about 2.5 us after en.

Each row below names the change against the row above it. Rows marked
"direct" were run in ngspice on the configuration's netlist with the
variant cell, the others through the configuration. All are from the
schematic. The last column is the powerdown testbench at tt and 85 C, where
the cell without a wake-up circuit gave 76.7 nA (direct).

=====  ==========================================  ======  =======  ======  ========
Try    Change                                      tt      ss_cold  ff_hot  pd (nA)
=====  ==========================================  ======  =======  ======  ========
0      No wake-up circuit                          96.5
1a     Stage, hold and flag, keeper always on      95.0
1b     Keeper gated by en                          24.7
1c     Flag reaches s through a diode              3.5
1d     Switches on run, mirror 2 um long           3.1
1e     Pair through rg, 4 um long (direct, idle)   2.3
2a     Supplies ramp in the testbench                      48.5     0.4
2b     Sink gate held on its bias while running    1.5     3.6      0.5     93.1
2c     run gated by en                                                      82.1
2d     Without the vcm clamp                       19.7                     81.4
2e     Supply head on the stage, clamp restored    1.5                      80.2
2f     XMREF gated by NAND, smaller hold gate      1.8     2.6      0.7     81.2
=====  ==========================================  ======  =======  ======  ========

- Row 0 is taken against the level at 20 us, which was still 0.25 V.
- Row 1e was run with the array idle and compares 4.5 us with 10 us.
- In 1a the keeper was stronger than the precharge device, so s never rose
  and nothing changed.
- In 1b the stage worked, but after the release vcm had a path through the
  stage's input device and the flag into the keeper. It drew 0.72 uA, and a
  settled 60 mV below the hold's level.
- In 1c the switches followed s itself, which falls slowly while the flag
  integrates. The hold weakened before the stage did, and vcm dropped by
  about 20 mV at the release.
- In 1d the release kicked ref up by 9 mV, the pair's channel charge
  leaving through the divider's Thevenin resistance of 2.5 Mohm. The stage
  also settled 11 mV above ref, from the drain voltage difference of its pair
  (0.25 V against 0.58 V) at 1 um. At 4 um the offset was 5 mV.
- In 2a the power-down operating point of this testbench did not converge
  at ss_cold, with the original cell as well, so the supplies now ramp from
  zero. At ss_cold the bias starts later and sampling began before the
  release. The sink's floating gate then rose with vcm and the sink fought
  the stage, leaving vcm at 0.40 V at 4.5 us.
- 2c to 2e cut the leakage that the circuit added in power-down. The largest
  paths were the stage's reference device from a precharged sd (10 nA) and
  the hold's sink from c (3.6 nA). Without the vcm clamp (2d) vcm floated up
  to 0.4 V during the supply ramp, above the still rising ref, and the flag
  released the stage at once.
- After 2e vcm_step at ff_hot fell back from 5.0 to 6.8 mV, because a second
  switch on the sink's gate leaked from the bias when the gate passed below
  vss. XMREF alone now holds the gate, through a NAND of top_rst and done.

With the whole converter in the levels testbench at tt, the first two
conversions now give codes 1 and 254 (2 and 245 before). code_error_lsb is 0
at the nominal run and at most 1 over the eight mismatch seeds.

The circuit draws nothing measurable once settled (buffer_ua at tt is 0.24
against 0.24 before) and adds about 4.5 nA to the macro in power-down at 85 C.
The phase margins hold. While top_rst is low, the margin at ss_cold went from
100.4 to 95.6 degrees.

Results on the schematic
------------------------

The figures come from signoff sim of each bench at each corner and crossing,
one run each, on the schematic blocks with the extracted cdac. Every bench
loads the buffer with the sampler and the cdac cell and feeds ibias_vcm from
the bias generator. vcm_step and vcm_loop also carry the comparator on vtop
and vcmh.

=====================  ======  ======  ======  ======  ======  ======  ======  ======
Corner                 Step    Wake    Level   Wake    PM      PM      Buffer  Pd
                       (mV)    (mV)    (mV)    (us)    high    low     (uA)    (nA)
=====================  ======  ======  ======  ======  ======  ======  ======  ======
tt                     4.8     2.19    1.6     3.2     84.2    109.9   0.355   0.8
ss_cold                7.9     0.53    0.8     4.6     83.3    108.5   0.204   0.3
ff_hot                 4.1     1.80    4.0     2.6     84.7    111.4   0.955   28.6
ss_cold_fast_passives  5.9     0.10    1.5     3.4     83.3    108.7   0.376   0.3
ff_hot_low_supply      3.5     5.67    3.8     4.3     85.5    111.0   0.781   27.5
ss_hot                 6.4     3.78    2.2     5.6     84.9    109.4   0.477   1.6
ss_hot_fast_passives   7.8     6.30    2.8     4.5     84.6    109.5   0.644   1.6
ff_cold_low_supply     3.0     0.01    0.8     4.4     84.2    110.4   0.251   0.9
ff_cold_high_supply    4.2     5.68    1.1     6.2     83.9    110.7   0.297   1.5
=====================  ======  ======  ======  ======  ======  ======  ======  ======

Step is vcm_error_mv (vcm_step), Wake, Level and the wake time are
vcm_wake_mv, vcm_level_error_mv and vcm_wake_us (vcm_wake), PM is the phase
margin in degrees with top_rst high and low (vcm_loop), and Buffer and Pd are
buffer_ua and powerdown_na (vcm_step). The rows hold Step, Wake and Level to
10 mV and both margins to 45 degrees at every corner and crossing, and Buffer
to 0.5 uA at tt, where the budget is set. At ff_hot the buffer now draws
0.95 uA against 0.33 uA before the boost. Every vcm_wake run also reads the
wake-up hold (node s) at 20 us, and the vcm_wake_release row holds it released.
A hold that never lets go keeps the stage driving vcm, and the Vcm rows alone
then still pass. Vcm sits at 0.445 to 0.449 V before
the first step (vcm_v), and the divider draws 0.066 to 0.139 uA from vref.

At ss_cold and ss_cold_fast_passives the stage holds vcm through the first
sampling phase and the buffer settles within 0.2 mV of that level, so the
vcm_wake bench lists vcm_wake_mv as printed in mV. A dead buffer still fails
on vcm_level_error_mv.

The offset bench now starts with Vcm at 0.445 V at ff_hot_low_supply, where
it stopped before on Vcm 62 mV high, and reads 0.014 LSB there and 0.010 LSB
at ff_hot.

With the cell on the 0.15 x vref tap in the whole converter (signoff sim, one
run each, schematic blocks with the extracted cdac), the first word after power-up at 0.994141 V is
exact at tt and ss_cold, the levels bench reads code_error_lsb 0 at tt, the
power row reads 7.615 uW at tt (7.587 uW in the last whole run), and the
power-down current at tt and 85 C reads 76.5 nA (76.0 nA).

The buffer has a supply source of its own in vcm_step, so buffer_ua and
powerdown_na hold the buffer and the divider alone. Before the split they
also held the sampler's delay chain and drivers (0.24 uA and 169 nA at
ff_hot).

vcm_level_error_mv is the distance of the settled Vcm (at 20 us in vcm_wake)
from 0.45 x vref. The bound of 10 mV is the vcm_recovery row's, because a
static error of Vcm is sampled on vtop and vcmh alike and is common mode at
the comparator, as the recovery error is. The 0.1 LSB of Vcm disturbance in
the code budget is the differential part, which this figure does not see. A
buffer that never wakes reads 450 mV, and a divider one unit of twenty off
reads at least 21 mV. The worst cases are ff_hot and ff_hot_low_supply (4.4
and 4.5 mV), where leakage into the divider's 2.5 Mohm pulls the level down.

vcm_loop sweeps from 0.1 Hz, below the dominant pole near 40 Hz, so that the
phase is taken from DC.

The operating point of vcm_loop with top_rst low is not unique. At ss_cold
the margin in that state read 100.2 degrees before the flag was gated and
95.6 after it, and an operating point run after the same alters gave vcm at
0.489 V with the gated flag against 0.449 V without it. Both margins hold
the row, but the bench should pin that state before it is trusted further.

A full-scale first sample throws vcm about 45 mV above ref while the
stage still drives it. In the first cell the flag then released the stage
at once, with vcm still 30 mV high, and the main loop took microseconds to
bring it back. With vin at full scale in vcm_wake, vcm_wake_mv was 17.3 mV
at tt (7.9 at ff_hot, 5.3 at ss_cold) against 1.6 mV at mid-scale. The flag
now acts only while top_rst is low, so the stage holds vcm through the
sampling phase and is released after it, while the top plate floats. The
figure at tt is then 9.4 mV, most of it the stage's own offset of about
9 mV above ref, which the main loop removes after the release.

Step recovery attempts
----------------------

vcm_step throws the array by a full-scale step in both directions and reads
Vcm 1 us after sample rises. Each row below names the change against the row
above it. Rows marked "direct" were run with the vcm_step deck in ngspice on
a copy of the variant cell, the others through the configuration. All are
from the schematic.

=====  ==================================================  =====  =======  ======
Try    Change                                              tt     ss_cold  ff_hot
=====  ==================================================  =====  =======  ======
1      First cut: tail 62 nA, Miller 0.3 pF, decap 1 pF    13.1   12.1     5.0
2a     Miller capacitor 1 pF (direct)                      7.4    6.2
2b     Tail 31 nA, sink bias from one load copy (direct)   10.8   15.1
2c     Sink bias from two load copies (direct)             3.3    3.2
2d     Source of 16 load fingers, bias held in the         3.2    2.3      7.4
       operating point (direct)
2e     Decap 2 pF (direct)                                 3.6    5.3      5.9
2f     XMREF 1 um long (direct, rejected)                                  17.4
2g     Source of ten load fingers (final)                  3.6    5.3      5.0
=====  ==================================================  =====  =======  ======

We chose the changes from a simple model of the windup. While vcm is far
from its level for a time T, the first stage pushes its whole tail current
into the Miller capacitor, so a ends up off by I_tail x T / C_c. The loop then
removes that error with its own time constant, about 0.14 V x C_c / I_tail.
The residual after 1 us is largest when I_tail / C_c is near 0.2 V/us, which
is where the first cut sat (62 nA on 0.3 pF). The final buffer has 0.03 V/us,
and its windup is under 10 mV on a, or a few mV on vcm.

- 2b halved the output current together with the tail, because the sink bias
  was a copy of the load. The passive recovery then slowed and the error
  grew. 2c restored the output current.
- At ff_hot the floating nodes lose charge when they pass the rails. The sink
  gate goes below vss when vcm is pulled low, and XMREF then conducts from
  its bias. Node a rises above vdd when vcm is pulled high, and the mirror
  output device conducts backwards. The 2 pF decap of 2e shrinks the
  excursion, and brought the fall error at ff_hot from 7.4 to 2.2 mV.
- 2f cut the leakage of XMREF, but its larger channel charge shifted the sink
  gate when top_rst rose, so XMREF stays at minimum size.
- In 2d and later the testbench holds the sink gate at its bias in the
  operating point through 1 Gohm, as the reset phase of the converter does.
  Without it the first conversion began from an undefined gate level, and Vcm
  was still 6 mV low at ss_cold when the step came.

The row is now met at every corner. The slow loop has a cost. A disturbance
that does not conserve the capacitor charge, such as leakage at 85 C or the
switching of top_rst, recovers with the loop's time constant of a few us, so
Vcm wanders by a few mV between conversions. vtop and vcmh sample the same
Vcm at the same instant, so this error is common mode.

Design failures
---------------

- A diode-loaded first stage, with the output source mirrored from it, gave
  no class AB. The source could not exceed eight times the tail current, and
  Vcm was still 350 mV off after 1 us. The first stage now drives a high
  impedance node, and the Miller capacitor pulls that node with vcm.
- Sink and bias copies of different finger widths did not track. A 5 um sink
  drew ten times a 0.62 um copy instead of eight, and a 0.2 um tail lost half
  its current at ss_cold. Every copy now uses the finger width of its
  reference, and the tail is a series stack of diode copies.
- A foot switch under the divider left the divider at vref in power-down, and
  vref still drew 10 nA. A head switch lets the divider fall to vss.
- vcm_wake read only the distance of Vcm at the end of sampling from its own
  level at 20 us, so a buffer that never woke passed with both near 0 V. The
  bench now also reads the settled level against 0.45 x vref.

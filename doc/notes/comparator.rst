Comparator
==========

Design
------

The comparator is a resistively loaded PMOS preamplifier followed by an NMOS StrongARM latch
and an SR latch of kit NOR gates. The preamplifier pair (W = 24 um, L = 1 um) runs in weak
inversion at about 0.7 uA a side, with a gm/ID near 29 V^-1 at tt. Its rhigh loads (1.76 Mohm
each) meet at a common node cm, which gates two NMOS sinks, one on each output. In common mode
no current flows in the loads, so each sink carries half the tail and the output level is the
sinks' own VGS. For a differential signal cm stays still, and each output sees its load in
parallel with a sink's output resistance.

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
XRA, XRB    outa/b   (cm)             0.5, b=9  rhigh loads, 10 segments of 53.8 um
XMSA        outa     cm       vss     1/16      sink, sets the output level
XMSB        outb     cm       vss     1/16      sink, sets the output level
==========  =======  =======  ======  ========  ==========================================

The generator sources its output into a stack of two NMOS diodes (XMBCD on XMBD), so ibias
sits at two VGS (0.57 V at tt). XMBN copies XMBD into the PMOS diode XMBP through the cascode
XMBC, whose gate is the top of the stack. XMBN's drain is then held at the level of XMBD's
drain, and the copy does not move when vdd moves the drain of XMBC. The tail is six repeated
PMOS units of 8/8 um copied 1:1 from XMBP. The units are long because their drain swings with
vdd and their diode's drain does not.

The pair's well is tied to vdd. The body effect lifts the tail node and leaves the pair more
drain-source voltage.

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

Full-scale input
----------------

With a full-scale input (1.0 V) the MSB trial throws vtop from 0.45 V to about 0 V. The vtop
device then turns hard on and goes into triode, its output rises to the tail and the other
output falls to about 0 V. The step drags the tail down by about 0.3 V through the device's
gate, and the tail current takes some 250 ns to restore it while the gate, about a tenth of
vtop's capacitance in triode, pulls vtop by up to 32 mV (ss_cold). The vcmh device then holds
the tail with what side a's load cannot sink, and at the ff cold crossings that share falls
towards zero as the sinks' gate node cm settles over a microsecond, so the tail's level drifts
by about 28 mV more. The MSB settling row misses there and at ss_cold, and is open (design
notes, DAC, with the attempts).

Output level
------------

With the loads returned to vss, the output level was (I_tail/2) R_L = 3 (R_L/R1) VGS(MN1),
about twice the generator's VGS. The rhigh corner cancelled in R_L/R1, but VGS(MN1) runs from
0.16 V (ff, 85 C, 1.08 V, wcs passives) to 0.46 V (ss, -20 C, 1.08 V, bcs passives), while the
pair's ceiling, vcmh plus its VSG, does not follow an NMOS VGS. At ss, 85 C, 1.08 V with bcs
passives the pair kept 36 mV and the gain was 1.0, while the tail's own headroom row passed.

The sinks now set the level to an NMOS VGS at half the tail current. It still rises where the
tail current is high (slow and hot, bcs passives), but by a VGS and not by a resistor drop, so
the pair keeps at least 249 mV everywhere. The sinks are long and narrow for three reasons:

- their VGS lifts the latch pair's gates to 0.32 V at ff_hot_low_supply, where the latch is
  weakest, without pushing the level past the pair's ceiling at ss_hot_fast_passives;
- their VT mismatch reaches the input scaled by gm(sink)/gm(pair), about 7/25, and their
  16 um^2 take that term to 0.36 mV of sigma at tt and 0.47 mV at ff_hot_low_supply (gm/ID table);
- their output resistance (tens of Mohm) costs little of the load's gain.

The sizing script (sizing/size_comparator.py) looks the sinks up in the project's gm/ID table
at the table's longest length with the same current per square, and prints the level, the
pair's drain-source voltage and the gain at tt, ss_cold and ff_hot.

The resistor mismatch carries no current at balance, because both sinks take the same share
of the tail. Only the sinks' and the pair's mismatch and the latch's offset divided by the
gain reach the input.

Load length and the memory trial
--------------------------------

The gain rises with the loads, but so does the time constant with which an output recovers from
a full swing. At ff_hot_low_supply the gain is lowest (the generator gives 111 nA with wcs
passives) and the loads are at their highest, so that crossing sets both ends. We trimmed the
loads and the old 30 fF kick capacitors on each output against a memory trial that steps vtop
by 0.5, 0.3, 0.2 and 0.1 mV after each 0.5 V opposite input. The runs were plain ngspice on
copies of the configuration's netlist for comparator_timing at ff_hot_low_supply (schematic),
with 1/16 um sinks unless the table says otherwise. Gain is the output difference over the
input for a 1 mV trial.

===========  ==========  ============  ======  ===============================
Segment      Kick cap    Sinks (um)    Gain    Smallest trial decided right
===========  ==========  ============  ======  ===============================
40.3 um      30 fF       0.5/4         10.6    0.5 mV
40.3 um      30 fF       1/16          12.2    0.5 mV
40.3 um      15 fF       1/16          12.3    0.2 mV
47.0 um      15 fF       1/16          14.0    0.3 mV
47.0 um      15 fF       0.7/11        13.9    0.5 mV
47.0 um      8 fF        1/16          14.1    0.2 mV
47.0 um      3.4 fF      1/16          14.1    0.1 mV
47.0 um      none        1/16          14.2    0.1 mV
53.8 um      15 fF       1/16          15.5    0.5 mV
53.8 um      8 fF        1/16          15.7    0.3 mV
53.8 um      none        1/16          15.8    0.2 mV
60.0 um      3.4 fF      1/16          17.1    0.3 mV
60.0 um      none        1/16          17.2    0.2 mV
===========  ==========  ============  ======  ===============================

The first row's gain is comparator_dc's. The 0.5/4 um sinks of that row would have put about
1.7 mV of offset sigma at the input at ff_hot_low_supply from the sinks alone (gm/ID table).

The kick capacitors were there to divide the latch's kick, but with the sinks holding the level
the kick on vcmh near threshold stays at 0.11 to 0.21 mV without them (comparator_timing,
1 mV limit), so they are gone. We kept 53.8 um segments: the bench's 0.5 mV trial then leaves
a residue of about 0.1 mV referred to the input, and the gain at ff_hot_low_supply is 14.5
(comparator_dc) against 10.6 with the 40.3 um segments and 30 fF.

Results
-------

All figures are from the schematic, one `signoff sim` run of each bench at each corner with the
bias_vgsr cell as the feed, from signoff/bandtag_sar.toml at tt, ss_cold and ff_hot and from
signoff/crossings.toml at the crossings. The benches feed vtop through 10 kohm with 1.6 pF and
vcmh through 10 kohm with 0.4 pF, so that both inputs share a time constant of about 16 ns with
the balance capacitor.

=========================  =====  =======  ======  =========  =========  ======  =========  =========
Figure                     tt     ss_cold  ff_hot  ss_cold\_  ff_hot\_   ss_hot  ss_hot\_   ff_cold\_
                                                   fast\_     low\_              fast\_     high\_
                                                   passives   supply             passives   supply
=========================  =====  =======  ======  =========  =========  ======  =========  =========
preamp_gain                28.7   39.8     18.8    39.3       14.5       28.4    27.9       26.9
output_level_v             0.45   0.47     0.44    0.55       0.32       0.56    0.64       0.37
pair_headroom_mv           423    446      379     384        429        313     249        493
tail_headroom_mv           326    159      505     143        331        209     195        454
supply_ua (clk low)        1.65   1.50     1.87    2.77       0.80       2.39    3.50       1.12
tail_change_pct            1.13   1.73     0.94    2.59       1.00       1.29    2.42       1.12
tail_ua                    1.41   1.29     1.58    2.40       0.68       2.06    3.05       0.96
decision_ns                1.54   4.17     0.92    1.36       1.59       1.09    0.85       2.61
wrong_decisions            0      0        0       0          0          0       0          0
memory_errors              0      0        0       0          0          0       0          0
kickback_small_vcmh_mv     0.16   0.11     0.20    0.18       0.13       0.17    0.21       0.14
kickback_mv (any input)    1.03   0.71     1.19    0.81       0.73       0.72    0.77       0.88
preamp_noise_uv_rms        94     73       128     73         149        103     104        89
latch_noise_uv_rms         785    908      758     667        1039       815     744        780
noise_uv_rms               98     77       134     75         165        107     107        94
=========================  =====  =======  ======  =========  =========  ======  =========  =========

supply_ua is the comparator's own current. The generator's current is counted in its own block.
pair_headroom_mv is the tail voltage less the output level, the pair's own drain-source
voltage (row at least 150 mV). tail_headroom_mv is vdd less the tail. The tail current is the
sum of the six tail units' drain currents, read from the devices. comparator_tail steps vdd
from 1.08 to 1.32 V in 20 mV steps, with one decision and the latch in reset at each step,
because a DC sweep leaves the SR latch at its metastable point.

The offset is the mean of the thresholds found on a rising and a falling ramp of vtop
(0.1 mV a decision, 1 mV either side of the threshold), and the hysteresis is their difference.
A first rising ramp, 0.5 mV a decision from 4 mV below vcmh to 4 mV above, places the threshold
for that measured ramp. The bench once ramped 4 mV either side of vcmh at 0.1 mV a decision, 161
decisions where it now makes 58: at tt the run took 583 s of CPU in the whole CI run at fc617f1
and 181 s with the two ramps (``signoff sim`` at tt), for an offset of -0.0000172 and -0.0110 mV
(each threshold lies midway between two trials 0.1 mV apart, and the two ramps' trials fall on
different grids) and a hysteresis of 0.00388 mV both times. The ramp
bench drives clk through sg13g2_buf_2 and 15 fF, as the converter drives the latch line, and a
sample whose offset lies outside the ramp makes the run fail. The mismatch runs are
`signoff sim ... comparator_offset --samples 8` on the schematic.

===================  ==================  =====================================
Corner               Offset sigma (mV)   Samples (mV)
===================  ==================  =====================================
tt                   0.92                -1.50 to 1.40, hysteresis at most 0.10
ff_hot_low_supply    1.28                -2.00 to 2.10, hysteresis at most 0.10
===================  ==================  =====================================

ff_hot_low_supply has the lowest gain of every corner and crossing, so the latch pair's offset
(about 10.8 mV sigma for its 1/0.26 um devices) is divided least there. The row holds both to
2 mV. The gm/ID table's estimate at tt is 0.79 mV (pair 0.64 mV, sinks 0.36 mV, latch 0.32 mV).
Without mismatch the bench reads an offset under 0.01 mV and a hysteresis of 0.0039, 0.0040
and 0.0037 mV at tt, ss_cold and ff_hot (row 0.8 mV).

The ramp bench sets reltol to 1e-5. At ff_hot_low_supply with 1e-4, three of the eight samples
changed decision three times in one ramp, while every latch node started each decision at the
same voltage. The solver then resolved the latch's input to about 1 mV only, with the latch
pair's gates at 0.32 V.

Noise
-----

The noise figure is an estimate from .noise. ngspice has no periodic noise analysis and its
devices are silent in transient. The preamplifier's output noise is integrated from 10 Hz to
1 GHz and divided by its gain at 10 Hz. The upper limit lies far above the preamplifier's own
pole and near the bandwidth of a latch that integrates for under a nanosecond. The lower limit
covers the length of a long FFT record.

The latch's share is estimated on a second comparator in the same deck, frozen where its
integration starts: clk high, its preamplifier outputs forced to the first comparator's output
level and xa and xb forced to vdd by noiseless sources, so that the input pair carries its full
current into dia and dib. Its noise at dia - dib, referred to outa, is integrated over the same
band (latch_noise_uv_rms) and divided by the preamplifier gain. The band stands for an
integration window of 0.5 ns, no longer than any decision time above, so the latch's share
errs high. The bench fails if the frozen latch is more than 1 mV off balance. It checks that
rhigh makes thermal noise in .noise: a spare copy of the load resistor must show 4kTR within
10%, and the ratio is printed as resistor_noise_ratio (1.00 at every corner and crossing).

A first try froze the latch at its balanced regenerative point (clk high, xa = xb). Its devices
there carry far less current than while they integrate, and at ss_hot_fast_passives the latch
read 14 mV at its input and the total 520 uV against the 400 uV row, so that estimate was
dropped as unrepresentative.

Supply droop
------------

In the first landing the droop bench read 215 for 220 and 141 for 136 when vdd fell from 1.32 to
1.08 V in 2 us during the trials. The pair's gate-to-well capacitance (about 51 fF a side) puts
equal charge on vtop and on vcmh, and vcmh held a third of vtop's capacitance. Moving the
pair's well to the tail or to vref put the pair near triode at ss_cold and raised the kickback on
vcmh past its row, and a capacitor from vtop to vdd couples the supply in on purpose. The
balance capacitor keeps the well on vdd and balances the two inputs by a ratio of cap_cmim
values, which holds across the cap corners. It costs static offset, because the sampler's vcmh
switch is a quarter of the vtop switch and now injects into about the same capacitance.

droop_hold instantiates the converter with its logic inputs driven from sources. It samples an
input 2 LSB above mid-scale at 1.32 V, decides the MSB trial, holds the code and steps vdd to
1.08 V in 2 us. The figure is the change of vtop - vcmh from before the step to 2 us after it,
less the same change in a run at a steady supply, in units of the top plate's step for one LSB
of code with the comparator attached. Its limit of 1 LSB is the droop row's 1.5 LSB less the
0.5 LSB that sampled_offset allows.

The converter's own benches were run once each after the change (`signoff sim` of
signoff/bandtag_sar.toml, schematic, with the extracted cdac):

====================  ======  =======  ======  ========
Figure                tt      ss_cold  ff_hot  Limit
====================  ======  =======  ======  ========
code_error_lsb        0       0        0       1.5, 3
levels cpu_s          418     469      393
hold_shift_lsb        0.21    0.17     0.25    1
offset_abs_lsb        0.021   0.021    0.010   0.5
====================  ======  =======  ======  ========

The levels bench read every one of its 16 codes exactly at all three corners. The power bench
reads 7.59 uW at tt (4.60 uW analog, 2.98 uW logic), and the power-down bench 76.0 nA at tt and
85 C. The offset bench then started each trial's operating point with the comparator's nodes
near their levels and ran at reltol 1e-5 (see the design notes), and offset_abs_lsb is from that
deck. It now ramps the supplies in each trial instead (Sampled offset notes). At the crossings the same deck reads 0.021 LSB at ss_cold_fast_passives and 0.010 LSB
at ff_hot_low_supply, and the deck without the reltol line read 0.021, 0.021 and 0.018 LSB at
ss_hot, ss_hot_fast_passives and ff_cold_high_supply.

Open points
-----------

- The converter benches other than offset (levels, droop_hold, power, powerdown) and the model
  were not run at the crossings. The model bench was not rerun with the new noise figure,
  which is within 5% of the old one at tt, ss_cold and ff_hot.
- comparator_dc, comparator_timing and comparator_noise still drive clk from an ideal source
  with 2 ns edges. The timing figures with the buffered clk are not measured.
- The latch noise comes from a frozen state at the start of integration and a fixed 1 GHz band.
  A transient noise run with seeded sources sized from .noise would check it.
- The memory trial was trimmed at ff_hot_low_supply only, where the loads are highest. The
  other corners and crossings pass the bench's 0.5 mV trial, but their margin below it was not
  measured.

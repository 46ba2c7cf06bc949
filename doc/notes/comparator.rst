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

==========  ========  =====  ========  ========  ==========================================
Device      Drain     Gate   Source    W/L (um)  Role
==========  ========  =====  ========  ========  ==========================================
XMBCD       ibias     ibias  bd        1/4       upper diode, sets the cascode gate
XMBD        bd        bd     vss       1/4       receiving diode
XMBN        bm        bd     vss       1/4       1:1 copy
XMBC        pbias     ibias  bm        1/4       cascode of the copy
XMSR        diodesrc  vss    vdd       1/0.13    always on, the diode's copy of the switch
XMBP        pbias     pbias  diodesrc  8/8       diode of the tail mirror
XMSW        tailsrc   wakeb  vdd       6/0.13    sleep switch, 0.5 mV drop at tt
XMT1..XMT6  tail      pbias  tailsrc   8/8       tail units, 1.41 uA in all at tt
XMQ1..XMQ3  wakeb     pbias  wakeb     8/8       charge cancellers on pbias
XMIT        outa      vtop   tail      24/1      pair, well on vdd
XMIC        outb      vcmh   tail      24/1      pair, well on vdd
XRA, XRB    outa/b    (cm)             0.5, b=9  rhigh loads, 10 segments of 53.8 um
XMSA        outa      cm     vss       1/16      sink, sets the output level
XMSB        outb      cm     vss       1/16      sink, sets the output level
==========  ========  =====  ========  ========  ==========================================

The generator sources its output into a stack of two NMOS diodes (XMBCD on XMBD), so ibias
sits at two VGS (0.57 V at tt). XMBN copies XMBD into the PMOS diode XMBP through the cascode
XMBC, whose gate is the top of the stack. XMBN's drain is then held at the level of XMBD's
drain, and the copy does not move when vdd moves the drain of XMBC. The tail is six repeated
PMOS units of 8/8 um copied 1:1 from XMBP. The units are long because their drain swings with
vdd and their diode's drain does not.

The pair's well is tied to vdd. The body effect lifts the tail node and leaves the pair more
drain-source voltage.

While wake is low, the sleep switch XMSW (driven through a kit inverter) opens the tail units'
sources. pbias stays on its diode, because its gate load of several pF would take microseconds
to return if it were pulled to vdd. The StrongARM latch is in reset during sleep and keeps its
own reset switches. The SR latch holds its last decision. The diode XMBP has its own switch
XMSR, a sixth of XMSW and always on, so it sees the same drop as the tail units at every supply.

When wake rises, the tail units' channels form and would pull pbias up by about 45 mV through
their gates. The diode restores that in about a microsecond. The three canceller units
(XMQ1..XMQ3) have source and drain on wakeb, so they lose their channel charge at the same edge.
A saturated channel holds about half the charge of one at zero VDS, so three units cancel six.

The completion output done is (seta and dp) or (setb and dn), from an a22oi gate and an
inverter. seta and setb rise two gate delays before the SR latch has turned, so done taken from
them alone would race dp. The gated result passes through four kit delay cells
(sg13g2_dlygate4sd3_1) and an AND with its own undelayed copy, so done rises after the chain and
falls one gate after clk has reset the StrongARM, while dp and dn still hold the decision.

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
wake        input      high: preamplifier on, low: tail off
dp          output     high when v(vcmh) > v(vtop) at the last rising clk edge
dn          output     complement of dp, held by the SR latch through reset
done        output     high once dp and dn hold the decision, low after clk falls
==========  =========  =============================================================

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

The table below is from the cell before the sleep switch, except for the rows that were rerun
with the sleep switch and the four-cell completion chain: decision_ns, wrong_decisions,
memory_errors and both kickback rows at every corner (build/sim/htiming_timing_CORNER), and the
comparator_dc and noise rows at tt, ss_cold and ff_hot (build/sim/htiming_dc_CORNER and
build/sim/htiming_noise_CORNER, build/sim/htiming_noise2_ss_cold with the node sets of the
noise bench). The other reruns with the sleep switch are in the next section. All figures are from the schematic, one `signoff sim` run of each bench at each corner with the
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
tail_headroom_mv           325    159      504     143        331        209     195        454
supply_ua (clk low)        1.65   1.50     1.94    2.77       0.80       2.39    3.50       1.12
tail_change_pct            1.13   1.73     0.94    2.59       1.00       1.29    2.42       1.12
tail_ua                    1.41   1.29     1.58    2.40       0.68       2.06    3.05       0.96
decision_ns                1.61   4.31     0.96    1.44       1.63       1.18    0.92       2.63
wrong_decisions            0      0        0       0          0          0       0          0
memory_errors              0      0        0       0          0          0       0          0
kickback_small_vcmh_mv     0.16   0.11     0.20    0.18       0.13       0.17    0.21       0.14
kickback_mv (any input)    1.02   0.72     1.20    0.81       0.73       0.72    0.76       0.88
preamp_noise_uv_rms        94     73       127     73         149        103     104        89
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
(0.1 mV a decision, 4 mV either side of vcmh), and the hysteresis is their difference. The ramp
bench drives clk through sg13g2_buf_2 and 15 fF, as the converter drives the latch line, and a
sample whose offset lies outside the ramp makes the run fail. The mismatch runs are
`signoff sim ... comparator_offset --samples 8` on the schematic. The tt row is from a rerun with
the four-cell completion chain (build/sim/htiming_offset_tt), which read 0.92 mV before it.

===================  ==================  =====================================
Corner               Offset sigma (mV)   Samples (mV)
===================  ==================  =====================================
tt                   0.86                -1.60 to 0.90, hysteresis at most 0.10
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

Sleep and wake-up
-----------------

comparator_wake clocks one decision, puts the preamplifier to sleep at 2 us and wakes it at
7 us with the latch in reset, as in sampling. The inputs sit 2 LSB (7.8 mV for 1.0 V/256)
either side of 0.45 V through the benches' usual 10 kohm feeds. wake_ns is the time from wake's
rising edge until outa - outb stays within a quarter LSB times the gain of its final value. The
gain is read at the end of the record, and the run fails unless the output there agrees with its
level before sleep. pbias_kick_mv is pbias's largest excursion from 20 ns to 1 us after the edge.
For the first nanosecond the cancellers lead the tail, and pbias dips by up to 77 mV at tt.
sleep_na is the comparator's supply current over the 2 us before wake rises, and sleep_leak_na
is that less the tail mirror diode's own drain current (XMBP), which stays on to hold pbias.

The figures are from one `signoff sim` run of each corner (schematic, bias_vgsr as the feed),
with the completion detector's four-cell delay chain, in the folders build/sim/htiming_wake_CORNER.

=====================  =======  =========  ==============  ========  =============
Corner                 wake_ns  wake_gain  pbias_kick_mv   sleep_na  sleep_leak_na
=====================  =======  =========  ==============  ========  =============
tt                     429      29.4       3.0             320       71.2
ss_cold                510      40.1       2.8             288       62.3
ff_hot                 329      19.8       4.1             456       172.5
ss_cold_fast_passives  345      39.0       7.8             474       62.3
ff_hot_low_supply      444      16.1       6.8             271       142.0
ss_hot                 440      28.4       6.8             418       64.8
ss_hot_fast_passives   348      26.6       13.2            580       64.8
ff_cold_low_supply     471      26.7       5.3             195       64.6
ff_cold_high_supply    399      28.4       5.3             257       81.5
=====================  =======  =========  ==============  ========  =============

The output rises within about 100 ns, then collapses for about 100 ns while cm, which gates the
sinks through the 0.88 Mohm of both loads, catches up with the outputs and the pair leaves
saturation. It then settles, well within the 2 us of sampling at every corner. Without the
cancellers pbias rose by 48 mV at tt and the output took 744 ns to settle, against 377 ns with
them (plain ngspice at tt, 4 mV of input, the same band). Two cancellers left 14 mV on pbias
50 ns after the edge, three 0.5 mV and four -11 mV.

The delay chain leaks in sleep. sleep_na was 294 nA at tt, 265 nA at ss_cold and 381 nA at
ff_hot with one delay cell, and a plain ngspice run of the tt deck with that cell restored read
294.1 nA again, so the chain adds 26 nA at tt and 75 nA at ff_hot. That is far above the kit's
Liberty leakage for these cells (about 0.4 nW each at tt).

In sleep the switch passes 0.09 nA at tt, read from the device. Of the 44.9 nA of leakage at
tt with one delay cell, 14.5 nA flows through the latch's reset switches, and XMBP gives about 10 nA more than its
cascode XMBC takes, which leaves pbias through the gates on it. The rest was not placed. The
figure hardly moves with temperature (39.5 nA at ss_cold), which points to gate tunnelling
rather than channel leakage. None of these paths is switched by wake. The switch itself reaches
about 13 nA at ff_hot (gm/ID table).

With wake high the comparator rows hold. comparator_dc reads the tail units' own drain-source
voltage below the switch as tail_headroom_mv, and prints the switch's drop:

=====================  ===========  ================  ================  ==============  =========
Corner                 preamp_gain  tail_headroom_mv  pair_headroom_mv  switch_drop_mv  supply_ua
=====================  ===========  ================  ================  ==============  =========
tt                     28.7         325               423               0.48            1.65
ss_cold                39.8         159               446               0.55            1.50
ff_hot                 18.8         504               379               0.41            1.89
ss_hot_fast_passives   27.8         193               249               1.43            3.50
ff_hot_low_supply      14.5         330               429               0.22            0.82
=====================  ===========  ================  ================  ==============  =========

Without XMSR the tail units' sources sat a drop below their diode's and the tail lost about 1%.
The drop also grows as vdd falls, and comparator_tail read 2.85% at ss_hot_fast_passives
(2.43% before the switch, row 3%). With XMSR it reads 1.14%, 1.73%, 2.43% and 2.59% at tt,
ss_cold, ss_hot_fast_passives and ss_cold_fast_passives, as before the switch. At tt
comparator_noise reads 98 uV, and comparator_offset without mismatch reads an offset under
0.01 mV and a hysteresis of 0.0039 mV.

Completion
----------

In the asynchronous mode done clocks the logic's trial register, which takes dp. At the slow
library corner the register needs dp 0.69 ns ahead of done, for its setup time and the routed
skew of done and dp into the logic. The first cut, with one delay cell after the a22oi and the
inverter, kept done 0.38 ns behind dp at ff_hot. We lengthened the rising edge only. Four
sg13g2_dlygate4sd3_1 cells in a chain feed an sg13g2_and2_1 whose other input is the undelayed
signal, so done falls as fast as before and the reset of the loop is not lengthened.

comparator_timing writes dp, dn and done beside its trials, with a kit inverter on done.
done_rise_ns is the worst delay from clk rising to done rising, done_margin_ns the smallest time
by which done rises after dp and dn are within 10% of their final levels, and done_fall_ns the
worst delay from clk falling to done falling. done_lead_ns is the least lag of done's rise behind
the later of dp's and dn's crossings of half the supply, over every trial that turned the SR
latch, and the bench fails unless trials of both signs are present. done_missing counts periods
without a rise or a fall of done. The bench also fails if done is high at a rising clk edge.

The figures are from one `signoff sim` run of comparator_timing at each corner (schematic,
bias_vgsr as the feed), in the folders build/sim/htiming_timing_CORNER.

=====================  ===========  ============  ==============  ============  ============  ============  =====  ======  ===========
Corner                 decision_ns  done_rise_ns  done_margin_ns  done_lead_ns  done_fall_ns  done_missing  wrong  memory  kickback_mv
=====================  ===========  ============  ==============  ============  ============  ============  =====  ======  ===========
tt                     1.61         3.19          1.46            1.58          0.62          0             0      0       0.16
ss_cold                4.31         6.47          1.95            2.12          1.00          0             0      0       0.11
ff_hot                 0.96         2.30          1.26            1.34          0.44          0             0      0       0.20
ss_cold_fast_passives  1.44         3.60          1.94            2.12          1.00          0             0      0       0.18
ff_hot_low_supply      1.63         3.42          1.64            1.76          0.57          0             0      0       0.13
ss_hot                 1.18         3.59          2.22            2.40          0.91          0             0      0       0.17
ss_hot_fast_passives   0.92         3.36          2.22            2.40          0.91          0             0      0       0.21
ff_cold_low_supply     2.57         4.13          1.41            1.53          0.62          0             0      0       0.14
ff_cold_high_supply    2.63         3.77          1.04            1.12          0.44          0             0      0       0.14
=====================  ===========  ============  ==============  ============  ============  ============  =====  ======  ===========

wrong and memory are wrong_decisions and memory_errors, and kickback_mv is kickback_small_vcmh_mv.

done_lead_ns must be at least 1.0 ns. The least is 1.12 ns at ff_cold_high_supply, where the
delay cells are fastest (-20 C and 1.32 V), 0.43 ns more than the register needs. The chain adds
about 1 ns to each decision at tt and 1.5 ns at ss_cold, under 1% of a settling delay. Before the change done_lead_ns read 0.38 ns at ff_hot
and done_fall_ns 0.69 ns there. With the a22oi and an inverter alone, done rose 8 ps before dp
was within 10% of its level at tt.

Settling delay
--------------

In the asynchronous mode the latch fires when the settling delay (cell settle_delay) ends, a
fixed time after go rises. The delay must outlast the array's and the preamplifier's settling
after the MSB switches and the preamplifier's recovery after a saturated trial, each to a
quarter LSB, by at least 1.2 times at every corner, and be at most 400 ns so that eight
decisions fit the decision window.

The recovery sets the delay. The array alone settles within 41 ns (below), while the
preamplifier takes 125 to 298 ns to recover. Its loads are rhigh, but the capacitance
that they charge is the transistors', and the recovery is slowest where the bias current is
lowest (fast, hot, wcs passives). The first cut charged a cap_cmim from vref through rhigh and
detected the ramp with a NAND whose threshold followed vdd and the NMOS VT. Its delay fell with
the supply and at fast and hot corners, where the recovery does not, and the ratio was 0.75 at
ff_hot_low_supply.

The cell now differs in four ways:

- The ramp charges to vdd, so the detector's threshold is about the same share of the swing at
  every supply.
- An NMOS of 5 x 5 um with its gate on the ramp sits beside the 97 fF cap_cmim. It takes most of
  its charge above VT, so the delay grows where VT is low, as the recovery does.
- The detector's PMOS has twenty times the W/L of its NMOS, so the threshold lies near vdd less
  the PMOS's VT (0.56 V at ss_cold to 0.79 V at ff_hot) and also rises where VT falls.
- settled opens a PMOS in the charging path. With the ramp held at vdd the NMOS gate leaked
  87 nA at ff_hot (build/sim/htiming_delay_ff_hot), against the 10 nA row. The detector keeps
  settled high until go falls.

The charging PMOS is 3 um long and carries part of the charging resistance, which then rises
when hot. The discharge device is 3 um wide, because go stays low for only about 2 ns between
decisions.

settle_delay also runs a comparator on its own supply and bias_vgsr. Its input sits 0.5 x vref
below and then above vcmh, as on the MSB trial of a zero or full-scale input, the latch decides,
and the input steps to half an LSB of the other sign as the latch resets. Both inputs are fed
through 1 kohm with the comparator benches' capacitors, so they settle within 10 ns and the
figure is the preamplifier's own. recovery_ns is the longer of the two signs' times until
outa - outb stays within a quarter LSB times the gain of its final value. The run fails unless
the output then holds that band for 1 us. recovery_ratio is delay_ns (the shortest delay of
three, one of them after 2 ns low) over recovery_ns.

The figures are from one `signoff sim` run of settle_delay at each corner (schematic), in the
folders build/sim/htiming_delay3_CORNER. The first cut's figures are from the same bench, run
before the cell was changed (build/sim/htiming_base_delay_CORNER).

=====================  ==============  ===========  ========  ================  ===========  ==============  =========  =========
Corner                 First delay_ns  First ratio  delay_ns  delay_longest_ns  recovery_ns  recovery_ratio  static_na  charge_fc
=====================  ==============  ===========  ========  ================  ===========  ==============  =========  =========
tt                     242             1.30         284       286               186          1.53            0.18       381
ss_cold                352             1.44         307       310               245          1.25            0.02       233
ff_hot                 152             0.97         251       253               157          1.60            4.71       589
ss_cold_fast_passives  190             1.52         188       191               125          1.50            0.02       213
ff_hot_low_supply      218             0.75         370       373               290          1.28            4.21       463
ss_hot                 193             1.20         250       254               160          1.56            0.07       265
ss_hot_fast_passives   138             1.01         197       200               137          1.43            0.07       252
ff_cold_low_supply     301             1.01         374       376               298          1.25            0.26       406
ff_cold_high_supply    293             1.25         340       342               234          1.45            0.74       636
=====================  ==============  ===========  ========  ================  ===========  ==============  =========  =========

static_na is the larger of static_low_na and static_high_na, the supply current with go held
low or high for microseconds (row 10 nA). charge_fc is the
switching charge of one decision from vdd. It rose from 96 to 381 fC at tt (energy from 261 to
457 fJ), mostly the NMOS gate and the detector's crowbar current while the ramp crosses. At eight
decisions a conversion and 100 kS/s that is about 0.16 uW more at tt.

For the MSB's own settling, dac_settle reads the array within a quarter LSB 40.8 ns after the
MSB switches at ff_hot (build/sim/htiming_dac_ff_hot) and 29.4 ns at ss_hot_fast_passives
(build/sim/htiming_dac_ss_hot_fast_passives), against delays of 251 and 197 ns. The
preamplifier's share of that settling was not measured on its own.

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

In the whole CI run at commit be8c7c5, before the asynchronous mode, the levels bench read
every one of its 16 codes exactly at all three corners, the power bench 7.70 uW at tt and the
power-down bench 76.6 nA at tt and 85 C. The offset bench then started each trial's operating point with the comparator's nodes
near their levels and ran at reltol 1e-5 (see the design notes), and offset_abs_lsb is from that
deck. It now ramps the supplies in each trial instead (Sampled offset notes). At the crossings the same deck reads 0.021 LSB at ss_cold_fast_passives and 0.010 LSB
at ff_hot_low_supply, and the deck without the reltol line read 0.021, 0.021 and 0.018 LSB at
ss_hot, ss_hot_fast_passives and ff_cold_high_supply.

Open points
-----------

- With the four-cell completion chain, comparator_timing, comparator_wake and settle_delay were
  run at every corner and crossing, comparator_dc and comparator_noise at tt, ss_cold and
  ff_hot, and comparator_offset over its eight mismatch samples at tt. comparator_tail, the
  crossing runs of comparator_dc and comparator_noise, and the converter benches (levels_async,
  power_async, levels) were not rerun with the chain or the new settling delay.
- The settling delay holds 1.25 times the recovery at ss_cold and ff_cold_low_supply and its
  longest delay is 376 ns, so both bounds are met by 4 to 6%. Mismatch of the delay and of the
  preamplifier's recovery was not simulated.
- The settling delay's switching charge and the chain's sleep leakage add about 0.2 uW at tt to
  the asynchronous mode's power. power_async was not rerun.
- The converter ties wake to vdd and leaves done_core unused until the logic drives them.
- About 30 nA of the sleep leakage at tt was not placed.
- The power-down row was not rerun. The comparator alone with en low at tt and 85 C (plain
  ngspice, bias_vgsr as the feed, 50 us after en falls) draws 18.0 nA against 11.3 nA for the
  cell before the switch, so the row's 76 nA should rise by about 7 nA (limit 100 nA).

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

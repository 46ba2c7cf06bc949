Sampled offset
==============

Bench
-----

The converter's offset is taken from the whole analog path, because a comparator run alone
never sees the charge that the top-plate switches leave on vtop and vcmh, nor the latch's
kickback into the real array. The offset bench instantiates sar_adc with the bias generator,
sampler, cdac and comparator as transistors. Bench sources drive its digital inputs with
2 ns edges at vdd levels, with no logic in the loop. vref comes through 20 ohm and vin
through 1 kohm.

Each run of the bench starts up once and then runs 12 frames, 4 us apart, in one transient:

===============  ================================================
Time (us)        Event
===============  ================================================
0 to 0.4         vdd and vref ramp up from zero (no operating point)
1.0              en rises
12.5 + 4k        sample and top_rst rise (frame k, k = 0 to 11)
14.5 + 4k        sample and top_rst fall, code7 rises (MSB trial)
15.0 + 4k        latch clock rises
15.3 + 4k        dp and dn are read
15.8 + 4k        code7 falls
15.9 + 4k        the run stops, the input takes the next trial, the run resumes
===============  ================================================

Steps are held to 5 ns, as in the co-simulated decks, and only the frames from 12 us on are
kept.

The input is vref/2 plus a small source that the control loop alters (``alter`` while the
transient is stopped, then ``resume``) before each frame. The search bisects that source over
+-8 LSB in 12 frames, so the threshold is known to 1/256 LSB. dp high means that the input was
above the trial, and the upper bound moves down. The first trial is 0 LSB, so the start-up always
runs with the source at zero.

Figures
-------

==============  ====  ==================================================
Figure          Unit  Meaning
==============  ====  ==================================================
offset_lsb      LSB   MSB threshold less vref/2, signed
offset_mv       mV    the same in volts at the input
offset_abs_lsb  LSB   magnitude of offset_lsb
injection_mv    mV    step of vtop - vcmh as the top-plate switches open
==============  ====  ==================================================

injection_mv is read halfway between the top-plate gate falling through 20% of vdd and the
sampler's NMOS gates falling through 80% of vdd. The input dips by about 0.5 mV through its
1 kohm source as the top plate lets go, and vtop follows that dip through the array while the
sampled charge stays the same, so the dip is subtracted. Once the sampler's gates start to
open they kick vin by up to 90 mV, which is why the read must come before that.

Every frame must end with one of dp and dn above 80% of vdd and the other below 20%. The run
prints no figure and an error line when a decision is not clean, when Vcm before any frame's
sampling is more than 20 mV from 0.45 vref, when the top plate opens after the sampler's gates, or when
the threshold is not bracketed inside the window.

Results
-------

All figures are from the schematic (the cdac extracted), from one run of the offset bench at each
corner with ``signoff sim signoff/bandtag_sar.toml offset --samples 0``, with the deck that ramps
the supplies in each trial. Eight runs went side by side.

=======================  ======  =======  ======
Figure                   tt      ss_cold  ff_hot
=======================  ======  =======  ======
offset_lsb               -0.018  -0.018   -0.010
offset_mv                -0.069  -0.069   -0.038
injection_mv             0.107   0.024    0.162
Vcm before sampling (V)  0.4484  0.4493   0.4461
Analysis time (s)        309     325      315
=======================  ======  =======  ======

The same deck at the six crossings of the crossings configuration read offset_lsb from -0.021
to 0.002 LSB (at most 0.021 LSB in magnitude, at ss_cold_fast_passives, ss_hot and
ss_hot_fast_passives) and injection_mv from 0.053 to 0.146 mV.

Two mismatch samples at tt (seeds 1 and 2), with an earlier deck that started each trial from
the operating point and an earlier Vcm buffer, gave:

=======================  ======  ======
Figure                   seed 1  seed 2
=======================  ======  ======
offset_lsb               -0.174  0.467
offset_mv                -0.679  1.823
injection_mv             -0.052  -0.032
Vcm before sampling (V)  0.4451  0.4606
=======================  ======  ======

With the quarter-size capacitor and switch on vcmh the two sides inject almost equally, and
the difference is under 0.1 mV at every corner. The systematic threshold error at tt is about
0.03 LSB.

Until the frames shared one start-up, each trial ran its own 12 us start-up, which cost about 2400
time points at the 5 ns step limit against about 570 for the frame itself. The run at the ss_hot
crossing then took 666 s of CPU (whole CI run at fc617f1); with one start-up it took 313 s
(``signoff sim`` of the crossings' offset bench at ss_hot, the cdac extracted) and read the same
offset, -0.0214844 LSB, and the same injection, 0.0691 mV. At tt the model bench's offset run
read -0.0214844 LSB against -0.0175781 LSB before (one step of the search, 1/256 LSB), with the same
injection, 0.1073 mV.

Problems met
------------

- The first version started each frame from power-down, with en rising at 100 ns and
  sampling at 3 us. Vcm was still at 0.16 V when top_rst fell. The gate of the Vcm buffer's
  output PMOS fell from vdd at about 30 mV/us, so Vcm needed about 35 us after en rose to
  settle at tt. The bench then started every frame from the operating point with en
  high, and checks Vcm before sampling. That Vcm buffer has since gained its wake-up stage.
- With the Vcm buffer's larger pair and load fingers, the operating point failed at
  ss_cold_fast_passives (after gmin and source stepping and the transient operating point),
  with node sets on the wake-up latch in either state. The run now ramps the supplies from
  zero, raises en at 1 us and first samples 11.5 us later, as the co-simulated decks start, and the
  node sets on the comparator are gone.
- The operating point at ss_cold failed (every node NaN after gmin and source stepping), with
  en high and with en low alike. It converged once the sampler was removed from the netlist,
  and it converges with a 1 Tohm shunt on every node (.option rshunt=1e12), which the bench
  now sets. At 0.45 V the shunt draws under 0.5 pA, which moves vtop - vcmh by under 1 uV in
  the 0.5 us between the top plate opening and the decision.
- A failed measure keeps its old value in ngspice, so every measured vector is set to -1
  before its measure and a missing value fails the clean-level check.

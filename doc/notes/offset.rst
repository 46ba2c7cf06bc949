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

Each run of the bench repeats one test-mode frame 12 times:

=========  ================================================
Time (us)  Event
=========  ================================================
0          operating point with en high
0.5        sample and top_rst rise
2.5        sample and top_rst fall, code7 rises (MSB trial)
3.0        latch clock rises
3.3        dp and dn are read, run ends
=========  ================================================

The input is vref/2 plus a small source that the control loop alters before each frame. The
search bisects that source over +-8 LSB in 12 frames, so the threshold is known to 1/256 LSB.
dp high means that the input was above the trial, and the upper bound moves down.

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
prints no figure and an error line when a decision is not clean, when Vcm before sampling is
more than 20 mV from 0.45 vref, when the top plate opens after the sampler's gates, or when
the threshold is not bracketed inside the window.

Results
-------

All figures are from the schematic, from one run of the offset bench at each corner.

=======================  ======  =======  ======
Figure                   tt      ss_cold  ff_hot
=======================  ======  =======  ======
offset_lsb               -0.029  -0.018   -0.041
offset_mv                -0.114  -0.069   -0.160
injection_mv             -0.048  -0.077   -0.051
Vcm before sampling (V)  0.4465  0.4479   0.4409
CPU time (s)             103     143      123
=======================  ======  =======  ======

Two mismatch samples at tt (seeds 1 and 2) gave:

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

Each frame costs about 570 time points, mostly at the sampling edge and at the MSB trial, and
device evaluation takes 90% of the time. A run therefore takes about 100 s of CPU at tt.

Problems met
------------

- The first version started each frame from power-down, with en rising at 100 ns and
  sampling at 3 us. Vcm was still at 0.16 V when top_rst fell. The gate of the Vcm buffer's
  output PMOS falls from vdd at about 30 mV/us, so Vcm needs about 35 us after en rises to
  settle at tt. The bench now starts every frame from the operating point with en
  high, and checks Vcm before sampling.
- The operating point at ss_cold failed (every node NaN after gmin and source stepping), with
  en high and with en low alike. It converged once the sampler was removed from the netlist,
  and it converges with a 1 Tohm shunt on every node (.option rshunt=1e12), which the bench
  now sets. At 0.45 V the shunt draws under 0.5 pA, which moves vtop - vcmh by under 1 uV in
  the 0.5 us between the top plate opening and the decision.
- A failed measure keeps its old value in ngspice, so every measured vector is set to -1
  before its measure and a missing value fails the clean-level check.

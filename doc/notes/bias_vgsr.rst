Bias generator (bias_vgsr)
==========================

Operating point
---------------

The feeder MP1 drives I1 into R1, and the sensing device MN1 sees the voltage
at the top of R1 on its gate. MND carries the same current as the enable
switch MNE, so their drops cancel and the generator settles where

.. math::

   I_1 R_1 = V_{GS,MN1}(I_1)

MP2 mirrors the MN1 current into MP3 at half scale, and MP4 with MN4 mirrors
the feeder current into the sink MNS at the same scale. Node z (the gate of
every PMOS copy) balances where the two halves match. Both MN1 and MNS see a
drain that follows vdd one for one (d1 and z both sit one unit VSG below vdd),
so their channel-length modulation cancels, and the output copies see the same
drain swing as MP1. This is why the supply figure is far inside its limit.

ibias feeds the comparator's stack of two NMOS diodes, so MO1's drain sits at
two VGS (0.57 V at tt and 0.70 V at ss_cold in comparator_dc, which leaves MO1
0.38 V at 1.08 V) against one VGS at x. Its source-drain voltage still follows
vdd one for one, as MP1's does, so only a fixed ratio changes. The benches
load ibias with the same stack. MN1 and MNS carry currents that follow vdd
through the NMOS output conductance (a copy of MNS with its drain one VSG
below vdd moved 2.6% over the supply range at tt). Only the copies of MP1 are
stable, so every output is a PMOS copy.

Loop gain
---------

The loop is broken at the gate line of the PMOS copies (probe VLOOP). With
MP1 and MP4 at the same gm/ID,

.. math::

   G_m = \tfrac{1}{2} g_{m,MP1} \left( \tfrac{g_m}{I_D}\Big|_{MN1} V_{GS,MN1} - 1 \right),
   \qquad T(s) = \frac{G_m r_z}{1 + s r_z C_Z}

The term -1 is the local positive path through the sink mirror. The unity
crossing is at Gm/(2 pi C_Z), and the second pole is at node x,
1/(2 pi R1 C_x). The crossing spreads about threefold over the corners because
MN1 runs deeper in moderate inversion at ff_hot, where its VGS is only 0.23 V.

Results on the schematic
------------------------

==============  ================  ===============  ==============
Corner          Supply change     Start-up         Phase margin
==============  ================  ===============  ==============
tt              0.12 %            455 ns           69 deg
ss_cold         0.23 %            739 ns           57 deg
ff_hot          0.22 %            119 ns           80 deg
==============  ================  ===============  ==============

The figures come from bias_supply, bias_startup and bias_loop on the
schematic, with the comparator's two-diode stack on ibias. Into a single diode
the supply figure was 0.0004% at tt, 0.016% at ss_cold and 0.17% at ff_hot. At
tt the block draws 1.21 uA with ibias at 236 nA, and with en
low it draws 23 nA at ff_hot. Two mismatch samples at tt move the start-up
between 443 and 480 ns and the phase margin between 69.6 and 70.6 deg.

Failures met
------------

- The first loop break was placed at the gate of MN1. The loop read there
  has the sink mirror's positive path closed around z, which gives the open
  loop a right-half-plane pole and a negative real gain at low frequency, so
  no phase margin can be read from it. The break was moved to the PMOS gate
  line, where both paths are open and the open loop is stable.
- With a 2 pF capacitor on z the crossing was near 220 kHz at tt and the
  settling tail after start-up had a time constant of about 0.7 us, which
  missed 1.5 us at ss_cold. The small-signal time constant is C_Z/Gm, and the
  capacitor was cut to 0.66 pF. MN1, MN4 and MNS were shrunk to 0.15/4 at the
  same W/L, which lifted the pole at x from about 1.5 MHz to above 3 MHz, so
  the phase margin still holds 57 deg at ss_cold.
- A start-up inverter with a PMOS pull-up gated by x drew about 250 nA in
  operation. The start-up node s is now precharged high while en is low and
  held by a keeper that copies 1/8 of the unit current, so start-up costs
  15 nA in operation.
- With the enable switch of the start-up path at its source, the falling
  source node coupled s down from 1.08 V to 0.6 V at en rising, and z took
  500 ns to reach the threshold of MP1 at ss_cold. The enable switch was moved
  to the z side of MS1.
- The settle time depends on how far the start-up overshoots, and a weaker
  MS1 (L of 2 to 6 um) made every corner slower. MS1 with L = 1 um was kept.
  The ff_hot figure of 119 ns is a favourable landing, the linear recovery
  there is about 0.9 us for a 10% kick (kick_recovery_ns), so a different
  landing at ff_hot would still settle near 1 us.

Power-down
----------

With en low, x and n4 are clamped to vss, z and d1 are pulled to vdd, R1 is
open and MS1 is cut by its enable switch. The remaining current is the off
leakage of the PMOS copies and the enable inverter.

Binary DAC (cdac)
=================

Array and switches
------------------

The array holds 256 cap_cmim units of 2 um x 2 um (6.32 fF with the
perimeter term, 1.62 pF in all) from vtop to the nine bottom-plate lines, and
64 units from vcmh to vss (0.40 pF). Every unit is its own instance.
sizing/make_cdac.py writes the netlist and sizes the reference switches from
the switch table at ss_cold. The MSB switches aim at 1.5 kohm each, and the
lower bits scale down by two per bit until they reach 0.3 um.

===  =========  ==========  ==========
Bit  Line (fF)  PMOS (um)   NMOS (um)
===  =========  ==========  ==========
7    809        2.00        0.58
6    404        1.00        0.30
5    202        0.50        0.30
0-4  6 to 101   0.30        0.30
===  =========  ==========  ==========

Each bit has a NAND3 and a NOR3 that are cross-coupled through inverters, so
the PMOS turns on only after the NMOS gate is low and the reverse. The shared
enable comes from a NOR of sample and a copy of sample delayed by an rhigh and
cap_cmim RC (about 150 kohm and 97 fF). Every switch therefore opens as soon
as sample rises, and closes only after the delay once sample falls. The
terminating line bp8 has an NMOS to vss only, driven by the same enable.

The netlist carries no estimated wire loads. The block is drawn, and every
configuration simulates the netlist that signoff extracts from the layout.

Layout
------

layout/cdac.py draws the block with gdstk into build/layout/cdac.gds.
layout/devices.py makes the unit, the delay capacitor, the switches, the
substrate ties and the delay resistor from the kit's PCells in KLayout
(build/layout/devices.gds), and the standard cells are referenced from the
kit's own GDS. `make layout` builds both, and `make picture` draws
doc/cdac_layout.png from the GDS.

.. image:: ../cdac_layout.png
   :width: 400

The floorplan is, from the top down:

- the unit array, 16 columns by 20 rows at a pitch of 5.0 um by 4.2 um, in a
  ring of 76 dummy units, with the vtop spine in a channel on the left and
  the vcmh spine in a channel on the right;
- a band of ten Metal3 buses, one for each bottom-plate line and one for vss;
- the vref and vss tracks and the reference switches, one slice of 8.16 um
  for each bit, with the bp8 switch beside them;
- one row of kit standard cells, the drivers of each bit under its switches
  and the hold-off cells at the right end;
- the delay resistor along the row and the delay capacitor at its right.

The layers are used as follows.

===========  ===================================================
Layer        Use
===========  ===================================================
TopMetal1    top plates: one strap a row, joined to its spine
Metal5       bottom plates, 4.6 um x 3.9 um, one a unit
Metal4       column tracks, ten a column at 0.44 um pitch
Metal3       buses, horizontal tracks of the drivers, vref, vss
Metal2       vertical lines from the pins and the switches
Metal1       cell pins, switch terminals, the row's rails
===========  ===================================================

Each unit's bottom plate reaches down through one Via4 to the track of its
line under the same column. A track runs from its bus up to the last unit of
its line in that column and no further. The tracks lie under the bottom
plates, so that TopMetal1 sees them only through the 0.3 um gaps between the
plates, and no bottom-plate wire runs under a top-plate strap outside the
array. Each dummy has both plates on vss through a TopVia1 beside its MIM.
The dummies are shorted devices, which LVS drops, so the schematic does not
carry them.

Pattern
-------

A row holds either vtop units or vcmh units, so that its strap is one net.
The vcmh rows are 2, 7, 12 and 17, which are symmetric about the centre.
The other 256 positions pair off under a half turn about the centre of the
array, so every bit with two or more units has its centroid there. Pair n
goes to bit 7 - (trailing zeros of n), which gives every bit its share of
any run of pairs. The first pair, nearest the centre, holds bit 0 and the
terminating unit.

The pairs are dealt out first in the rows that lie between two vtop rows
(4, 5, 9, 10, 14 and 15) and then in the rows beside a vcmh or dummy row,
each group nearest the centre first. A unit's bottom plate also couples to
the straps of the rows beside it, so a unit beside a vcmh or dummy row has
less capacitance to vtop than one between two vtop rows. Dealing the two
groups in turn gives bits 3 to 7 close to the same share of each.

Ports
-----

Every port is labelled in the top cell.

=============  ===========  ==============================
Port           Layer        Place
=============  ===========  ==============================
vtop, vcmh     TopMetal1    top ends of the two spines
bp0 to bp8     Metal3       left ends of the buses
vref, vss      Metal3       left ends of their tracks
vdd            Metal1       left end of the row's rail
code0 to code7 Metal3       short track under each slice
sample         Metal3       short track under the hold-off
=============  ===========  ==============================

Results on the extracted layout
-------------------------------

`signoff run signoff/cdac.toml` passes with zero DRC errors in the kit's
KLayout decks and a unique LVS match. The extraction takes under 2 s
(`signoff extract signoff/cdac.toml cdac`) and finds 1.60 pF of wiring. The
figures below come from the cdac_weights bench in that run, on the cdac
alone.

=====================================  =======  =======  =======
Figure                                 tt       ss_cold  ff_hot
=====================================  =======  =======  =======
Bit 7 weight error (LSB)               -0.051   -0.046   -0.054
Bit 6 weight error (LSB)               -0.030   -0.027   -0.032
Worst other bit (LSB)                  0.022    0.020    0.024
Sum of the weight errors (LSB)         0.161    0.146    0.172
vtop to vss and supplies (% of array)  1.82     1.68     2.00
vtop to vcmh (% of array)              2.07     1.91     2.27
=====================================  =======  =======  =======

The bench has no sampler or comparator on vtop, because their capacitance is
common to every bit and only scales the steps. The same bench on the
schematic reads under 0.003 LSB for every bit, so the errors above are the
layout's own. The extraction puts 170 fF from the
bottom-plate lines onto vtop (70 fF from bp7), which is 7% to 10% of each
line's units and is part of each bit's weight, and 166 to 201 fF between the
neighbouring tracks of bits 5, 6 and 7, which loads only their switches.

`signoff sim signoff/bandtag_sar.toml dac_settle --corner ss_cold` runs the
whole converter with the extracted cdac at -20 C and 85 C. With
`levels --corner tt` the extracted cdac converts all 16 levels with zero code
error, in 213.8 s of CPU against 210.3 s for the schematic in a run just
before it on the same loaded machine.

MSB settling
------------

The bench drives sample_in, top_rst_in and code7_in of the top level from
sources with 2 ns edges and holds the latch clock low, so the preamplifier
loads vtop and vcmh as it does before the first decision. It runs four
frames of two sampling cycles and one MSB trial, with the input behind
1 kohm:

- 0 V, where the trial throws vtop from 0.45 V up to about 0.91 V;
- full scale (1.0 V), where it throws vtop down to about 0 V;
- 2 LSB below and 2 LSB above vref/2, which leave vtop near vcmh.

vtop's step for one code near the threshold is a quarter of the change of
vtop - vcmh between the last two frames. It is read against vcmh because the
Vcm that both nodes sample still carries the earlier frames' steps, and it is
about 2.8 mV for the 3.9 mV of an input LSB at ss_cold, because the top
plate's parasitics and the comparator's gate share the charge. Each trial settles
when vtop last leaves a band of a quarter of that step around its value 1 us
after sample falls. msb_settle_ns is the worse of the two trials and holds
the specification's row, and msb_settle_full_ns holds the full-scale trial
alone in a project row.

The figures below are from `signoff sim` on the schematic with the extracted
cdac, one run at each corner and crossing.

=====================  ========  ==========  =========
Corner                 0 V (ns)  1.0 V (ns)  Step (mV)
=====================  ========  ==========  =========
ss_cold, -20 C         56.0      330.0       2.82
ss_cold, 85 C          42.3      253.4       2.99
ss_cold_fast_passives  35.6      182.5       2.66
ff_hot_low_supply      61.9      734.8       3.21
ss_hot                 36.0      204.8       2.91
ss_hot_fast_passives   30.6      169.0       2.84
ff_cold_low_supply     72.7      897.0       3.02
ff_cold_high_supply    62.5      802.7       2.93
=====================  ========  ==========  =========

With 0 V sampled the hold-off takes 24.6 ns of the 56.0 ns at ss_cold and
-20 C, and the rest is the preamplifier's vtop device turning off, whose
output node then falls to about 0 V and pulls vtop down through the
device's gate-drain capacitance.

The full-scale trial misses the specification's 200 ns at both ends of the
temperature range, and the row is open. The vtop device goes into triode,
the step drags the preamplifier's tail down by about 0.3 V through its gate,
and the tail current takes some 250 ns to restore it while the gate pulls
vtop along (comparator notes). At the ff cold crossings the tail's level
then drifts for about a microsecond as the loads settle. At
ff_hot_low_supply the top plate's NMOS switch to vcm, with 0 V on its gate
and vtop near 0 V on its source, also leaks vtop up by about 4 mV/us at
85 C on fast devices (design notes, DAC).

Row limits
----------

The weight rows and the parasitic row are the project's own and are held at
every corner of signoff/cdac.toml.

- A code's error from the weights is the sum of the errors of the bits that
  it sets, so the sum of the bits' errors bounds the error of every code.
  We give the layout's systematic weight errors 0.5 LSB of the 1.5 LSB that
  the specification allows at typical, which leaves 1 LSB for the comparator's
  offset (3 sigma of 1.16 mV is 0.89 LSB), settling and injection. At the
  corners and mismatch seeds the same 0.5 LSB leaves 2.5 LSB of the 3 LSB.
- No single bit may take more than half of that, so the worst bit is held to
  0.25 LSB. This also bounds the step at the major carry.
- The capacitance from vtop to vss and the supplies does not move the
  codes, but it scales the comparator's offset and noise referred to the
  input. At 10% of the array the offset's 3 sigma grows to 0.98 LSB, which
  still fits the 1 LSB left above.

The weight error is taken against the line through codes 0 and 255: each
bit's step is divided by the sum of the eight steps over 255. The
terminating unit cannot be switched by the block, so it enters the parasitic
share as one mean unit.

Planted fault
-------------

tests/faults/layout_unit_on_wrong_line.patch moves one unit of bit 6 onto
the line of bit 5. signoff/cdac.toml lists it with `make -s layout` as its
build, and LVS catches it (area 132 against 128 on bp5 and 252 against 256
on bp6).

Notes
-----

- When the sampler opens, its charge injection pulls vtop down by
  about 30 mV while the lines float for the hold-off delay. The charge on
  vtop is kept, so the step returns once the reference switches close and
  does not enter the settled value.

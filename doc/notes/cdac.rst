Binary DAC (cdac)
=================

Array and switches
------------------

The array holds 256 cap_cmim units of 2 um x 2 um (6.32 fF with the
perimeter term, 1.62 pF in all) from vtop to the nine bottom-plate lines, and
64 units from vcmh to vss (0.40 pF). sizing/make_cdac.py writes the netlist
and sizes the reference switches from the switch table at ss_cold. The MSB
switches aim at 1.5 kohm each, and the lower bits scale down by two per bit
until they reach 0.3 um.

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

Results on the schematic
------------------------

The dac_settle bench loads vtop with a PMOS of 8/0.5 um (stand-in for the
preamp input device) and 20 fF, and drives every bottom plate to 0 V through
NMOS stand-ins of the sampler while sample is high, so the MSB trial moves
vtop by the full 0.48 V.

==========  ======  ===========  ============
Corner      Temp    MSB settle   Hold-off
==========  ======  ===========  ============
ss_cold     -20 C   26.4 ns      21.1 ns
ss_cold     85 C    22.9 ns      16.6 ns
tt          -20 C   19.6 ns      not run
tt          85 C    16.1 ns      not run
ff_hot      -20 C   13.5 ns      10.1 ns
ff_hot      85 C    11.0 ns      8.1 ns
==========  ======  ===========  ============

The hold-off runs from the 50% fall of sample to bp7 crossing 0.3 V. Most of
the settle time is this delay. The top plate itself settles
to a quarter LSB in about 6 ns.

Notes
-----

- When the sampler stand-in opens, its charge injection pulls vtop down by
  about 60 mV while the lines float for the hold-off delay. The charge on
  vtop is kept, so the step returns once the reference switches close and
  does not enter the settled value.

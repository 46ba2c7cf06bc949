Logic flow (sar_ctrl)
=====================

The SAR control logic goes from rtl/sar_ctrl.sv to a routed block through the
stock OpenROAD flow scripts on the ihp-sg13g2 platform. ``bash flow/run.sh``
runs it in build/flow, times the routed block in an OpenROAD session of its
own, and prints the four figures of the signoff bench ``flow``. A run takes
about a minute and a half on four cores.

Block
-----

The block holds 39 flip-flops and about 230 other cells. The die is 140 um
square with a 100 um core, because the platform's power ring needs a core of
about that size. The logic fills only a small part of it.

The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners. Its settings follow the platform's known traps:

- ``CTS_CLUSTER_SIZE`` is 8, because Liberty's fanout limit of 8 binds the
  clock tree too, and the tree is built from ``sg13g2_buf_1``.
- Tracks are laid on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to
  Metal5) with a global-route layer adjustment of 0.3.
- Fill uses ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only. Decap cells break
  rule M1.b of the kit's DRC.
- The RTL is read with the slang front end.

Constraints
-----------

flow/constraint.sdc holds a 1000 ns clock on clk with 0.2 ns of setup and
0.05 ns of hold uncertainty, and derates of 5% early and late on cell and net
delays. Inputs are driven by ``sg13g2_buf_4`` and outputs load 10 fF.

==============================  ========================  ======================================
Port                            Budget                    Reason
==============================  ========================  ======================================
dp, dn                          100 ns after clk falls    the comparator decides within 50 ns
scan_in                         200 ns after clk rises    tester drive
en, test                        100 ns, no hold check     asynchronous, into two-flop
                                                          synchronizers
sample, top_rst, code, data,    out within 250 ns of      the array then has its 200 ns of
valid, decision                 clk rising                settling before clk falls
latch                           generated clock           clk inverted and gated
==============================  ========================  ======================================

Final timing and power
----------------------

flow/final_sta.tcl reads 6_final.odb with the typical, slow and fast Liberty
files, extracts the routed wires with the platform's rules, and scales
resistance and capacitance by 1.11 at the slow corner and 0.89 at the fast
one. It then reads the SDC above with propagated clocks and writes the worst
slack of every path group at each corner. flow/report.py takes the worst of
both corners, checks the router's violation count against its DRC report, and
prints the figures. It fails on a missing corner, a missing report or a line
that it cannot read.

Power is OpenROAD's report_power at the typical corner (1.2 V, 25 C) with the
activity of the logic testbench. flow/activity_dump.sv dumps a VCD of the
testbench from the start until en first falls, which covers its back-to-back
conversions and leaves out the power-down and test-mode parts. read_vcd
annotates the block's 27 port pins, and OpenSTA propagates activity to the
inner nets from there.

Results
-------

==================  ======================  ==============================
Figure              Value                   Where
==================  ======================  ==============================
setup_slack_ns      99.58                   en to the synchronizer, slow
hold_slack_ns       0.138                   data[2], fast
route_violations    0                       after detailed routing
logic_power_uw      2.98                    typical, 1 MHz, VCD activity
==================  ======================  ==============================

Away from the en bound, the worst setup slack is 248.5 ns (code[5] at the
slow corner). The latch gate's hold check has 0.26 ns of slack at the fast
corner.

The logic power is over the 2.0 uW that the power budget gives the logic. Of
the 2.98 uW, 2.23 uW is internal power of the flip-flops, almost all of it
from their clock pins, and 0.52 uW is the clock tree. The data and forced
registers (16 flip-flops) load only once a conversion or in test mode, so
gating their clocks in the RTL would save about 0.9 uW. The flow adds no clock
gates, and the platform marks its clock-gate cells as don't-use.

Problems met
------------

- The first SDC gave every output, latch included, an output delay. The
  latch path runs from the falling edge of clk through the gate, so it showed
  -250 ns of setup slack. latch is now a generated clock on its port, with no
  output delay.
- latch is made by ``sg13g2_nor2b_1`` with clk on A and the enable on B_N.
  OpenSTA infers no clock-gating check on that cell, so the final session finds
  the gate from the fan-in of latch and puts a hold data check on the enable
  against the rising edge of clk at A. Data checks are zero-cycle, which
  compared the enable with the previous rising edge (1000 ns of slack), so a
  two-cycle setup multicycle on the enable pin brings the hold check back to
  the launching edge. The other side of the window, that the enable settles
  before clk falls, has half a period and is not checked. The flow itself does
  not see this check and does not repair it.
- ``adjust_rc`` scales from the extracted values, and a second
  ``extract_parasitics`` kept the factor of the first. Extracting once per
  corner therefore gave 0.80 instead of 0.89 at the fast corner. The session
  now extracts once and sets each factor in turn.
- read_vcd with a scope that matches nothing annotates no pin and gives no
  error, and power then falls back to the default activity. run.sh fails
  unless at least one pin was annotated.
- With ``sg13g2_buf_4`` in the clock tree, the logic took 3.33 uW. With
  ``sg13g2_buf_1`` it takes 2.98 uW, and the hold slack stays near 0.13 ns.

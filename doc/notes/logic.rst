Logic on transistors and its switched supply (sar_ctrl, logic_switch)
=====================================================================

The logic acts through d_cosim in every deck but one. The powerdown deck simulates the routed
block on the kit's cell netlists instead, because only transistors show what the logic draws
while the converter sleeps.

Routed netlist
--------------

flow/run.sh ends by writing the routed block as a netlist. OpenROAD's ``write_cdl`` reads
6_final.odb and takes each cell's pin order from the kit's sg13g2_stdcell SPICE, which is the
netlist that the decks simulate. The result, build/flow/sar_ctrl_routed.spice, is committed as
cells/sar_ctrl_routed.spice, and signoff's ``rebuilt`` check holds the committed copy equal to
the one just built. Two runs of the flow gave the same netlist and the same logic power, byte for
byte.

The netlist holds 273 cells: the 39 flip-flops, the clock tree, the input and output buffers, the
hold-repair delay cells and the logic. Fillers are left out, since they hold no transistors. The
flow places no tap or decap cells, because decap cells break rule M1.b of the kit's DRC.
``write_cdl`` writes connectivity only, so the routed wires' capacitance is not in the netlist.

Switched supply
---------------

While en is low, the logic's supply is switched off, its clock is stopped at the macro's edge and
its lines into the analog blocks are held low. The subcircuit logic_switch in cells/sar_adc.spice
holds the switch.

==========  =========  ========================================================================
Port        Direction  Function
==========  =========  ========================================================================
vdd, vss    supply     the macro's supply
en          input      the macro's en
clk         input      the macro's clock
vdd_logic   output     the logic's supply, through the header
en_logic    output     the logic's en: en, released once vdd_logic has passed a gate threshold
clk_logic   output     clk gated by en
==========  =========  ========================================================================

The header is an sg13_lv PMOS of 40/0.5 um in eight fingers. Its gate is en inverted, so it is off
while en is low. At the same width, the 0.5 um channel cut the off current of the logic through
the header, with the switch's own gates, from 11.7 nA (0.13 um) to 3.4 nA at tt, 85 C, in a deck
of the logic and the switch alone. The header passes 51 uA for a 10 mV drop at ss_cold, about
200 Ohm, against the logic's average of about 2.5 uA at 1 MHz (2.98 uW from the flow).

Four NMOS gate capacitors of 5/5 um on vdd_logic carry the clock edges. They sit on the switched
side, so they draw nothing in power-down. While en is high their gate current is 15.5 nA each at
tt, 85 C, and 1.9 nA at ss_cold, about 0.07 uW for the four at 85 C, which the flow's logic power
does not include.

The logic's flip-flops come up in any state when vdd_logic rises, so the logic's reset is not en
itself. en_logic is en AND vdd_logic, made on vdd. It falls with en at once, and it rises only
once vdd_logic has risen past the gate's threshold, so the flip-flops are held in reset while
their supply comes up.

Inside sar_adc, the kit buffers that redrove sample, top_rst, the comparator clock and the eight
code lines are now AND gates with the buffered en. While en is high they pass the logic's lines.
While en is low they hold them low, which is what the logic drives in reset, so the analog blocks
see the same levels as before.

The clock gate takes en itself, not en_logic. When en rises while clk is high, the gate passes a
shortened high phase, and when en falls while clk is high, it cuts the high phase short. In both
cases en_logic is low at that edge, so the logic is in reset and takes nothing from it.

data, valid and decision leave the logic directly and are not driven while en is low.

Power-down figure
-----------------

The powerdown deck holds the whole macro at tt, 85 C, with en low and the 1 MHz clock running at
the clk pin through 1 kOhm with 2 ns edges. supply_na is the average of the vdd and vref currents
from 10 to 20 us. It includes every analog block, the interface gates, the logic switch and the
routed logic on vdd_logic, with the logic's leakage through the open header and the clock's
switching up to the gate that stops it. It does not include the clock source's own current into
the clk pin, or the loads of data, valid and decision, which are outside the macro.

Power-down current at tt, 85 C, from the schematic with the routed logic on transistors:

==================================================  ===========  ============================
Case                                                supply_na    Run
==================================================  ===========  ============================
analog blocks only, logic in d_cosim                72.7 nA      powerdown before this change
logic on vdd, clock running into the logic          1339 nA      powerdown, attempt 0
logic on vdd, clock gated by en at the edge         366 nA       powerdown, attempt 1
header, held lines, clock gated (the design)        76.0 nA      powerdown, attempt 2
==================================================  ===========  ============================

How the d_cosim decks stand for it
----------------------------------

Every deck with the logic in d_cosim (levels, power, powerup, droop and the model bench's levels
run) takes the logic's clock and reset through logic_switch, from benches/logic.inc: the bridges
read clk_logic and en_logic, so a header that stays off holds the logic in reset and no word
comes out (the planted fault header_gate_on_en). The logic draws nothing from vdd_logic there,
so those decks load the switch with 44 Mohm, which stands in for the routed logic's leakage at
27 C (about 27 nA). Without it a header left off floated vdd_logic up on its own leakage and the
planted fault converted every level right. The power deck therefore counts about 32 nW of the
logic's leakage twice, once there and once in the flow's figure. The testmode deck has its own
bridges and still feeds the logic en and clk directly. The AND gates that hold the lines are
inside sar_adc, so every deck has them, and while en is high they pass the logic's lines as the
buffers did.

While en is high and vdd_logic is up, the switch adds one gate delay to the clock and to en, so
the logic sees the same sequence. It differs from the d_cosim decks, where the logic draws no current, in two ways:

- At en rising, en_logic lags en by about 2.3 ns at ss_cold, the time that vdd_logic takes to
  pass the threshold of the gate that releases it. en is asynchronous with a budget of 100 ns in
  the logic's constraints, so no edge of the sequence moves.
- The clock edges draw the logic's charge through the header and the gate capacitors. In a deck
  of the routed logic and logic_switch alone, with en rising at 1 us and the logic converting from
  2.5 us, vdd_logic averaged 0.22 mV below the supply from 2.4 to 6.5 us at ss_cold and dipped to
  0.980 V (supply 1.08 V) at the clock edges. At tt the dip reached 1.068 V (supply 1.2 V), and
  the average drop was 0.25 mV. en_logic never fell below 1.079 V at ss_cold, so the dips cannot
  reset the logic, and the held lines see them as a high level.

That deck needs a time step of at most 0.2 ns. With 1 ns and more it stopped on "timestep too
small" at one of the first rising clock edges after en, whatever the integration method, shunt,
gmin or iteration limit.

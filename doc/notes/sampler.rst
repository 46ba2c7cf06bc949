Sampler (sampler)
=================

The sampler contains the nine transmission gates from vin to the bottom-plate
lines, their track delay and the top-plate switches from vtop and vcmh to vcm.
vcm comes from the Vcm buffer (vcm_buffer).

========  =========  ===================================================
Port      Direction  Function
========  =========  ===================================================
vdd, vss  supply
vin       input      converter input, 0 to vref
bp0..bp8  output     bottom-plate lines of the array
vtop      inout      top plate, tied to vcm while top_rst is high
vcmh      inout      comparator reference node, tied to vcm with vtop
vcm       input      common-mode level from the Vcm buffer
sample    input      transmission gates on while high
top_rst   input      top-plate switches on while high
========  =========  ===================================================

Transmission gates
------------------

Each bottom-plate line bp0 to bp8 has its own CMOS transmission gate from vin,
with widths that scale with the line so that every line has the same RC. The
gates follow sample through five sg13g2_dlygate4sd3_1 cells and a buffer (about
2.5 ns at tt and 4 ns at ss_cold, estimated from a two-cell chain run), while
the top-plate switches follow top_rst through two inverters. The top plate
therefore opens first when both fall.

We decided from tables/switch.csv, before sizing, that a plain gate holds the
3 ns row at ss_cold:

- At ss_cold and 1.08 V a 1 um gate peaks at 119 kohm near vin = 0.55 V, and
  its least resistance is 0.86 kohm.
- The MSB line carries 128 units of 6.2 fF plus 10% of wiring, about 0.87 pF.
  A delay spread of 1.5 ns (half the row, for mismatch and the table's 10 mV
  step) needs Wn = 62 um and Wp = 78 um at the best ratio Wp/Wn = 1.25.
- A bootstrapped NMOS would be far smaller, but it costs a pumped gate
  circuit. The plain gate only costs width, so we kept it.

The three smallest lines (bp0, bp1, bp8) have gates 1.25 to 1.5 times their
share, because their junctions and wiring do not shrink with the line.
sizing/size_sampler.py prints these numbers.

Top-plate switches
------------------

vtop has an NMOS of 3.2 um and vcmh one of 0.8 um, so both see the same charge
injection per farad. At Vcm = 0.45 V the NMOS keeps 0.63 V of drive at 1.08 V
and has 5.1 kohm at ss_cold (tau 8 ns on the array, about 250 tau in the
sample phase).

Each NMOS has a PMOS beside it (2 um and 0.5 um). The range of -0.05 to
0.95 V holds for vtop during the conversion, but not at the start of
sampling. There the top plate is tied to Vcm while every bottom plate moves
by up to 1 V, and the top plate is thrown beyond the rail before the switch
can take the charge. We ran vcm_step at ss_cold with both PMOS devices taken
out. vtop then rose to 1.37 V, Vcm was pushed to 0.54 V, and the NMOS alone
was left with about 0.54 V of gate drive, near its threshold. vtop was still
96 mV above Vcm 500 ns later, and vcm_error_mv was 20.3 against 5.3 with the
PMOS devices in. The PMOS devices stay.

Results on the schematic
------------------------

The figures come from signoff sim of sampler_track at each corner after the
Vcm buffer moved to its own cell. The testbench loads the sampler with the
cdac cell (its switches held off by sample) and takes vcm from the
vcm_buffer cell.

========================================  =======  =======  =======  =========
Figure (bench)                            tt       ss_cold  ff_hot   Row
========================================  =======  =======  =======  =========
tracking_delay_spread_ns (sampler_track)  0.14     1.60     0.27     <= 3
tracking_delay_max_ns (sampler_track)     2.19     3.81     2.22
========================================  =======  =======  =======  =========

With the cdac cell in place of the earlier stand-in switches and lines, the
spread at ss_cold went from 1.33 to 1.60 ns. The worst lines are now bp0 and
bp8, whose wiring in the cdac cell (2.05 fF each) is larger than the 0.6 fF
of the stand-in.

sampler_track holds top_rst high for its whole run, so the buffer's sink
gate floats. Its operating point did not converge at ss_cold with the
wake-up circuit in place, and the testbench gives the gate its bias through
1 Gohm, as vcm_step does.

Design failures
---------------

- The NMOS top switch alone starved at ss_cold (see the top-plate switches
  above).
- With the array's PMOS stand-ins biased at vdd while their sources sat at
  vref, ngspice stopped on "timestep too small" at a top_rst edge. The
  testbenches now load the sampler with the cdac cell itself.

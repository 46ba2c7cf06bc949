Sampler and Vcm buffer (sampler)
================================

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
sample phase). Each NMOS has a PMOS beside it (2 um and 0.5 um) for the start
of sampling, when a full-scale step throws vtop up to about 1.4 V.

Vcm reference and buffer
------------------------

Vcm is 0.45 x vref from twenty equal rhigh units of 500 kohm (100 nA from
vref at tt). A PMOS head switch opens the divider with en and the divider
falls to vss, so vref draws only leakage in power-down. The divider costs
about 3.4 mm of 0.5 um rhigh. A MOS divider would be smaller, but its ratio
would follow its bias, so we kept the resistors.

The buffer is a two-stage amplifier in unity gain:

- An NMOS pair (tail of four diode copies in series, a quarter of ibias_vcm)
  with a PMOS mirror drives node a.
- The output source (PMOS) sits on a, with a 0.3 pF Miller capacitor to vcm.
  Every fast move of vcm pulls a with it, so the source can give far more than
  its quiescent current.
- The output sink (NMOS, five fingers) is biased from a one-finger copy fed by
  a copy of the load branch. Its gate is tied to that bias while top_rst is
  low and floats on a 0.1 pF capacitor to vcm while it is high, so it follows
  vcm during the sampling phase.
- A 1.0 pF cap_cmim decouples vcm.

In power-down the diode and the sink bias are clamped to vss and a is pulled
to vdd.

Results on the schematic
------------------------

========================================  =======  =======  =======  =========
Figure (bench)                            tt       ss_cold  ff_hot   Row
========================================  =======  =======  =======  =========
tracking_delay_spread_ns (sampler_track)  0.16     1.02     0.33     <= 3
tracking_delay_max_ns (sampler_track)     2.60     2.70     2.64
vcm_error_mv (vcm_step)                   13.1     12.1     5.0      <= 10
phase_margin_high_deg (vcm_loop)          78.8     79.0     76.5     >= 45
phase_margin_low_deg (vcm_loop)           70.2     67.7     72.5     >= 45
buffer_ua (vcm_step)                      0.27     0.22     0.47     <= 0.5
divider_ua from vref (vcm_step)           0.091    0.066    0.139
vcm_v (vcm_step)                          0.449    0.449    0.447
powerdown_na, vdd and vref (vcm_step)     3.7      0.6      151
========================================  =======  =======  =======  =========

At tt and 85 C (vcm_step with the temperature set to 85 C) the sampler draws
27 nA in power-down, and vcm_error_mv is 13.5.

Design failures
---------------

- A diode-loaded first stage, with the output source mirrored from it, gave
  no class AB. The source could not exceed eight times the tail current, and
  Vcm was still 350 mV off after 1 us. The first stage now drives a high
  impedance node, and the Miller capacitor pulls that node with vcm.
- The NMOS top switch alone starved at ss_cold. With vtop thrown to 1.4 V and
  Vcm pushed to 0.55 V, its gate drive fell to its threshold and it passed
  only about 2 uA, so vtop took 400 ns to return. A PMOS beside each NMOS
  carries that charge.
- Sink and bias copies of different finger widths did not track. A 5 um sink
  drew ten times a 0.62 um copy instead of eight, and a 0.2 um tail lost half
  its current at ss_cold. Every copy now uses the finger width of its
  reference, and the tail is four diode copies in series.
- A foot switch under the divider left the divider at vref in power-down, and
  vref still drew 10 nA. A head switch lets the divider fall to vss.
- With the array's PMOS stand-ins biased at vdd while their sources sat at
  vref, ngspice stopped on "timestep too small" at a top_rst edge. The
  testbench stand-ins now have their wells on their sources.
- In vcm_step, Vcm is still 7 to 13 mV off 1 us after a full-scale step at tt
  and ss_cold. The first stage winds up its Miller capacitor while vcm is
  high (its tail is only 60 nA), so vcm overshoots the other way and returns
  at the slew rate of that stage. The exact figure moves with the
  decoupling, the tail current and where the sink couples, and no variant
  tried here met the row at both tt and ss_cold. A clamp on node a, or a
  tail that rises with the input difference, are the next steps.

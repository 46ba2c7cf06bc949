Converter model
===============

The model (model/sar_model.py) converts long input records that a transistor run could never
reach in CI: the coherent sine near Nyquist for SNDR and a slow ramp over every code for INL and
DNL. It follows the charge on the top plate bit by bit, and every term in it comes from a block
run at the same corner, made by the model bench on the extracted cdac and the schematic of every
other block.

Equations
---------

Each bottom-plate line i (bp0 to bp7, and the terminating unit on bp8) holds a share s_i of the
whole top-plate capacitance, the comparator's input and the wiring included. The shares add up
to the attenuation a of the top plate, and what is left is parasitic.

- Sampling. Line i tracks the input with its own delay t_i(vin), so it holds
  vin - t_i(vin) dvin/dt when the gates open. The input is the source voltage behind the
  1 kohm of the benches.
- Top plate. vtop and vcmh are released from vcm with kT/C noise of the array's capacitance on
  each of them. During trial k the bit lines of the trial code D go to vref or vss, the
  terminating unit to vss, and::

    vtop - vcmh = sum_i s_i (D_i vref - v_i) - s_8 v_8 + n_kTC + c (vdd_trial - vdd_sample)

- Reference settling. Each trial leaves a residue of its own step of vtop times
  exp(-T/tau), where tau is the DAC time constant and T the time from the code change to the
  latch clock.
- Decision. The trial bit is kept when vcmh - vtop exceeds the comparator offset o, with a
  fresh draw of the comparator noise at every decision.

The code thresholds therefore depend only on the ratios of the shares, while the offset and
the noise are divided by a when they are referred to the input.

Transistor codes
----------------

The model_agreement row compares the model's codes with the transistors' at the 16 levels of the
levels deck, at each of the model's corners. The converter's configuration runs the levels deck
at those same three corners for its own code rows, and signoff empties its output folder at the
start of each run and gives each run a folder spec/BENCH/CORNER. So the model bench takes the
codes of the levels bench's run beside it (spec/levels/CORNER) once that run has ended with its
analysis time printed and no error line, and waits for it while an ngspice process works in that
folder. Where there is no such run, or it failed, the bench runs the levels deck itself, beside
its block runs, and its log says which codes it used. ``signoff sim ... model`` alone always runs
its own.

Parameters
----------

The model bench writes them for its corner into model_parameters.json in its run folder.

=====================  =======================================  ==================================
Parameter              Block run                                Fit
=====================  =======================================  ==================================
shares s_0 .. s_8      cdac_weights (array alone, extracted)    the steps of vtop give the ratios,
                       droop_hold (whole converter)             and its step for 8 LSB the scale
o                      offset (sampler and array attached)      MSB threshold less the array's own
                                                                MSB weight
comparator noise       comparator_noise (.noise)                input-referred rms, 10 Hz to 1 GHz
kT/C                   the extracted cdac netlist               cap_cmim and extracted C on vtop
                                                                and on vcmh, at the cap corner
t_i(vin)               sampler_track                            Elmore delay of each line at 40
                                                                steps of 25 mV
tau, T                 model_settle                             time to a quarter LSB less the
                                                                hold-off, over ln(step / LSB/4)
c                      droop_hold                               shift of vtop - vcmh for the
                                                                1.32 to 1.08 V step
=====================  =======================================  ==================================

Some notes on these fits:

- The array run alone gives a top-plate share of about 0.98, but the converter moves vtop - vcmh
  by only 0.79 of vref/256 for each LSB of code, because the comparator's input pair and the
  wires load vtop and couple it to vcmh. The ratios come from the array and the scale from the
  converter, so the noise and the offset are referred to the input with the real attenuation.
- The offset run bisects the MSB threshold, which also moves with the MSB weight. The model
  already holds that weight, so it is taken out of the offset.
- The comparator noise is an estimate. ngspice has no periodic noise analysis, so it is the
  preamplifier's .noise referred to its input, and the bench prints a note that says so.
- kT/C uses the array's capacitance only, without the comparator's gates, which errs toward
  more noise.
- The terminating unit is taken as one mean unit of the bits, as in the weights bench.
- model_settle is the first frame of the dac_settle deck alone, the MSB trial with 0 V sampled,
  and the bench reads its settling time to a quarter of vref/256. The full-scale trial, which
  settles several times slower (cdac notes), is not in the fit, so the model's settling residue
  errs low for inputs near full scale.

The tracking delay and the supply step enter only through the input record. The sine carries
its slope, the ramp and the 16 levels have none, and every record here holds the supply
constant, so c is carried in the parameter file but moves no code in these figures.

Bench
-----

The model bench (benches/model_run.py) is a command bench with the five blocks in its cell
list. It writes each block deck into its own folder under the run folder, with the corner's
header and netlist and the project's includes in place, and runs them one at a time on one
thread in this order: cdac_weights, droop_hold, offset, comparator_noise, sampler_track,
model_settle and levels. It stops with an error when ngspice exits non-zero or its log shows an
error, a stopped step or an aborted run, and when a figure that a fit needs is missing.

``make model CORNER=ss_cold`` runs the bench at one corner.

The bench prints the offset run's own figures again as sampled_offset_lsb, sampled_offset_mv,
sampled_offset_abs_lsb and sampled_injection_mv, and the converter's sampled-offset row reads
sampled_offset_abs_lsb, so the offset deck runs once a corner in that configuration rather than
twice; the crossings run it as a bench of its own. The model's SNDR has the specification's rows
(46 dB, and 48 dB as a stretch row), and its INL and DNL have rows of the project's own at 0.5 LSB.

The 16 levels are run on transistors in the bench itself, with the logic in d_cosim, because
benches share no results. The model converts the same code centres without noise, since the
transistors make none in a transient, and agreement_lsb is the worst difference between the
two codes. Because the levels sit at code centres and the model converts them without noise, an error of
less than about 0.45 LSB in the offset, or noise in wrong units, cannot move agreement_lsb. It
checks the array's ratios and any threshold error of half an LSB or more.

SNDR comes from 2048 samples at 100 kS/s of a sine of 1019 cycles (49.756 kHz), centred at
vref/2 with an amplitude of vref/2 less half an LSB, by an FFT with a rectangular window. The
comparator noise and kT/C are seeded random numbers. The seed is the corner's mismatch seed when
signoff gives one and 1 otherwise, and it is printed. INL and DNL are from a noise-free ramp of
64 points an LSB, against the line through the first and last transitions.

===========================  ====  ==================================================
Figure                       Unit  Meaning
===========================  ====  ==================================================
sndr_db                      dB    SNDR of the sine near Nyquist
enob                         bit   (sndr_db - 1.76) / 6.02
inl_lsb, dnl_lsb             LSB   worst INL and DNL over every code
agreement_lsb                LSB   worst model code less transistor code, 16 levels
noise_seed                         seed of the model's noise
attenuation                        sum of the shares
comparator_offset_lsb        LSB   o referred to the input
comparator_noise_lsb         LSB   comparator noise referred to the input
ktc_noise_lsb                LSB   kT/C of vtop and vcmh referred to the input
top_capacitance_pf           pF    array capacitance on vtop
vcmh_capacitance_pf          pF    array capacitance on vcmh
tracking_spread_ns           ns    worst spread of a line's delay over the input range
settle_tau_ns                ns    DAC time constant
supply_coupling_mv_per_v     mV/V  c
cpu_s                        s     CPU time of the block runs
===========================  ====  ==================================================

Results
-------

The figures below come from the model, with parameters from block runs on the extracted cdac
and the schematic of every other block. Each column is the model bench at that corner in the
whole CI run at commit 5c20dcf on 22 December 2026, with no mismatch and noise seed 1.

=========================  =======  ========  =======
Figure                     tt       ss_cold   ff_hot
=========================  =======  ========  =======
sndr_db                    49.86    49.89     49.81
enob                       7.990    7.995     7.981
inl_lsb                    0.082    0.082     0.082
dnl_lsb                    0.109    0.109     0.125
agreement_lsb              0        0         0
attenuation                0.791    0.800     0.805
comparator_offset_lsb      0.029    0.025     0.044
comparator_noise_lsb       0.032    0.025     0.044
ktc_noise_lsb              0.033    0.029     0.037
top_capacitance_pf         1.826    1.980     1.673
vcmh_capacitance_pf        0.494    0.532     0.455
tracking_spread_ns         0.18     1.73      0.34
settle_tau_ns              4.40     20.6      4.85
supply_coupling_mv_per_v   -2.71    -2.00     -3.38
cpu_s                      771      749       742
CPU of the levels run (s)  503      468       475
=========================  =======  ========  =======

The worst corner for SNDR is ff_hot, at 49.81 dB, where the comparator noise and its offset are
largest. Every corner meets the 46 dB row and the 48 dB stretch row, and the model's codes equal
the transistors' at all 16 levels. The SNDR sits within 0.2 dB of the 49.92 dB of an ideal
8-bit quantiser, because the noise terms are each under 0.05 LSB and the tracking delay changes
by at most 1.7 ns over the input range. INL and DNL are the same at tt and ss_cold because the
thresholds follow the ratios of the extracted capacitors, and the ramp resolves 1/64 LSB.

The bench took 742 to 771 s of CPU in that run, beside the other benches of CI on the machine,
of which the levels run took 468 to 503 s. The whole CI run before it, at commit a91c5da with the
same cells, gave the same figures in every other row.

Planted fault
-------------

tests/faults/array_pairs_from_one.patch numbers the array's pairs from one when layout/cdac.py
deals them to the bits. Bit 7 then gets 126 units and bit 0 gets 3, and the extracted weights
show it. In one run of the model bench at tt on a patched copy of the project, the model read
40.89 dB of SNDR, a DNL of 2.12 LSB and an INL of 2.64 LSB. The transistors' codes at the 16
levels moved by up to 2 (220 became 222, 170 became 172), and the model's codes followed them
exactly, so model_sndr fails because the model sees the changed array and not because the
bench breaks. The fault is now aimed at code_error_typical, one run of the levels deck at tt,
because a fault reruns its row at every corner of the row, and a model row would rerun the whole
model bench, block runs and levels, at all three corners one after another. In one run of the
levels bench at tt on a patched copy at commit b835743 (signoff sim, schematic blocks with the
extracted cdac, 1183 s of CPU) the codes moved by up to 2 (136 became 138, 170 became 172, 220
became 222), so code_error_lsb read 2 against the row's 1.5.

What the model leaves out
-------------------------

- Mismatch. The parameters are nominal at the corner. The capacitor mismatch of the drawn array
  and the comparator's random offset are not drawn.
- The sampler's charge injection and the top-plate injection are in the offset at mid-scale
  only, and any change of them with the input is not modelled.
- Latch memory, kickback and Vcm disturbance between conversions.

Design notes
============

Each note below is a failure met while the converter was designed, with its cause and the fix
that the design now carries. The block notes in doc/notes hold the designs themselves and their
figures. Every figure here is from the schematic unless it says otherwise.

Top level and logic
-------------------

- A co-simulation whose output vector was 37 bits wide never left its first time step. ngspice's
  d_cosim passes at most 32 bits of a vector to Icarus, so the test-mode wrapper now leaves the
  data word out of its outputs (29 bits). The tester inside it reads the word directly.
- Two d_cosim instances of Icarus in one deck failed with "mismatched input counts 6/0". ngspice
  runs one Icarus engine, so the tester and the logic now share one co-simulation.
- A d_cosim model whose compiled file cannot be opened only gives a warning, and the deck then
  runs with no logic at all. The levels post script fails when a word has no valid strobe, which
  catches it.
- The first levels run at tt took 684 s of CPU. ngspice cuts the truncation tolerance (trtol) to 1
  once XSPICE devices are present, which more than doubles the time points. The decks with the
  logic set trtol and xtrtol back to 7, and the same run took 377 s with every code right.
- Device evaluation takes about 90% of the levels run (338 of 376 s), at about 3.7 Newton
  iterations a time point. The KLU solver made it slower, not faster, and a relative tolerance of
  1e-3 broke the conversions, so neither is used. The trapezoidal rule gave the same 16 codes as
  gear in 232 s against 437 s, on a machine loaded by other runs, so the decks with the logic
  use it.
- The operating point of the whole converter did not converge at ss_cold, through gmin and source
  stepping and the transient fallback, with the logic's bridges in place. A shunt of 1 Tohm on
  every node did not help. The decks with the logic now ramp vdd and vref up from zero in 400 ns
  and skip the operating point. The trapezoidal rule stopped on "timestep too small" with a
  100 ns ramp, and the 400 ns ramp runs with it.
- In Icarus the reset synchronizer stays unknown if en is already high at the first clock edge,
  and the state register then never sees its reset. en is the reset, so every testbench holds en
  low across at least one rising clock edge, and the datasheet asks the same of the user.
- With the Vcm buffer slowed to stop a full-scale step from winding it up, Vcm took over 20 us to
  come up after en rose. The first sampling phase ends about 4.3 us after en rises, so the first
  two conversions sampled with Vcm near 0 V and came out as 2 and 245 for levels 1 and 254.
  A wake-up path now holds the buffer's inner node at its working level and drives Vcm from an
  auxiliary stage of about 1.4 uA from en rising until Vcm first reaches its reference, and
  then latches itself off until the next power-down. Vcm is within 2.6 mV of its level at the
  end of the first sampling phase at every corner (vcm_wake), and the first two codes are right.

- Decks built like the levels deck stopped on "timestep too small" at ss_cold near 0.1 us, inside
  the supply ramp, with the input present from the start at some levels. We ran the first 1.5 us
  of the power-up bench directly in ngspice at 26 input levels from 6 mV to 1.0 V. At ss_cold 5 of
  them stopped (0.025, 0.0625, 0.09, 0.15 and 0.2 of vref) between 0.10 and 0.25 us, and none at
  tt or ff_hot. ngspice named no node. The sampler's junctions are not the cause. With the
  junction areas of its PMOS devices set to zero 6 of 26 still stopped, and 1 fF more on the vin
  wire moved the failures to other levels. In each failed run the trapezoidal rule had grown its
  step to about 50 ns while every device was off, and the next step did not converge. The ramps
  are now cut into 20 ns pieces, whose corners are breakpoints, and all 26 levels then ran at
  every corner.
- With the input at 1.0 V the power-up bench then stopped at ss_cold at 5.17 us, naming vref, as
  the wake-up latch of the Vcm buffer released during the first sampling phase (its node s at
  0.56 V) after a step of 82 ns. The co-simulated decks now hold the step to 100 ns, and the
  26 levels then ran through the first conversion at ss_cold (14.5 us each, direct ngspice runs
  on the schematic). A full-scale input delays the release because the first sample dumps about
  1.6 pC into Vcm while the wake-up stage still drives it.
- While vdd is below vin, the input forward-biases the drain junctions of the sampler's PMOS
  devices into their n-well on vdd. With vin at 1.0 V through 1 kohm and vdd at 30 mV, the input
  delivers 127 uA at ss_cold, 239 uA at tt and 335 uA at ff_hot, and the junctions pull vin down
  to 0.87, 0.76 and 0.67 V (gear runs on the schematic). The current falls below 1 uA at 0.22,
  0.27 and 0.29 us of the 400 ns ramp, when vdd has reached 0.6 to 0.95 V. A real tag will see
  this current from its sensor whenever the sensor's output is up before the macro's supply. It
  did not cause the stopped runs, and no row bounds it. The datasheet now states that vin must
  not be driven above vdd while the supply is down. No well switch was built.
- The powerup bench holds the input at 66 mV, mid-scale, the centre of code 254 or 1.0 V while
  the supplies come up and reads the first word. Code 254 is there because the first sample at
  the top of the range dumps the most charge into Vcm while its wake-up stage still drives it,
  and a word at 1.0 V cannot show an error upwards. The first word was right at every corner and
  level (code error 0, signoff sim on the schematic), and each run took 18 to 22 s of CPU at
  ss_cold. The ramp pieces and the step limit cost the levels deck 1.5% at tt (204 s of CPU
  against 201 s, both runs direct in ngspice at the same time, load near 3), and the levels deck
  through signoff gave every code in 220 s at tt and 245 s at ss_cold with the final cells.
- The droop bench stopped on "timestep too small" while the supply ramped with the trapezoidal
  rule, so it keeps gear.
- The droop bench read codes 215 for level 220 while vdd fell from 1.32 to 1.08 V in 2 us during
  the trials, and 141 for level 136 while vdd rose again, against exact codes at a steady supply.
  The preamplifier pair's gate-to-well capacitance put equal charge on vtop and on vcmh, which
  held a third of vtop's capacitance, and the comparator's tail current followed vdd. The tail
  mirror is now cascoded, and a 1.14 pF cap_cmim in the comparator brings vcmh to the top
  plate's capacitance. droop_hold reads at most 0.11 LSB, and the droop bench reads every code
  exactly at every corner. The droop row is now a binding row of the project's own.

- After the Vcm decoupling capacitor went to 0.38 pF, the power deck stopped at tt on "timestep
  too small" at vref, 9 ns into the MSB trial of the first conversion, with the trapezoidal rule.
  The same deck ran at ss_cold and ff_hot, and at tt with almost any small change of a cell, so
  the rule and not a current in the circuit is behind it (the wake-up latch had released 2 us
  earlier). The power deck is short and now runs with gear, as the droop deck does; it reads
  7.47 uW at tt.
- The whole CI run that followed stopped in the same way in three of the eight mismatch samples
  of the levels deck at tt, at vref between 3.08 and 3.27 us, near the first sample. Every deck
  with the logic now runs with gear. The eight samples then converted with at most 1 LSB of
  error. Each levels run took 530 to 585 s of CPU at tt beside other runs at a load near 9,
  and 290 to 330 s in a whole CI run, against its 300 s budget. In the next whole run one sample of eight still stopped with
  gear, at vref at 155 us, and the decks that include logic.inc (all but testmode) also got a 1 Tohm shunt on every node.
- The submission's CI run stopped the droop_hold bench at ss_cold with Vcm at 0.422 V before the
  first sample, 28 mV below its level. The bench started from an operating point with en high, and
  that operating point did not converge at ss_cold (gmin and source stepping failed) once the bias
  generator's enable node had its 2 fF wire load, so the transient began from a state that is not
  the circuit's own. The bench now ramps the supply from zero and raises en at 1 us, as the
  power-up bench does, and samples at 5 us. It reads 0.154 LSB at ss_cold (a single run of that
  bench at that corner).
- The whole CI run after that stopped twice on "timestep too small" at vref: the levels deck of
  mismatch sample 1 at tt at 3.467 us, and the offset deck at ff_hot 0.6 ns into the latch edge of
  its fourth trial, where the model bench's offset run stopped too. vref had no wire load of its
  own in the top level. It now carries 50 fF for its line to the nine drivers and the divider, and
  with it the levels deck converts samples 1 and 2 at tt with no error (signoff sim, 377 to 384 s
  of CPU each). The offset deck still stopped at the same point with 50 fF or 200 fF on vref, with
  a 1 pF pin capacitor, with a step limit, with gmin at 1e-13 and with gear of order 2, and the
  stop moved with the latch edge when the edge was moved by 0.1 ns. It ran with a current
  tolerance of 10 pA, with reltol at 2e-4, with the trapezoidal rule, and with vref driven without
  its 20 ohm, each reading the same offset of -0.038 mV. A model's current at vref does not settle
  to the default 1 pA there, and no current of the circuit changes at that instant, so the offset
  deck now sets abstol to 10 pA; it reads 0.0098 LSB at ff_hot (signoff sim).
- The whole CI run with the vref wire then stopped the powerup deck at ss_cold with vin at the
  centre of code 254, at 7.06 us on "timestep too small" with no node named. A copy of that run
  with abstol at 10 pA, and another without the vref wire, each gave the first word 254. The
  powerup deck now sets abstol to 10 pA, and its twelve runs (four levels at tt, ss_cold and
  ff_hot, signoff sim) give every first word exactly. Every other deck of that whole run
  finished, and they keep the default tolerance, so that their figures stay those of that run.
- The next whole run, with those two decks at 10 pA, met every row and caught every planted
  fault.

Run time of the co-simulated decks
----------------------------------

CI must finish within 40 minutes on 8 cores and still pass on a loaded machine, so each long deck
should use at most a third of its bench's time-out on a quiet machine. We measured each one with
``signoff sim`` at tt, ss_cold and ff_hot on the schematic blocks with the extracted cdac, three
runs at a time and with only these runs on the machine (load near 3). The droop run at ff_hot was
taken at a load near 7. The power deck printed no CPU time, so its column gives the wall time of
each ``signoff sim``, extraction included, and it now ends with ``rusage all``.

==========  ==========  ========================  ====================================
Deck        A third of  Analysis time (s at tt,   Figures
            time-out    ss_cold, ff_hot)
==========  ==========  ========================  ====================================
levels      400 s       409, 434, 416             every code exact at each corner
testmode    400 s       334, 322, 332             threshold difference 0 LSB
droop       300 s       129, 134, 144             every code exact
power       200 s       84, 84, 81 (wall)         total_uw 7.58647, 6.69365, 9.863
powerup     200 s       31 to 36 for each level   every first word exact
offset      600 s       83, 87, 89                offset under 0.022 LSB
droop_hold  600 s       24, 27, 22                at most 0.258 LSB
==========  ==========  ========================  ====================================

The levels deck was the only one over its third. Its bench's time-out is now 25 minutes, a third
of which is 500 s.

With the step limit of 5 ns and a breakpoint at each logic edge (Mismatch seeds of the levels
deck at ss_cold, below), the same decks were measured again with ``signoff sim`` at commit
2d1fa95 with that limit, three to eight runs at a time with only these runs on the machine
(the levels deck at ss_cold and ff_hot is in the whole CI run):

==========  ==========  ========================  ====================================
Deck        A third of  Analysis time (s at tt,   Figures
            time-out    ss_cold, ff_hot)
==========  ==========  ========================  ====================================
levels      500 s       391, 373 to 394 over      every code exact at tt, at most 1 LSB
                        the eight tt samples      over the samples
testmode    400 s       354, 336, 342             threshold difference 0 LSB
droop       300 s       132, 121, 132             every code exact
power       200 s       85, 78, 84                total_uw 7.70, 6.70, 10.63
powerup     200 s       29 to 38 for each level   every first word exact
==========  ==========  ========================  ====================================

Every co-simulated deck is now under a third of its time-out. The power row holds at tt only,
as the specification states; the ff_hot figure is given for the datasheet's spread.

The offset deck now ramps the supplies in each of its twelve trials (Sampler and Vcm buffer,
below) and takes 309, 325 and 315 s of analysis time at tt, ss_cold and ff_hot, eight runs at a
time, still under the third (600 s) of its 30-minute time-out. The model's block runs run it
once a corner: ``signoff sim`` of model_blocks at tt, alone on the machine, took 600 s of CPU
(offset 360 s, sampler_track 101 s, model_settle 77 s, droop_hold 37 s, cdac_weights 24 s), so
that bench's time-out went from 20 to 35 minutes, and the model bench's, which adds the levels
deck, from 40 to 60 minutes.

In the whole CI run at commit a1a3207 the three configurations ran side by side, each with every
core, so about 16 runs shared the 8 cores (load near 16 for an hour). The drawn cdac and the
crossings signed off (SIGNOFF PASS, 2504 s for the crossings), but the levels deck had not
finished within its 25 minutes at tt, ss_cold, ff_hot and five of the eight tt samples, so
code_error_typical, code_error_corners and code_error_mismatch had no value (41 of 44 spec items
passed). The three levels runs that finished took 1178 to 1194 s of analysis time against about
400 s on a quiet machine, and the offset deck 715 to 777 s against about 310 s: a run's own CPU
time rose about threefold, not only its wall time. That run was stopped during its planted
faults. .ci/run now runs the configurations one after another, each on every core, as it did
at commit 064cf30, where the levels deck took 436 to 465 s a run.

The converter's configuration alone on a clean clone at commit e8d1f88 (after ``make all``) then
passed all 44 spec items in 2487 s and caught four of its five planted faults (faults stage
1413 s, 3901 s in all). header_gate_on_en, aimed at powerup_code_error_typical, was not caught:
every first word after power-up was still exact with the header's gate on en. The fault is aimed
at code_error_typical again. In the whole CI run at commit ba32d26 it was caught there: the
converter passed 44 of 44 spec items (2718 s) and 5 of 5 faults (1395 s), the drawn cdac and
the crossings (26 of 26, 849 s) signed off, and .ci/run took 5092 s.

That run still ended with exit code 1. After the verdicts, .ci/run lists each configuration's
three longest ngspice runs, and benches/deck_times.py found no "Total analysis time" in the cdac
configuration's logs: cdac_weights.sp, like dac_settle.sp, droop_hold.sp and model_settle.sp,
ended with ``rusage totalcputime``, which prints only the elapsed time. A report that can't read
its input fails, so CI failed. Those four decks now end with ``rusage all`` as the others do, and
a unit test asks that each configuration in signoff/ has at least one deck that prints its
analysis time (it fails with cdac_weights.sp set back to ``rusage totalcputime``).

The whole CI run at commit 1edcfcc took 11398 s on this machine (190 minutes, past the
120-minute cut), and on the CI machine it did not finish within 7200 s. The circuits and decks
were those of the run at 04d56ab, which passed in 6038 s there. ngspice ran about 1.5 times
slower a run than before: the levels deck took 1215 s of CPU at tt with one other run on the
machine, where the README's run recorded 869 to 962 s under load. Three costs came from the
configuration itself rather than the decks. The planted array fault reran the model's block runs
at its three corners one after another (signoff runs each fault on one core), 59 minutes while
six cores waited; the bench model_blocks ran the model bench's block runs a second time a corner
(2688 s of CPU); and the offset bench ran the same offset deck that the model bench runs at the
same corners (2243 s). The fault is now aimed at code_error_typical, one run of the levels deck at
tt, which read 2 LSB on a patched copy (model notes). model_blocks is gone: the model's SNDR
already has the locked rows, and its INL and DNL rows read the model bench. The model bench prints
the offset run's figures for the sampled-offset row, so the converter's configuration no longer
has an offset bench. .ci/run starts the drawn cdac and the crossings on six cores when the
converter's run reaches its faults. The time-outs are wall time, so the model bench's went from
60 to 120 minutes (about 50 minutes a corner in that run) and the levels, testmode, droop, power
and comparator ramp benches' to at least twice their wall time there.

The whole CI run at commit fc617f1 on a clean clone, with nothing else on the machine, exited 0 in
7995 s: the converter 6053 s (spec items 4687 s, faults 1365 s, all five caught), the drawn cdac
57 s and the crossings 3091 s, with the same three verdicts as the run at 1edcfcc. Every worst
figure of the converter's table equals the one that the README gave before (the settling rows to
rounding), and the crossings table rewritten from it equals the one in the crossings notes. The crossings started 4701 s into the sign-off stage and ran on six cores for
about 30 minutes after the converter had ended, so they are now the tail. Not tried, for a later
run: the crossings on every core once the converter's faults are the only runs left, and the
crossings' offset and comparator-offset benches (about 700 s of CPU a run) started first rather
than last; the model bench's levels run beside its block runs rather than after them, which
would shorten its chain of about 50 minutes a corner.

On the CI machine that commit did not finish within 7200 s: its crossings started 5063 s into the
sign-off stage against 4701 s here, so that machine runs about 8% slower than this one. The run
here used 942 minutes of CPU in 133 minutes of wall time, about seven cores all the way, so no
order of the runs could bring it under the cut; the CPU itself had to fall. Every ngspice run
that printed its analysis time added up to 48450 s: the levels deck 13552 s (eleven runs), the
model bench 7278 s (of which its own levels runs 4167 s and its offset runs 2119 s), the
comparator ramp 10672 s (nineteen runs over both configurations) and the crossings' offset bench
4120 s (six runs). A profile of the levels deck (perf, 30 s into a run at tt) put 57% of its time
in the PSP model's own code and 17% in the maths library, which the model calls, and under 0.2%
in d_cosim and Icarus. Three
changes cut the CPU without touching a step limit or a tolerance:

- The comparator ramp first places the threshold with a ramp of 0.5 mV a decision and then
  measures it on a ramp of 1 mV either side at 0.1 mV a decision (comparator notes): 181 s of CPU
  at tt against 583 s, the same hysteresis, and an offset within the 0.1 mV of a trial's step.
- The offset deck runs its twelve trials as frames of one transient after one start-up, with
  ``alter`` and ``resume`` between frames (offset notes): 313 s of CPU at the ss_hot crossing
  against 666 s, with the same offset and injection.
- The model bench takes its transistor codes from the levels bench's run at the same corner in
  the same sign-off run, and runs the levels deck itself only where there is none, beside its
  block runs rather than after them (model notes).

.ci/run starts the drawn cdac and the crossings on every core rather than six once the
converter's faults begin, since the faults then hold at most five cores. Two other changes were
timed on the first 34.5 us of the levels deck at tt, run directly in ngspice three at a time, and
not kept: a step limit of 10 ns saved 14% (the 5 ns limit stands for the Vcm buffer's wake-up
release, above), and a relative tolerance of 1e-3 saved 29% (a looser tolerance was withdrawn
before, below).

The whole CI run at commit bd95a6a on a clean clone, with nothing else on the machine, exited 0 in
5356 s with 661 minutes of CPU: the converter 4738 s (spec items 3320 s, faults 1417 s, all five
caught), the drawn cdac 51 s and the crossings 1824 s, started 3322 s into the sign-off stage, with
the same three verdicts as the run at fc617f1. The ngspice runs that printed their analysis time
added up to 33183 s against 48450 s: the comparator ramp 3812 s (against 10672 s), the crossings'
offset bench 2027 s (4120 s) and the model bench 1912 s (7278 s). The model bench took the codes
of the levels bench's run at each of its three corners and ran no levels deck of its own. That is
still over the 40-minute aim; the levels deck's eleven runs (13353 s) are now the largest share.
A second whole run, at commit b2da58b (a change of the model bench's code with the same
behaviour), exited 0 in 5964 s with 730 minutes of CPU and the same verdicts. The same decks took
5 to 24% more CPU a run there (the array fault's levels run 1747 s against 1412 s), so the
machine's speed varies by that much from one run to the next, and the 7200 s cut on the CI machine
is held with a margin of about a tenth at the slower figure.

- Device evaluation takes 88% of the levels run, at 2.3 ms a Newton iteration and about 3.8
  iterations a time point, and a quarter of the time points are rejected for truncation error.
- We tried each change alone on the first two conversions at ss_cold (24.5 us) and counted Newton
  iterations, since CPU time on the shared machine did not repeat. Against 26832 iterations:
  itl4 = 40 gave 26832 (so no rejected point had failed to converge), a d_cosim delay of 1 ns
  27241, a current tolerance of 10 pA 27061, bridge edges of 0.5 and 0.2 ns instead of 2 ns 25246
  and 24595, and trtol = 14 22954. Over the whole deck at ss_cold, trtol = 14 on an option line of
  its own, with the edge bridge and 10 pA (below), took 185001 iterations against 187149, and
  ngspice logs that it sets trtol to 7 for XSPICE devices. gear with maxord = 3 gave the same count
  as order 2. None of these was kept.
- A relative tolerance of 2e-4 instead of 1e-4, with the edge bridge below, took 153719, 159552
  and 155186 iterations at tt, ss_cold and ff_hot against 180657, 187149 and 185680, and 317, 330
  and 322 s at a load near 4, with every code exact at each corner. Over the eight mismatch seeds
  at tt, sample 4 then stopped at 49.0 us on "timestep too small" with no node named, while the
  other seven converted with at most 1 LSB. In a design review's run, all eight converted with
  the deck as it was, and they are a locked row, so the change was withdrawn.

Mismatch seeds of the levels deck at ss_cold
--------------------------------------------

- In a design review's run of the levels deck over eight mismatch seeds at ss_cold, seeds 2, 6
  and 7 stopped on "time reversal in Icarus Shim VPI", 1.5 ns after the rising clock edge that
  starts a sample, and seed 5 stopped on "timestep too small" at 8.36 us. A direct run of seed 2
  reproduced the first: XSPICE accepted 53.50151499 us after the logic had moved at
  53.50151619 us. The logic answers a clock edge at the instant it arrives, 10 ps after the analog
  step in which clk_logic crossed, and d_cosim then cuts the next step back to 3.3 ps past that
  instant. The retried step was shortened again by its truncation error and ended 1.2 ps before
  the edge, which the logic cannot undo.
- A bridge on clk_d and en_d, with nothing on its outputs, makes each edge of the logic's clock and
  enable a breakpoint, so an analog step ends at the edge and the logic answers after a time
  point that is already accepted. Seed 2 then ran through 54 us without the message, and the
  bridge changed the levels deck's iterations by -0.5% on two conversions and -0.7% over the
  whole deck at ff_hot. With the same bridge, the testmode deck stopped at ss_cold at 7.08 us and
  the droop deck at 6.68 us, both on "timestep too small" at vref, and the power deck's figure
  moved in its fifth digit (7.5862 against 7.58647 uW at tt). With the bridge alone, seed 1 of
  the levels deck stopped at 25.52 us on vref at the end of the third sample.
- In a direct run, seed 5 stopped as the Vcm buffer's wake-up latch released, 2.9 us into the
  first conversion, after the step had grown to 100 ns. Its node s fell slowly through the
  threshold of the inverter that drives the keeper (0.545 V, with sb rising from 0.29 to 0.41 V
  over the last steps), and ngspice named no node. 10 pA of current tolerance took it through,
  but stopped the nominal deck at tt at 3.21 us on vref. 40 iterations a time point did not help.
  A relative tolerance of 2e-4 took seed 1 past 26 us, seed 5 past 9 us and the nominal deck at
  tt past 6 us.
- With the bridge and 2e-4 together, ``make levels-seeds`` converted seeds 1, 2 and 4 to 8 at
  ss_cold with at most 1 LSB of error, and seed 3 stopped at 5.52 us on "timestep too small" with
  no node named, as the MSB's bottom plate charged from vref at the end of the first sample. With
  the same pair, sample 4 at tt stopped (above), so the pair was withdrawn, and the levels deck
  is as the design review ran it. Each change of the time steps moved the stops to other seeds
  and instants, so the seeds at ss_cold are an open item.
- The crossings configuration's first run of the power-up deck stopped on the same "time
  reversal" at ss_hot at every input level (6.0014 us, the first clock edge after en). With the
  edge bridge the deck converted exactly at all three levels at the six crossings and at all four
  levels at the three locked corners (signoff sim, one run each), so the power-up deck carries it.
- In the whole CI run at commit 064cf30, and again in a signoff sim of the levels deck over the
  eight tt samples at commit 7830ed7, samples 3, 4 and 5 were voided on the shim's "time
  reversal" (6 ps at 53.5 us in sample 3) and sample 7 stopped on "timestep too small" at vref at
  3.34 us. The reversal is printed by the shim and does not end the run: samples 3, 4 and 5 ran
  to 164.5 us and their words read 1, 0 and 0 LSB of error, but signoff voids a run whose log
  holds an error. A plain ngspice run of sample 7's folder stopped at the same instant. The four
  steps before it had grown to 80 and 100 ns while the Vcm buffer's wake-up node s fell from
  0.87 to 0.67 V and sb began to rise, the wake-up latch releasing inside one long step, as in
  seed 5 at ss_cold above. The step then fell to 1.25e-19 s without a converged point. vref is
  the first node of the deck that no source holds, so ngspice names it when the Newton
  iterations fail everywhere, which is the likely reason that it is named in stops that had
  nothing to do with the reference.
- The wake-up latch releases when its stage balances, not at a clock edge, so no breakpoint marks
  it, and a step of 100 ns can hold the whole release. Every deck with the logic in d_cosim
  (levels, testmode, droop, power and power-up) first held its steps to 20 ns, and the edge
  bridge moved into benches/logic.inc (and the testmode deck's own bridges), so every such deck
  has a breakpoint at each edge of the logic's clock and enable. With both, signoff sim of the
  levels deck converted the eight tt samples (0 to 1 LSB) and the eight ss_cold seeds (0 to 1
  LSB), and every code was exact at tt, ss_cold and ff_hot, with no time reversal and no stop;
  the other co-simulated decks met their rows at the three corners and the power-up deck at the
  six crossings (one run each, commit 70961ad).
- With the Vcm buffer's larger pair and load fingers (Sampler and Vcm buffer, below), the droop
  deck stopped at ff_hot at 2.58 us on "timestep too small" at vref, again as s fell through
  0.71 V with sb rising, inside steps of 20 ns. A plain ngspice run of that folder with steps of
  10 ns or 5 ns ran through and read every code. The Vcm buffer's own wake-up bench holds its
  steps to 5 ns and has not stopped in any run, so every co-simulated deck now holds its steps
  to 5 ns. At commit 2d1fa95 with that limit, signoff sim converted the eight tt samples of the
  levels deck with at most 1 LSB of error and every code exact at tt, and the testmode, droop,
  power and power-up decks met their rows at tt, ss_cold and ff_hot. The levels deck takes 373
  to 394 s of CPU a run against about 275 s at 20 ns, five to eight runs at a time.
  ``make levels-seeds`` records the ss_cold seeds at the end of the crossings notes.

Logic
-----

- With the routed logic on transistors on the macro's supply and the clock running into it, the
  powerdown deck read 1339 nA at tt, 85 C, against the stretch row's 100 nA and the 72.7 nA of
  the analog blocks alone. The clock tree and the flip-flops' clock inverters switch at every
  edge even in reset. The clock into the logic is now gated by en at the macro's edge (attempt 1).
- With the clock gated, the deck read 366 nA. The remaining 293 nA is the leakage of the 273
  cells at 85 C. The logic's supply is now switched off by a header PMOS while en is low, and AND
  gates on the buffered en hold the logic's lines into the analog blocks low (attempt 2).
- With the header of 40/0.5 um, the held lines and the gated clock, the deck reads 76.0 nA at
  tt, 85 C, and the stretch row is met. In a deck of the logic and the switch alone, vdd_logic
  sat at 1.7 mV in power-down behind a 20/0.5 um header, so the logic's own leakage falls to the
  header's off current.
- The flip-flops come up in any state when the switched supply rises, and en alone would release
  their reset at the same moment. The logic's reset is therefore en AND vdd_logic, made on vdd,
  which holds the reset until the supply has passed the gate's threshold.
- With a wire estimate of 20 fF on en_buf, which now runs to the eleven hold gates, the levels
  deck stopped on "timestep too small" at 3.2 us at tt. en_buf now carries 10 fF, about 50 um of
  Metal2, and the deck gives all 16 codes right at tt.
- A deck of the routed logic and the switch alone, converting at ss_cold, stopped on "timestep
  too small" at one of the first rising clock edges after en with time steps of 1 ns and more,
  with gear or the trapezoidal rule, with shunts of 1 Gohm or 1 Tohm, gmin of 1e-10 or 100
  iterations a time point, and at tt as well. With the time step held to 0.2 ns it runs through
  the conversion at both corners.
- Once the decks with the logic in d_cosim took the logic's clock and reset through the switch,
  a planted header gated by en instead of its inverse still converted all 16 levels right at tt.
  The logic draws nothing in d_cosim, so the header's off current alone floated vdd_logic up to
  a high level. Those decks now load vdd_logic with 44 Mohm, the routed logic's leakage at 27 C.

Bias generator
--------------

- The first loop break at the gate of MN1 closed the sink mirror's positive path around z. The
  open loop read there had a right-half-plane pole, so no margin could be read from it. The loop
  is now broken at the gate line of the PMOS copies, where both paths are open.
- With 2 pF on z the start-up tail had a time constant of about 0.7 us and missed 1.5 us at
  ss_cold. The capacitor is 0.66 pF, and MN1, MN4 and MNS were shrunk to 0.15/4 um to move the
  pole at x above 3 MHz, so that 57 degrees remain at ss_cold.
- A start-up inverter with a PMOS pull-up gated by x drew about 250 nA in operation. The start-up
  node is now precharged while en is low and held by a keeper of 1/8 of a unit (15 nA).
- With the start-up path's enable switch at its source, the source node coupled the start-up node
  down at en rising, and z took 500 ns to reach MP1's threshold at ss_cold. The enable switch was
  moved to the z side of MS1.

- At the crossing of fast devices, 85 C, 1.08 V and slow passives, the bias current settles
  within 5% only 1.8 us after en (bias_startup, limit 1.5 us), and the bench's post script first
  stopped because the current was still moving when the kick came at 5 us. There VGS of the
  sensing device is only 0.16 V, so its loop gain is lowest and the crossover is 141 kHz, while
  the start-up and the sink's own positive path leave the current 50% above its final value
  at 0.2 us. The kick moved to 10 us so that the bench measures every corner. Two attempts did
  not mend it: a start-up device four times longer loaded the start-up node and raised the
  overshoot to 237%, and 96 fF on the sink mirror's gate gave 1.46 us at that crossing but
  lengthened ff_hot from 0.12 to 1.0 us. The third attempt cut the compensation capacitor on z,
  which raises the crossover at every corner and costs phase margin at ss_cold. Single runs of
  bias_startup at that crossing and bias_loop at ss_cold read 1237 ns and 45.9 degrees with
  0.43 pF, 1524 ns and 51.8 degrees with 0.54 pF, and 1381 ns and 49.0 degrees with 0.49 pF. The
  capacitor is now 0.49 pF. With it bias_loop reads 52.0, 68.0, 79.7 and 63.0 degrees at the four
  crossings, and bias_startup reads 722 ns at ss_cold and 346, 486 and 882 ns at the other
  crossings (single runs of the schematic, one corner each).

Sampler and Vcm buffer
----------------------

- A diode-loaded first stage with the output source mirrored from it gave no class AB, and Vcm
  was still 350 mV off 1 us after a full-scale step. The first stage now drives a
  high-impedance node that the Miller capacitor pulls with vcm.
- The NMOS top-plate switch alone starved at ss_cold. At the start of sampling the top plate is
  thrown to about 1.4 V while every bottom plate moves by up to 1 V, and the NMOS is left near
  its threshold. Each top-plate NMOS has a PMOS beside it.
- Copies of different finger widths did not track (a 5 um sink drew ten times a 0.62 um copy
  instead of eight). Every copy now uses the finger width of its reference.
- A foot switch under the Vcm divider left it at vref in power-down, and vref drew 10 nA. A head
  switch lets the divider fall to vss.
- The first buffer (tail 62 nA on a 0.3 pF Miller capacitor) wound up during a full-scale step and
  left Vcm 13.1 mV off at tt and 12.1 mV at ss_cold after 1 us. The residue is largest when the
  tail current over the Miller capacitor is near 0.2 V/us. The final buffer has 31 nA on 1 pF and
  2 pF of decoupling, and the error is 3.6, 5.3 and 5.0 mV at tt, ss_cold and ff_hot.
- vcm_wake compared Vcm at the end of the first sampling phase with its own level at 20 us, so a
  buffer that never woke passed with both near 0 V. The bench now also prints the settled level
  against 0.45 x vref, held to 10 mV by the vcm_level row. The worst is 5.4 mV at ff_hot
  (signoff sim of vcm_wake on the schematic), and a dead buffer reads 450 mV.
- With vin at full scale in vcm_wake, where the first sample takes the most charge from Vcm,
  vcm_wake_mv was 17.3 mV at tt against 1.6 mV at mid-scale. The sample threw Vcm about 45 mV
  above ref while the wake-up stage still drove it, the flag released the stage at once, and the
  slow main loop left Vcm high through the sampling phase. The flag now reaches its latch only
  while top_rst is low, and the figure is 9.4, 5.4 and 7.6 mV at tt, ss_cold and ff_hot with the
  full-scale input, which the bench now keeps (signoff sim on the schematic).
- The divider, the buffer and its wake-up path now form the vcm_buffer cell, and the sampler takes
  vcm as a port. Loaded by the sampler and the cdac cell in place of the earlier stand-in
  switches, vcm_error_mv is 3.8, 5.6 and 5.2 mV at tt, ss_cold and ff_hot, and the tracking spread
  at ss_cold is 1.60 ns against 1.33 ns (signoff sim on the schematic).

- Once the comparator's balance capacitor was on vcmh, the quarter-size vcmh switch injected a
  quarter of the vtop switch's charge into about the same capacitance, and the sampled offset
  read 0.18, 0.12 and 0.24 LSB at tt, ss_cold and ff_hot (offset bench, schematic). The vcmh
  pair now equals the vtop pair, and the offset reads 0.018, 0.021 and 0.002 LSB.
- With the Vcm buffer's benches fed from the generator and vtop and vcmh loaded by the
  comparator, vcm_step read 15.5 mV at ss_cold against its 10 mV row. The balance capacitor hangs
  on vcm through the vcmh switch while sampling and added 1.6 pF of decoupling, so a full-scale
  step threw vcm less, the sink's gate was kicked less and the class-AB boost fell. The ideal
  250 nA feed had also hidden that the generator gives 218 nA there. The decoupling capacitor
  went from 2 pF to 0.38 pF, which keeps the total near its earlier value, and vcm_step reads
  4.5, 8.4 and 5.8 mV at tt, ss_cold and ff_hot (schematic blocks, extracted cdac).
- On the extracted cdac, sampler_track read 4.8 ns at ss_cold, on bp8. The drawn array puts
  49 fF of wiring on bp8 (22 fF of it to bp7) and 28, 45 and 81 fF on bp0, bp1 and bp2, against
  6 to 25 fF of units, while the gates were sized for the units. The four small lines got gates of
  3, 1.8, 1.3 and 5 times their share, and the spread is 1.73 ns at ss_cold.

- At fast and hot with 1.08 V and slow passives (ff_hot_low_supply) the generator gives the
  buffer 111 nA against 236 nA at tt, and at 85 C the output devices sit deep in weak inversion
  with n UT near 40 mV. The class-AB recovery then slows by about three times, and vcm_step read
  28.0 mV. vcm_wake read 16.9 mV there and 11.5 mV at ff_cold_high_supply, where the wake-up
  stage's own offset (the drain voltage difference of its mirror and pair) is largest. We made
  three attempts on the Vcm rows. None holds at every corner and crossing, so the cell is
  unchanged. The figures below are from signoff sim of vcm_step and vcm_wake at each corner on
  the schematic blocks with the extracted cdac.
- Attempt 1 gave the sink's bias diode (now two fingers) a current that does not fall at fast
  and hot, from 31 rhigh units (15.5 Mohm) between vdd and vbs behind a PMOS head gated by en,
  in parallel with the two load copies. That is about 65 nA at tt, and by our estimate the
  sink's quiescent current at ff_hot_low_supply rises from about 70 to 180 nA. The hold's sink became 16 sink
  fingers on vbs so that the hold still matches the sink, and the switches on a went to 1 um to
  cut their leakage at 85 C. The rising step at ff_hot_low_supply recovered (7.1 mV), but the
  falling one read 13.8 mV. There the sink's gate is thrown 0.26 V below vss, XMREF turns on from
  its bias and gn gains about 27 mV of charge. The wake got worse everywhere. The stage, still on
  the generator, brought vcm up slowly against the stronger sink, its flag integrated on the way
  and released it before the first sampling phase, and the slow main loop was then left with
  the sample. The bias string also holds about 0.5 pF, so vbs takes microseconds to settle after
  en.
- Attempt 2 kept attempt 1 and drove XMREF's gate from an inverter whose low side is gn itself,
  so that while top_rst is high the gate follows gn and a gate below vss cannot turn it on. The
  flag was allowed to release the stage only after the first sampling phase (a set-reset latch
  of two kit NOR2 gates, set by top_rst and cleared by en). The stage's tail got 16 sink fingers
  on vbs, its mirror went to 6 um and its pair to 8 um to cut the offset, and the hold's sink went
  to 10 fingers, because the short hold device at a drain of 0.87 V carries more than its copy
  (10 fingers left vcm closest to ref at the end of sampling in direct runs of 10, 12 and 16). vcm_step met the row at all seven corners. vcm_wake gave no value at tt,
  ff_hot, ff_hot_low_supply and ff_cold_high_supply, because the bench's second run keeps the
  array idle, the latch is never set, the stage never lets go and Vcm never settles on the level
  of the first run.
- Attempt 3 dropped the latch and raised the flag's capacitor from 84 fF to 0.6 pF, so that the
  release comes several microseconds after the balance. It then falls after the first sampling
  phase, and an idle buffer still releases. vcm_step met the row everywhere, and vcm_wake met it
  at five corners but read 10.15 mV at ff_hot. At ss_cold_fast_passives vcm_wake_mv was 0.12 mV,
  which signoff held to be a figure not printed in mV unless the bench lists it as printed, so
  that row has no value. A look after the sweep
  showed that the minimum PMOS pull-up of XMREF's gate leaks from vdd into gn while top_rst is
  high at 85 C. In vcm_step at ff_hot_low_supply gn sat at 0.153 V against 0.091 V on vbs in the
  operating point, and Vcm sat at 0.467 V before the first step, 19 mV above ref. A next try
  needs a pull-up that cannot leak into gn.

The table gives vcm_error_mv (Step), vcm_wake_mv (Wake) and buffer_ua, with 0 for the cell
before the attempts. "none" is a run whose post script gave no value. signoff took neither 0.09 nor 0.12
as a figure in mV, because the bench does not list vcm_wake_mv as printed. vcm_level_error_mv
of attempt 3 was 1.9, 1.3, 4.5, 1.6, 5.3, 2.5 and 1.3 mV in the order of the table.

=====================  ======  ======  ======  ======  ======  ======  ======  ======  ======
Corner                 Step 0  Step 1  Step 2  Step 3  Wake 0  Wake 1  Wake 2  Wake 3  uA 3
=====================  ======  ======  ======  ======  ======  ======  ======  ======  ======
tt                     4.5     3.1     5.1     5.0     9.4     16.0    none    4.3     0.405
ss_cold                8.4     5.6     2.3     2.3     5.4     7.2     5.2     4.9     0.255
ff_hot                 5.8     1.7     4.6     4.7     6.2     4.5     none    10.15   0.740
ss_cold_fast_passives  5.9     5.6     8.2     8.2     3.4     96.9    0.09    0.12    0.443
ff_hot_low_supply      28.0    13.8    8.9     8.9     16.9    24.1    none    6.2     0.398
ss_hot                 3.4     4.2     5.0     5.0     8.6     69.9    0.48    0.59    0.471
ff_cold_high_supply    7.8     2.4     5.1     5.3     11.5    25.9    none    8.3     0.368
=====================  ======  ======  ======  ======  ======  ======  ======  ======  ======

- buffer_ua was 0.252 uA at tt before the attempts and 0.404 to 0.405 uA with each of them, within the
  0.5 uA row but about 0.18 uW more for the converter. Before the three attempts, direct ngspice
  runs on the configuration's netlist tried a bias string into the generator's diode, so that
  every part of the buffer scales with the sum. Ten units (5 Mohm) gave 8.6 mV in vcm_step at
  ff_hot_low_supply but 0.585 uA at tt, and sixteen units gave 0.463 uA and 13.2 mV.
- vcm_loop and the offset bench were not run, because no attempt met the Vcm rows everywhere.

- We then fitted the step figures to the class-AB recovery of an output stage in weak inversion,
  where the error after a time t is -n UT ln(1 - exp(-t/tau)) with tau = C n UT / Iq. tau was
  0.48 us at tt and 1.45 us at ff_hot_low_supply. The 10 mV row needs tau under about 0.66 us
  there, so the output current had to rise at least twofold at that crossing alone. Every
  current derived from rhigh falls there with the generator's, so four further attempts took
  the extra current from the threshold voltage instead. Attempts 4 to 6 were run directly in
  ngspice on the configuration's netlists with the variant cell at ff_hot_low_supply, on the
  schematic blocks with the extracted cdac.
- Attempt 4 added a feed into ibias_vcm, a 1/4 um NMOS on the divider's 0.2 x vref tap into a
  PMOS diode and a 1:1 copy. A fixed gate below the threshold gives a weak-inversion current
  that rises with ff and with temperature. vcm_step read 0.94 mV, but the buffer drew 1.20 uA
  there and vcm_wake read 21.7 mV. The wake-up stage, fed from the same diode, balanced on a
  ref that was still 15 mV below its level, released before the first sampling phase, and the
  slow main loop was left 30 mV low through that phase. Attempt 5 moved the gate to the
  0.15 x vref tap with a 1:2 copy. vcm_step read 1.77 mV, buffer_ua 0.96 uA and vcm_wake
  21.3 mV, for the same reason.
- Attempt 6 left ibias_vcm alone and put the extra current into the main tail only, as a stack
  of four 1/4 um NMOS devices on the 0.15 x vref tap (27 nA at ff and 85 C, 3 nA at tt, 0.1 nA
  at ss and -20 C). Every load copy follows the tail, and the wake-up stage keeps its own
  timing. The stage's pair went from 4 to 8 um and its mirror from 2 to 6 um, with the output
  copy cut from 7/8 to 13/16 of the diode, which brought its DC offset from 3.9 to 12.0 mV over
  the corners and crossings to -3.3 to 7.2 mV. vcm_step read 4.1 mV and buffer_ua 0.43 uA at
  ff_hot_low_supply, and vcm_wake 4.7 mV at ff_cold_high_supply, but 18.0 mV at
  ff_hot_low_supply. The hold node c still had the density of the unboosted load, so a sat
  50 mV high, the sink's surplus current pulled against the stage, and the stage held vcm
  20 mV below ref through the sampling phase.
- Attempt 7 gave the hold sixteen copies of the boost stack beside its two diode copies, so c
  keeps the load's density. A direct run read vcm_wake 0.34 mV at ff_hot_low_supply, and
  signoff sim then met every Vcm row at the three corners and five crossings (worst
  vcm_recovery 8.4 mV at ss_cold, vcm_wake 7.3 mV at ss_hot_fast_passives, vcm_level 4.5 mV at
  ff_hot_low_supply, phase margins at least 83.3 degrees, buffer_ua 0.277 uA at tt). This cell
  is kept. The offset bench now starts with Vcm at 0.445 V at ff_hot_low_supply and reads
  0.014 LSB there. At ss_cold and ss_cold_fast_passives vcm_wake_mv is 0.18 and 0.05 mV, and the
  bench lists it as printed in mV, because the stage holds vcm within a fraction of a mV of the
  level that the buffer settles to. The figures are in the notes on the Vcm buffer.
- With attempt 7 the levels bench at tt reads code_error_lsb 0 with cpu_s 512 on a machine with
  a load near 6 on 8 cores. Two direct runs of the same deck side by side, one with the earlier
  cell, took 538 s and 548 s of analysis time, so the cell adds about 2% to the deck's cost and
  the rest of the rise over the 429 s of a quiet machine is the load.
- A design review of attempt 7 found vcm_recovery at 12.2 mV at ff, -20 C and 1.08 V with wcs
  passives (and 12.0 mV at 1.32 V), a crossing that the configuration did not run. The
  generator's current is low there and the boost on the 0.15 x vref tap gave only 2.5 nA. The
  stack and its copies in the hold moved to the 0.2 x vref tap (attempt 8), and signoff sim then
  met every Vcm row at the three corners and six crossings, ff_cold_low_supply among them (3.0 mV
  there, worst vcm_recovery 7.9 mV at ss_cold, buffer_ua 0.355 uA at tt).
- The same review showed that a wake-up hold that never lets go passes every Vcm row, because
  the stage then holds vcm itself. The vcm_wake bench now reads the hold at 20 us
  (vcm_wake_release), and the planted fault wake_hold_never_released ties the flag device's gate
  to vss.
- Over the eight mismatch seeds at the two crossings where the review's seeds had read the
  largest errors, signoff sim of the cell on the 0.2 x vref tap read vcm_level up to 13.2 mV at
  ff_cold_high_supply (settled Vcm sigma 6.3 mV) and 11.0 mV at ss_hot_fast_passives, and
  vcm_wake up to 11.1 mV at ss_hot_fast_passives, against 10 mV. vcm_recovery held (at most
  8.1 mV). Four times the area of the main pair alone (4/2 against 2/1 um) cut the settled
  sigma at ff_cold_high_supply to 5.8 mV (vcm_level up to 11.6 mV), four times the area of the
  load's fingers alone (1/1 against 0.5/0.5 um, with the sink bias copies, the output source and
  the hold diode, which must keep the load's finger) to 4.5 mV (8.5 mV), so the load's VT
  mismatch was the larger share. Both together give 3.2 mV of sigma. The rows over the seeds are
  then at most 6.8 mV (vcm_level) and 6.3 mV (vcm_wake) at ff_cold_high_supply, and 5.4 and
  9.4 mV at ss_hot_fast_passives, with vcm_recovery at most 8.7 mV. Without mismatch every Vcm
  row holds at the three corners and six crossings (signoff sim on the schematic: worst
  vcm_recovery 8.18 mV at ss_hot_fast_passives, up from 7.56 mV, because the output source
  carries four times its gate capacitance; vcm_wake 6.17 mV; vcm_level 3.86 mV at ff_hot; phase
  margins at least 82.6 degrees; buffer_ua 0.350 uA at tt). The crossings configuration now runs
  the three rows over the eight seeds at both crossings.
- With the larger pair and load fingers, the offset bench gave no value at
  ss_cold_fast_passives in a whole CI run (crossings configuration): every trial started from an
  operating point, and that point failed after gmin and source stepping and the transient
  operating point, with node sets on the wake-up latch in either state. The bench now ramps the
  supplies from zero in each trial, raises en at 1 us and samples at 12.5 us, with steps held to
  5 ns, as the co-simulated decks start. At reltol 1e-5 the ninth trial at ss_cold then stopped
  325 ns into the ramp, and at the run's own 1e-4 the eleventh at ff_hot stopped at 2.6 us, at
  the wake-up release (a direct ngspice run of that trial alone: s falling through the
  inverter's threshold and sb rising). The trials differed only in the input source, which had
  its trial value from zero, so the start-up's steps moved by rounding with it while the other
  trials ran through. The source now steps to its trial value at 12 us, so that all twelve trials
  run the same start-up. signoff sim then read sampled_offset at the three corners (0.018, 0.018
  and 0.010 LSB at tt, ss_cold and ff_hot) and the six crossings (at most 0.021 LSB, at
  ss_cold_fast_passives), at 292 to 325 s of analysis time a run with eight runs side by side,
  against about 170 s before.

DAC
---

- With the preamplifier's sink loads in place, the operating point of the MSB settling deck and
  of the model's settling run failed at ss_cold (at -20 C) and at ss_cold_fast_passives: gmin and
  source stepping failed, every node went to NaN, and ngspice named vref. The OSDI rhigh loads of
  the preamplifier warned of voltages past their vmax on the way. Node sets on the comparator's
  nodes and a relative tolerance of 1e-5 did not help. Both decks now ramp the supplies from zero
  and skip the operating point, as the co-simulated decks do, start the trial 10 us after en
  and keep only the last 3.5 us of the run, so the record has the old form and the same step
  limit (0.1 ns and 1 ns).
- That step limit was the print step, which ngspice also takes as the largest step when none is
  given, so the MSB settling deck now ran 13.5 us at steps of at most 0.1 ns. In a whole CI run
  at commit 057d658, with the three configurations side by side (load near 16 on 8 cores), it
  took 1767 s at ss_cold and 85 C and had not finished within 30 minutes at any of the six
  crossings, so dac_settling had no value in the crossings configuration. The deck now sets a
  step limit of 1 ns, as the model's settling run has. signoff sim then read 52.0 and 40.3 ns at
  ss_cold and -20 and 85 C (51.5 and 40.2 ns before) and 29.6 to 65.7 ns at the six crossings
  (worst at ff_cold_low_supply), at 82 to 94 s a run with eight runs side by side.

- In the whole CI run at commit 064cf30 the droop deck stopped at ss_cold on "timestep too small"
  at vref at 6.85 us, and four of the eight tt mismatch samples of the levels deck stopped (three
  on the Icarus shim's "time reversal", one on "timestep too small" at vref at 3.34 us). The droop
  deck now runs with a current tolerance of 10 pA, as the offset and power-up decks do, and reads
  every code exactly at tt, ss_cold and ff_hot (signoff sim, one run each). A breakpoint at each
  logic edge in the levels deck removed the reversals in the nine tt runs, but sample 4 then
  stopped at vref at 45.5 us, so the levels deck is unchanged and code_error_mismatch is an open
  item.

- When the sampler opens, its charge injection pulls vtop down by about 60 mV while the lines
  float for the hold-off. The charge on vtop is kept, so the step returns once the reference
  switches close and does not enter the settled value.
- In the first drawn array every column carried all ten tracks over its whole height. The
  extraction put about 310 fF between each pair of neighbouring bottom-plate lines and 3.1 fF
  from bp0 to vtop, half of its single unit. Each track now stops at the last unit of its line
  in that column, and bp0 couples 0.6 fF to vtop (extracted).
- The extracted weights then read -0.134 LSB on bit 7 and 0.43 LSB summed over the bits at tt
  (cdac_weights). A unit beside a vcmh or dummy row couples to one vtop strap instead of two,
  and dealing the pairs nearest the centre first had given the small bits only rows between
  two vtop rows. The pattern now deals those rows first and the rows beside vcmh or the dummies
  after them, and the bottom plates are 3.9 um tall, so that only 0.3 um gaps show the tracks to
  the straps. Bit 7 reads -0.051 LSB and the sum 0.161 LSB at tt (extracted).
- The limits of the weight and parasitic rows of signoff/cdac.toml come from the code error
  budget. The sum of the bits' weight errors bounds every code's error from the weights and gets
  0.5 LSB of the 1.5 LSB at typical, the worst bit half of that, and vtop's capacitance to vss
  and the supplies at most 10% of the array, so that the comparator's offset referred to the
  input stays within the 1 LSB that is left. The derivation is in the block notes.
- With the whole converter in place of the stand-ins, dac_settle reads 126.1 ns at ss_cold and
  -20 C (extracted) instead of 26.4 ns. When the MSB trial throws vtop to 0.91 V, the
  preamplifier's output on that side falls to 0 V with a time constant of about 70 ns and pulls
  vtop down by 2.5 mV through the input device's gate-drain capacitance. The row holds with
  74 ns to spare, so the circuit is unchanged.
- dac_settle sampled 0 V only, and its post script refused a downward step of vtop, so a
  full-scale input was never measured. With 1.0 V sampled the MSB trial throws vtop from 0.45 V
  to about 0 V and drove the preamplifier's 24/1 um vtop device into triode. The step dragged
  the tail from 0.92 to 0.62 V through that device's gate, the 1.3 uA tail current took about
  250 ns to recharge the tail and the channel, and the gate carried the recovery onto vtop,
  32 mV below its final value 50 ns after sample fell (ss_cold, -20 C). The deck now runs the
  MSB trial at 0 V and at full scale, and two inputs near vref/2 give the code step. Held to a
  quarter of that step the full-scale trial takes 330.0 ns at ss_cold and -20 C and 253.4 ns at
  85 C (signoff sim, schematic with the extracted cdac), and misses at four crossings (cdac
  notes). The attempts
  below ran in plain ngspice on copies of the deck's netlist at each corner, with the first two
  frames and a band of 0.8 mV (full-scale case, ns):

  ===================================  =======  ==================  ===================
  Change                               ss_cold  ff_cold_low_supply  ff_cold_high_supply
  ===================================  =======  ==================  ===================
  none                                 314      891                 791
  seventh tail unit                    255
  2 pF from the tail to vss            173      784                 730
  3 pF from the tail to vss            41       788                 746
  NMOS diodes (2/0.13 um) across the   862      448                 363
  outputs
  pair 12/0.5 um                       101      321                 194
  pair 12/0.5 um, 0.75 pF              42       39                  23
  pair 12/1 um, 2 pF                   42       552                 429
  2 pF, NMOS diode (1/64 um) on cm     226      452
  ===================================  =======  ==================  ===================

  The tail capacitor stops the dip, and a smaller gate carries less of what the tail does
  afterwards, but each change that met the settling row missed another. The diodes kept cm
  still but pulled the tail to the output level, and the tail rang. The 12/0.5 um pair with
  0.75 pF met every corner and crossing but ff_hot_low_supply, yet its offset read 1.99 mV sigma
  at tt against the 2 mV row (signoff sim, eight samples), and one sample at ff_hot_low_supply
  fell outside the offset bench's ramp. The 12/1 um pair with 2 pF read 2.26 mV sigma at
  ff_hot_low_supply against the same row. The 24/1 um pair with 3.0 pF met the locked corners
  (59.9 ns), but in the whole CI run at commit 000684f the first word after power-up at
  mid-scale read 192 for 128 at ff_cold_low_supply: the 0.72 uA tail took about 7.5 us after en
  to charge 3 pF, and bit 6 was decided with the tail at 0.6 V. With that capacitor two tt mismatch samples of the levels
  deck and the model's droop_hold run with the planted array fault also stopped on "timestep
  too small" at vref. At the ff cold crossings the tail still drifts by about 28 mV over the
  first microsecond as cm settles, because the vcmh device is left with a small and shrinking
  share of the tail current after the step (0.13 falling to 0.04 uA of 0.72 uA).

  The comparator is therefore unchanged, and the settling row is open with its best figure on
  the unchanged circuit. A mend has to hold the tail through the step without slowing its
  wake-up, and keep the vcmh device's share of the current in overdrive away from zero.
- At ff_hot_low_supply vtop rises by about 4 mV/us after the full-scale step, whatever the
  comparator does. The top plate's NMOS switch to vcm (3.2/0.13 um) has 0 V on its gate and
  vtop near 0 V on its source, and leaks at 85 C on fast devices. In copies of that run's
  netlist vtop drifted the same with the preamplifier's gate moved to vcmh, and settled in 35 ns
  with that switch's vtop terminal moved off vtop.

Comparator
----------

- The first DC run read 28 uA. The SR latch had settled at its metastable point in the operating
  point and drew crowbar current. The DC bench now clocks one decision before it measures.
- The preamplifier output sat 20% high. The rhigh model narrows the drawn width by 0.08 um, not
  0.04 um, and the NMOS copy of the ibias diode carried about 300 nA because of its drain
  voltage. The sizing script uses the model's width and the measured mirror gain.
- With the pair's well on its source, the pair's drain came within 0.12 V of its source and the
  gain fell short. The well is on vdd.
- A 0.5 mV trial after a 0.5 V opposite one was decided wrongly at tt. The NAND latch sat on the
  StrongARM outputs and preferred its last decision through unequal Miller charge. Each
  StrongARM output now drives an inverter, and the inverters set a NOR latch.
- Kickback on vcmh was 1.7 mV with a 2 um latch pair. Halving the pair and adding 30 fF on each
  preamplifier output brought it to about 0.6 mV.
- With the generator in place of the bench feed, the gain at ff_hot was 9.4 because the
  generator's VGS falls there. The loads were raised to 805 kohm.
- Some mismatch samples stopped on "timestep too small" at clk edges, naming ibias, while a
  resistor from 3 V fed ibias, and the nominal ff_hot run of comparator_offset stalled too. The
  benches are now fed from the bias_vgsr cell, and every corner finishes. One mismatch sample
  at tt still stopped at a clk edge, naming vtop. With clk through a kit buffer, as the converter
  drives it, two samples stop at the generator's enb instead, a node held at 0 V by an on NMOS.
  The cause is not found, and the offset sigma row stays open.
- The tail current moved 8.7% over 1.08 to 1.32 V at tt, because the NMOS copy into the tail's
  PMOS diode had its drain at vdd - VSG and its diode's at VGS. A sinking output of the generator
  copied from n4 moved 2.6% by itself, since the lv NMOS has an intrinsic gain near 50. The copy
  is now cascoded from a two-diode stack on ibias, and the six tail units are 8 um long. The
  tail moves at most 1.8% (comparator_tail, ss_cold).
- Fed from the generator, the gain at ff_hot was 9.75 with 805 kohm loads, because the output
  level follows the generator's VGS. The loads are 890 kohm, for a gain of 10.7 at ff_hot.
- With vcmh at a third of vtop's capacitance, a supply step of 240 mV after sampling moved
  vtop - vcmh by about 5 LSB. Moving the pair's well to the tail or to vref cured it but put the
  pair near triode at ss_cold, where the kickback on vcmh rose to 1.8 and 1.1 mV. A 1.14 pF
  cap_cmim on vcmh inside the comparator balances the two inputs and leaves 0.11 LSB, with the
  well on vdd.

- Two of eight mismatch samples of the ramp bench stopped on "timestep too small" at falling clk
  edges, naming the bias generator's enable node enb, which an on NMOS of 0.15/0.5 um holds at
  vss with no other capacitance than two gates. Its wire to the two clamps (2 fF) is now in the
  schematic, and one of the eight still stopped, naming ibias. The bench's shunt on every node
  went from 1 Gohm to 1 Tohm, and all eight samples ran (sigma 1.34 mV at tt).
- The ramp bench's ff_hot run then stopped inside the kit buffer that drives clk, at a rising
  edge. A 0.1 Tohm shunt moved the stop to ibias, while 5 ns edges at the clock source (the
  buffer still sharpens them) let it finish. With them the eight samples at tt give a sigma of
  1.35 mV, and ss_cold and ff_hot run.
- At three crossings the preamplifier gain missed 10 (5.6 at ss_cold_fast_passives, 4.9 at
  ss_hot and 8.2 at ff_hot_low_supply). The 1:1 copy makes the output level 3 (RL/R1) times the
  generator's VGS, which ran from 0.33 to 0.88 V, a spread of 2.7 to 1. A gain of 10 needs about
  0.42 V fast and hot, and the pair leaves saturation above about 0.74 V at ss_hot, so no load
  size fits. In a first attempt the copy into the tail's PMOS diode was degenerated: XMBN 32
  times XMBD, with 624 kohm of rhigh (seven of the load's segments) in its source and an 8/1 um
  cascode. Its current followed n UT rather than VGS, and the output level ran from 0.45 to
  0.72 V at the four crossings then run. signoff sim of comparator_dc on the schematic gave a
  gain of 15.5, 18.0 and 12.8 at tt, ss_cold and ff_hot, and 18.0, 13.0, 12.0 and 15.2 at
  ss_cold_fast_passives, ss_hot, ff_hot_low_supply and ff_cold_high_supply, and the other
  comparator rows held at all seven. The static current at tt fell from 1.65 to 1.49 uA, while
  at ff_hot it rose from 1.87 to 2.42 uA, where no current row applies.
- comparator_tail took the tail as the comparator's current less the generator's, which held
  only while the copy into the PMOS diode was 1:1. For the degenerated copy the bench subtracted
  the diode's own current, read from the device (1.15% at tt on the 1:1 cell against 1.19%).
- With the degenerated copy the droop deck stopped at tt on "timestep too small" at vref, 3.27 us
  into the run, in the first conversion, while the earlier cell ran through. ss_cold and ff_hot ran
  and read every code exactly. It is the stop that the offset deck met, and with abstol at 10 pA, as
  in that deck, the droop deck read every code exactly at tt, ss_cold and ff_hot (signoff sim on
  the schematic). droop_hold read 0.21, 0.18 and 0.25 LSB at tt, ss_cold and ff_hot with the
  degenerated copy, and 0.21 LSB at tt with the 1:1 copy in the same deck.
- comparator_tail, taking the comparator's supply current less the diode's, still counted the
  latch's and the inverters' leakage in the tail (0.92% against 0.75% in the tail branch alone at
  ff_hot with the degenerated copy, found in the review of that copy). The bench now sums the six
  tail units' drain currents, read from the devices. With the 1:1 copy that the cell keeps it
  reads 1.13%, 1.74% and 0.94% at tt, ss_cold and ff_hot (signoff sim on the schematic).
- At ss_hot_fast_passives (ss, 85 C, 1.08 V, fast passives) the gain was 7.75. The generator
  gives the most current there and XRS is lowest, so the output level rose to 0.780 V with the
  tail at 0.883 V, and the pair had about 0.10 V of drain-source voltage. At ss_hot the level sat
  about 20 mV below the same edge. In a second attempt XRS was eight of the load's segments instead of seven
  (b=7, about 712 kohm), which lowers RL/RS by 12.5% and the level by about 10%, because the
  copy's current rises a little as its IR drop falls. signoff sim of comparator_dc on the
  schematic gives a gain of 14.3, 16.4 and 12.0 at tt, ss_cold and ff_hot, and 16.6, 13.9, 13.5,
  11.0 and 13.8 at ss_cold_fast_passives, ss_hot, ss_hot_fast_passives, ff_hot_low_supply and
  ff_cold_high_supply. The lowest is 10% above the row. The pair keeps 0.18 V at
  ss_hot_fast_passives (level 0.698 V, tail 0.877 V) and 0.22 V at ss_hot, and tail_headroom_mv
  is at least 157 mV. At tt, ss_cold and ff_hot comparator_timing, comparator_noise,
  comparator_tail and comparator_offset meet their rows, and comparator_timing meets them at the
  five crossings. The static current at tt falls from 1.49 to 1.34 uA, and the decision time at
  ss_cold rises from 1.53 to 2.55 ns because the latch pair's gates sit lower. The offset
  sigma over eight samples at tt is 1.20 mV. No mismatch draw of XMBN against XMBD was run
  at the crossings, and offset, droop_hold and droop were not rerun.
- The degenerated copy was not kept. The whole CI run with it (eight segments of XRS, and every
  deck at abstol 10 pA) stopped the levels and powerup decks at ff_hot at 2.318 us on "timestep
  too small", where the Vcm buffer's wake-up stage releases after a step of 100 ns, and one
  mismatch sample of the levels deck at tt on a time reversal in the Icarus shim of d_cosim. The
  power-down row read 188 nA at tt and 85 C against 76 nA with the 1:1 copy. That cause was not
  run down; the copy's 32 um of XMBN and the six-fold tail mirror behind it are the likely
  path with en low. Steps of at most 50 ns, or abstol at 100 pA, let the ff_hot levels deck of
  that run finish with every code exact (plain ngspice on a copy of the run), but no time was
  left for another whole run. The cell keeps the cascoded 1:1 copy, the decks keep the
  tolerances of the last run that met every row, and the gain at the crossings stays open with
  these two attempts recorded.

- The output level still followed the generator's VGS after the two attempts above: at
  ss_hot_fast_passives the pair kept 36 mV of drain-source voltage and the gain was 1.0, while
  tail_headroom_mv passed at 174 mV (review of the second landing), because it holds vdd - tail
  and not the pair's own voltage.
  The loads now meet at a node cm that gates two NMOS sinks of 1/16 um, one on each output, so
  that the level is the sinks' VGS at half the tail. signoff sim of comparator_dc on the
  schematic gives a gain of 28.7, 39.8 and 18.8 at tt, ss_cold and ff_hot, and 39.3, 14.5, 28.4,
  27.9 and 26.9 at ss_cold_fast_passives, ff_hot_low_supply, ss_hot, ss_hot_fast_passives and
  ff_cold_high_supply, with the pair keeping at least 249 mV (ss_hot_fast_passives).
  comparator_dc prints that voltage as pair_headroom_mv, and a row holds it to 150 mV at every
  corner and crossing beside tail_headroom.
- A first run of the sink loads with 0.5/4 um sinks, 40.3 um load segments and the 30 fF kick
  capacitors read a gain of 10.6 at ff_hot_low_supply. The gm/ID table puts the sinks' VT
  mismatch at about 1.7 mV of input offset sigma there, because their gm/ID is near half the
  pair's. At 1/16 um the table gives about 0.5 mV, and the level at that crossing rises from
  0.26 to 0.32 V, which the latch pair needs.
- Longer loads raise the gain but slow the outputs' recovery from a full swing, and 53.8 um
  segments with the kick capacitors failed a 0.3 mV trial after a 0.5 V opposite input at
  ff_hot_low_supply (plain ngspice on copies of the comparator_timing netlist). Without the
  kick capacitors the same loads decide 0.2 mV right, and the kick on vcmh near threshold is
  0.11 to 0.21 mV at every corner and crossing (comparator_timing, limit 1 mV), so the
  capacitors are gone and the segments are 53.8 um. The trim runs are tabled in the block notes.
- comparator_noise left the latch out. The bench now freezes a second comparator as its latch
  starts to integrate (clk high, the preamplifier outputs and xa, xb held by noiseless sources),
  refers its .noise at dia - dib to outa, and adds it divided by the preamplifier gain. A first
  version froze the latch at its balanced regenerative point, where its devices carry little
  current, and read 14 mV at the latch input and 520 uV in all at ss_hot_fast_passives. That
  state does not occur while the latch integrates, so the bench does not use it. The figure is
  now at most 165 uV (ff_hot_low_supply) against the 400 uV row.
- At ff_hot_low_supply, three of the eight mismatch samples of comparator_offset gave three
  changes of decision in one ramp, and the post script refused them. The preamplifier's output
  was monotonic in the input, and every latch node was within 1 uV of the same value before each
  clk edge whatever the previous decision, while the latch decided -8.02 mV at its input one
  way and -7.87 and -8.62 mV the other. The decision near the latch's threshold was resolved
  no better than about 1 mV by the solver at reltol 1e-4 with the latch pair's gates at 0.32 V.
  With reltol at 1e-5 or 1e-6, or steps of at most 0.1 ns, a short ramp of that sample changed
  once each way, at the same inputs in all three. The deck now sets reltol to 1e-5, at about the
  same run time.
  The eight samples then read an offset sigma of 1.28 mV at ff_hot_low_supply, the crossing
  with the lowest gain, and 0.92 mV at tt (signoff sim on the schematic), against 2 mV.
- With the sink loads, the offset bench stopped at ss_cold in its second trial, where the
  operating point ended in NaN at vref after gmin and source stepping. Every trial starts from an
  operating point with the top plate and vcmh floating. Nodesets on the comparator's vtop and
  vcmh alone carried the run to the fifth trial, and a larger iteration limit did not help.
  With nodesets on vtop, vcmh, the tail, both outputs and cm, all twelve trials run at the
  three corners. At ss_cold_fast_passives the bench then stopped on vref 0.6 ns into the latch
  edge, where the cell before the change ran through (plain ngspice on a copy of the run).
  abstol at 100 pA did not help, and reltol at 1e-5 did, at twice the run time (about 170 s).
  The bench reads 0.021, 0.021 and 0.010 LSB at tt, ss_cold and ff_hot, and 0.021 and 0.010 LSB
  at ss_cold_fast_passives and ff_hot_low_supply (signoff sim on the schematic).

Logic flow
----------

- The first SDC gave latch an output delay, and the path from the falling clock edge through the
  gate showed -250 ns. latch is now a generated clock on its port.
- OpenSTA infers no clock-gating check on the nor2b gate that makes latch. The final timing
  session adds a data check of the enable against the rising clock edge at that gate.
- adjust_rc scales from the extracted values, and a second extraction kept the first factor, so
  the fast corner got 0.80 instead of 0.89. The session extracts once and sets each factor in turn.
- read_vcd with a scope that matches nothing annotates no pin without an error. The flow script
  fails unless pins were annotated.
- With sg13g2_buf_4 in the clock tree the logic took 3.33 uW. sg13g2_buf_1 gives 2.98 uW.

Model
-----

- The first model bench took 850 s of CPU at tt on a loaded machine, over its budget of about
  12 minutes. The dac_settle deck took 187 s of it, because it holds every step to 0.1 ns for
  its quarter-LSB row. The bench now runs model_settle, the same deck with steps of up to 1 ns,
  which gave a time constant of 4.38 ns against 4.46 ns in 32 s.
- The array run alone puts 0.98 of the top plate on the bottom plates, but the converter moves
  vtop - vcmh by 0.79 of vref/256 for each LSB of code, because the comparator's input and the
  wires load vtop and couple it to vcmh. Shares scaled from the array alone would have referred
  the comparator noise and kT/C to the input about 20% low. The model takes the ratios of the
  shares from the array run and their scale from the converter's step in the hold run.
- At ss_cold the model bench stopped in its droop_hold run, which found Vcm at 0.422 V before
  sampling. It is the failure of the droop_hold deck noted under the top level, and with that
  deck starting from a supply ramp the model bench reads 49.89 dB and 0 LSB of agreement at
  ss_cold (one run of the model bench at that corner).

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults that they could show. A second reading
of the plan added cases S1 to S3. The table keeps each finding, its severity, the fix that the
design carries and the bench or run that covers it. A case that no run covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - A common-source sensing device that drives the feeder's gate directly closes a loop with two
       inversions. It latches near I = VDD/R1, which moves about 20% over the supply range.
     - Blocks the bias rows and the converter
     - The sensing drain drives a PMOS diode whose copy drives the high-impedance gate node of the
       feeder against a sink that copies the feeder current. Three inversions make the loop
       negative with one VGS of stack.
     - bias_supply, bias_loop, bias_startup at every corner
   * - R1
     - vcmh held only by the preamplifier gate, while vtop holds the whole array. Equal top-plate
       switches inject equal charge into unequal capacitance, 1 to 3.4 LSB of offset at every code.
       A comparator-only run never sees it.
     - Blocks code_error_typical, threatens model_agreement
     - 64 units on vcmh (a quarter of the array) with a switch a quarter of the vtop switch. The
       offset is taken from a run with the sampler and array attached.
     - levels at tt; offset bench (sampled_offset row) at every corner
   * - R2
     - The logic had no reset. An unknown counter at power-up stays unknown, a word abandoned by en
       falling went out with valid, and the latch clock ran in power-down.
     - Blocks logic_reset_unknowns, levels, powerdown_current
     - en is the reset through a two-flop synchronizer, asserted at once and released on the clock.
       In reset, sample, top_rst, valid and the latch clock are low. en falling abandons the word.
     - logic bench (power-up, en falling mid-conversion); powerdown
   * - R3
     - In power-down the bias node X floats. Low, the start-up device fights the pull-up on Z. High,
       the sensing device conducts.
     - Blocks powerdown_current
     - X is clamped to vss while en is low and the start-up device is gated by en.
     - powerdown at 85 C; bias_startup
   * - R4
     - Vcm from a high-impedance divider cannot return the 1.6 pC of a full-scale sample in time and
       is far off its level at the first sample after wake.
     - Blocks the one-conversion wake, misses powerdown_current
     - A class-AB Vcm buffer biased from the generator and gated by en. The levels order alternates
       low and high codes so that every step is large.
     - levels (alternating order, en rising at the start); vcm_step; vcm_wake; powerdown
   * - R5
     - With the compensation capacitor from Z to vss, a supply droop of 0.24 V in 2 us leaves Z
       behind and cuts the bias current by about a third.
     - Degrades margin
     - The compensation capacitor is tied from Z to vdd.
     - droop bench, a stretch row (droop_code_error)
   * - R6
     - A DC tracking rule allows a tracking time constant that varies 2:1 with the input. Near
       Nyquist at ss_cold that gives about 6 LSB of error.
     - Blocks model_sndr once the model carries the sampler
     - The tracking delay must vary by at most 3 ns over 0 to 1 V at ss_cold, decided from the
       switch tables before sizing.
     - sampler_track at every corner; model_sndr (not built yet)
   * - R7
     - At Vcm = 0.6 V the NMOS top-plate switch has almost no drive at ss_cold and 1.08 V, and an
       NMOS preamplifier pair starves its tail.
     - Blocks code_error_corners
     - Vcm is 0.45 V and the preamplifier has a PMOS input pair.
     - levels at ss_cold; dac_settle
   * - R8
     - A grounded compensation capacitor with the feeder in weak inversion needs 7 to 15 pF for 45
       degrees and then misses the start-up time.
     - Blocks bias_stability or bias_startup
     - The feeder and its copies run in strong inversion, and about 2 pF from Z to vdd gives 45
       degrees.
     - bias_loop and bias_startup at every corner
   * - R9
     - The plan's offset budget disagreed with its block table (sigma 2 mV against 0.78 mV).
     - Budget error
     - Systematic terms within 1.0 LSB at tt without mismatch, and 3.5 LSB over the seeds.
     - levels at tt and over eight seeds
   * - R10
     - About 17 full-length transients in CI. Above 7 CPU minutes each the 30-minute aim is lost.
     - Threatens CI
     - The levels deck has a budget of 5 CPU minutes at tt and saves only the nodes that it reads.
     - levels prints cpu_s (267 s at tt, schematic, on a machine shared with other runs)
   * - S1
     - The levels and model rows use ideal schematic weights. Routing of 40 fF from the MSB line to
       vtop moves the code-128 threshold by 3.1 LSB while DRC, LVS and settling still pass.
     - Blocks the extracted layout
     - The analog configuration of the drawn cdac must run dac_settle on the extracted netlist and
       hold each bit's extracted weight error, and the model must read the extracted weights.
     - cdac_weights at every corner of signoff/cdac.toml and dac_settle, both extracted; the
       model is not built yet
   * - S2
     - The test-mode protocol did not say when a code is loaded, how a new one is loaded or which
       decision counts.
     - Blocks a tester built from the datasheet
     - The protocol is fixed in the logic and in the interface notes: eight shifts from the third rising
       edge after test rises, then repeated three-cycle frames, each decision marked by valid. A
       new code is loaded by taking test low for two clocks and raising it again.
     - logic bench; testmode
   * - S3
     - The Vcm buffer is a feedback amplifier whose stability was never shown, with a load that
       changes from about 2 pF to wiring alone.
     - Threatens every conversion row
     - A loop bench of the buffer with top_rst high and low, at every corner, held to 45 degrees.
     - vcm_loop

Review of the first landing
---------------------------

The first landing was read again as a designer would read it, and each case below was shown by
a short run of one bench at one corner on the schematic. The fixes are those that the design now
carries.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A supply droop of 1.32 to 1.08 V in 2 us during the trials. The preamplifier pair's well on
       vdd couples equal charge into vtop and vcmh, whose capacitances differ 3:1, so vtop - vcmh
       moves by 13 to 17 mV (about 5 LSB) and the droop bench read 215 for 220.
     - Blocks use on a drooping supply
     - A 1.14 pF cap_cmim from vcmh to vss in the comparator brings vcmh to about
       the capacitance of vtop, so charge that reaches both inputs alike moves them alike, and the
       vcmh switch now equals the vtop switch. The pair's well stays on vdd. Well on the tail or
       on vref also removed the error but raised kickback on vcmh to 1.84 and 1.13 mV at ss_cold.
     - droop (droop_code_error at every corner); droop_hold (droop_hold_shift); planted fault
       balance_cap_on_vdd
   * - V2
     - The preamplifier tail was a second mirror copy with its drains at unequal voltages, so the
       tail current moved 8.7% over the supply range while the generator's output moved 0.0004%.
       The comparator benches were fed from a resistor on 3 V, not from the generator.
     - Degrades margin, and the technique stops one mirror short of the comparator
     - ibias feeds a stack of two NMOS diodes, and the copy into the tail's PMOS diode
       is cascoded, so its drain sits where its diode's drain sits. The tail is six 8/8 um units.
       Every comparator bench is fed by bias_vgsr.
     - comparator_tail (comparator_tail_supply) at every corner; comparator_dc (preamp_gain)
   * - V3
     - dac_settling is a row on the extracted DAC, yet it was counted on the schematic, and its
       bench loaded the array with an ideal Vcm and stand-in switches and comparator pair.
     - Blocks a locked row
     - The cdac is drawn and extracted, every bench of the models configuration simulates the
       extracted netlist, and dac_settle drives the whole top level with every block as
       transistors.
     - dac_settle on the extracted cdac; cdac configuration (DRC, LVS, weight rows)
   * - V4
     - The power-down figure left the logic out, because the logic draws nothing in d_cosim, and
       the clock kept running. A transistor copy of the routed cell mix leaks about 330 nA at 85 C.
     - Misreported figure (stretch row)
     - The README and the list of open items say that the figure is the analog part only. The
       logic on transistors in that bench is not built yet.
     - powerdown; listed as powerdown_logic
   * - V5
     - vcm_wake read the change of Vcm between two instants, so a buffer that never woke passed.
     - Bench cannot fail
     - vcm_wake runs with a full-scale input, where the first sample takes most charge, and
       the vcm_level row holds the settled Vcm within 10 mV of 0.45 x vref. The wake-up flag acts
       only while top_rst is low, so a first sample cannot release it early.
     - vcm_wake (vcm_wake and vcm_level rows) at every corner
   * - V6
     - Near full scale at ff_hot, vtop sits near 26 mV in the MSB trial and leaks up through the
       top-plate NMOS, about 0.4 LSB by the LSB trial.
     - Margin note
     - Watched at the crossings, slow and hot in particular.
     - crossings (powerup at full scale)
   * - V7
     - The levels deck took 417 to 464 s of analysis time on a loaded machine against its 300 s
       budget, while the README printed 194 s.
     - Threatens CI time
     - CI prints the levels deck's time, its own wall time and the machine's load, and the README
       names the load beside the figure.
     - levels cpu_s in CI
   * - V8
     - Decks like the levels deck stopped at ss_cold on "timestep too small" during the supply ramp
       whenever the input sat at 64 mV while vdd came up.
     - Threatens every co-simulated row
     - The trapezoidal rule grew its step to about 50 ns on the ramp while every device was
       off, and the next step did not converge. It was not junction current: with the PMOS
       junction areas at zero the decks still stopped. The decks cut their ramps into 20 ns pieces
       and hold the step to 100 ns, for 1.5% more CPU at tt.
     - powerup at four input levels from 64 mV to 1.0 V, at every corner
   * - V9
     - dac_settle sampled 0 V only. At full scale the tail's recovery holds vtop 32 mV off, and the
       MSB takes 330 ns.
     - Locked row missed
     - None yet. Nine attempts each missed another row (design notes)
     - dac_settling and dac_settling_full_scale, open

Review of the balanced comparator inputs and the drawn cdac
-----------------------------------------------------------

The changes that closed V1 to V8 alter the plan: vcmh now carries about the capacitance of vtop
with a switch of the same size, the tail mirror is cascoded, the Vcm buffer is a cell of its own
and the cdac is drawn and extracted. A reviewer who had no part in them read the specification and
the change and ran single benches at one corner (schematic blocks, extracted cdac). Cases checked
and cleared include the conversion at tt and ss_cold, test mode, the first word at four input
levels, the tail's start-up and headroom at ss_cold, the power and error budgets, charge injection
and kickback with equal switches, the balance under capacitor corners and the Vcm buffer's load in
both phases.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The power deck stopped at tt on "timestep too small" at vref, 9 ns into the first MSB
       trial, with the trapezoidal rule. It ran at ss_cold and ff_hot, and at tt after almost any
       small change of a cell. Every co-simulated deck shares the rule.
     - Blocks power_total
     - The power deck runs with gear (7.47 uW at tt). The whole CI run that followed also
       stopped in three of eight levels mismatch samples, so every deck with the logic now runs
       with gear, and every one but testmode also with a 1 Tohm shunt on every node. With gear, each levels run took 290 to 330 s
       of CPU in a whole CI run.
     - power at tt; levels, testmode and powerup in CI
   * - B2
     - The levels deck took 351 s of CPU at tt and 353 s at ss_cold with the machine at a load of
       8 to 17 on 8 cores, against its 300 s budget (220 s near a load of 3).
     - Threatens the CI aim on a shared machine
     - CI prints the levels deck's time with its own wall time and the machine's load, and the
       README names the load beside the figure.
     - levels cpu_s and the load line in CI
   * - B3
     - The README said that no layout was extracted and printed the power of the first landing.
     - Misreported figure
     - The results table is taken from the last whole run, with the extracted cdac.
     - README against the last .ci/run

Review of the model and the switched logic supply
-------------------------------------------------

The converter's model and its bench, and the power-down work that put the logic on transistors
behind a supply switch, were read against the specification by a reviewer who had no part in
them. The reviewer ran the model bench at tt and ss_cold and the powerdown bench at tt, 85 C, and
applied mutations to scratch copies of the model. Each case below was shown that way.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The model notes gave an ss_cold column from a diagnostic run with the tt hold figures and
       an older bias generator, and said that the model rows stayed open at ss_cold, after the
       droop_hold deck had been mended and the rows met there.
     - Misreported figure
     - The notes give the figures of the model bench's own runs, and the README and datasheet
       those of the last whole run.
     - model at every corner in CI
   * - X2
     - The model's tests passed with kT/C doubled, with the vcmh capacitance replaced by the top
       plate's, with the settling residue's sign flipped and with its exponent halved.
     - Minor
     - Tests of kT/C with unequal capacitances, of the SNDR loss from kT/C alone, and of the
       shift of the second trial's thresholds by a known residue. Each of the four mutations
       now fails one test.
     - tests/test_model.py
   * - X3
     - agreement_lsb compares codes at the centres of 16 codes without noise, so an offset
       error under about 0.45 LSB, a swapped offset sign or noise in wrong units cannot move it.
       It checks the array's ratios and any error of half an LSB or more.
     - Minor
     - No fix. The locked row is met as its words say. The offset enters the model from the
       offset bench, whose own row holds the MSB threshold with the array attached to 0.5 LSB,
       and the noise terms are printed at each corner. The model notes say that the agreement
       is blind to noise and to small offsets.
     - offset, comparator_noise and model in CI
   * - X4
     - The logic supply switch was used only in the powerdown deck, whose row is a stretch row,
       so a header gated by en instead of its inverse, or a reset that ignored vdd_logic, passed
       every gating row.
     - Threatens a row
     - Every deck with the logic in d_cosim takes the logic's clock and reset through the
       switch, with 44 Mohm on vdd_logic for the logic's leakage at 27 C. A planted fault gates
       the header by en; code_error_typical caught it, because no word came and each of the
       16 levels counted as 256 LSB (CI's faults stage, and a run on a copy). Aimed at
       powerup_code_error_typical for a shorter run, it was not caught (every first word still
       exact, a run of the configuration alone at e8d1f88), so it is aimed at
       code_error_typical again; that has not been run since. The switch's drop under the
       logic's switching current is not in a committed bench, because the logic draws nothing
       in d_cosim.
     - levels at every corner; fault header_gate_on_en, aimed at code_error_typical
   * - X5
     - power_total left out the switch's gate capacitors and clock gate.
     - Minor
     - The power deck includes the switch through the logic's include.
     - power at tt
   * - X6
     - The logic include still said that kit buffers redrive the logic's outputs.
     - Minor
     - The comment names the AND gates that hold them.
     - none needed

Review of the degenerated tail copy
-----------------------------------

The comparator's copy of the generator's current into its tail mirror was degenerated so that the
preamplifier gain holds at the crossings of the specification's ranges. A reviewer who had no
part in the change read it against the specification and worked cases through it, with single
signoff sim runs and plain ngspice decks built from the same cells and corner libraries (those
decks reproduced signoff sim's comparator_dc at ff_hot exactly). Each case below was shown that
way, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss, 85 C, 1.08 V with fast passives, a crossing that the crossings configuration did
       not run, the gain was 7.75: the output level rose to 0.780 V with the tail at 0.883 V.
       With the degenerated copy the level is highest where the generator's current is high and
       the temperature is high, not slow and cold. At ss_hot the level sat about 20 mV below the
       same edge.
     - Threatens a row
     - The crossing is now in the crossings configuration (ss_hot_fast_passives). XRS of eight
       of the load's segments lowered the level by about 10% and gave a gain of 13.5 there and
       at least 11.0 at every locked corner and crossing, but the degenerated copy was then
       dropped (see below), and the 1:1 copy reads 0.87 there. The gain at the crossings is an
       open item.
     - comparator_dc at the five crossings in make crossings; crossing_preamp_gain in the open
       items
   * - T2
     - The tail now follows the generator's current only through a logarithm,
       d ln I_tail / d ln Iin = n UT / (I R + n UT), about 0.2 at tt, so most of the comparator's
       current is set inside the comparator. The review table and the notes did not say so.
     - Documentation
     - This entry. The degenerated copy was not kept, so the comparator takes the generator's
       current 1:1 through its cascoded copy, as before.
     - comparator_tail at every corner; droop and droop_hold at every corner
   * - T3
     - comparator_tail took the comparator's supply current less the diode's, which still
       counted the latch's and the inverters' leakage: 0.92% against 0.75% in the tail branch
       alone at ff_hot.
     - Misreported figure (on the safe side)
     - The bench sums the six tail units' drain currents, read from the devices. The fault was
       there with the 1:1 copy too, and the bench is kept with it.
     - comparator_tail at every corner, and its unit tests
   * - T4
     - The sizing script printed a source resistor of 648 kohm with its own segment length,
       while the netlist drew 624 kohm in the load's segments.
     - Documentation
     - None, because the degenerated copy was not kept and the script sizes the 1:1 copy.
     - none needed

The reviewer also checked, and found no fault in, the start-up of the tail after en (99% or more
of its final current at the first decision, 5 us after en, at every corner and crossing run), the
mismatch of XMBN against XMBD (about 1.2% sigma of tail current, against about 5.5% for the 1:1
copy), and the device-current probe (within 12 pA of a series source). No mismatch draw of XMBN
against XMBD was run at the crossings with the eight-segment XRS.

The degenerated copy was dropped after the review. Its whole CI run stopped the levels and
powerup decks at ff_hot on "timestep too small" at the Vcm buffer's wake-up release, lost one
mismatch sample of the levels deck to a time reversal in the Icarus shim, and read 188 nA in the
power-down row at 85 C against 76 nA with the 1:1 copy. The design notes give the figures.

Review of the second landing
----------------------------

A reviewer who had no part in the design read the landed comparator, bias generator, Vcm buffer,
sampler and their testbenches, and confirmed each case with operating points of the cells at the
corners and crossings and with single bench runs. A clean-clone CI with an empty HOME, the open
items and the crossings record were read or run beside it. The figures in the Fix column are
from signoff sim runs on the schematic blocks with the extracted cdac, one run each, unless a
whole run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The preamplifier's output level was its half of the tail current in an rhigh load, about
       twice the generator's VGS, while the pair's ceiling is vcmh plus its own VSG. The level
       ran from 0.33 to 0.88 V over the range, so at ss, 85 C, 1.08 V with fast passives the pair
       kept 36 mV and the gain was 1.0 (5.9 slow and cold with fast passives, 5.0 slow and hot).
     - Blocks the comparator over the specification's range
     - The loads meet at a common node that gates two 1/16 um NMOS sinks on the outputs, so the
       level is the sinks' VGS at half the tail current. The loads are 53.8 um segments and the
       30 fF kick capacitors are gone, trimmed against the memory trial at ff_hot_low_supply.
       The gain is at least 14.5 (ff_hot_low_supply) and the pair keeps at least 249 mV
       (ss_hot_fast_passives) at the three corners and five crossings.
     - preamp_gain and pair_headroom at every corner and crossing, comparator_timing at the
       crossings, in CI
   * - W2
     - At the lowest gain the latch's offset (about 10.8 mV sigma for its 1/0.26 um pair) reached
       the input almost undivided, 2.4 to 2.7 LSB, and no mismatch run was made at any crossing.
     - Blocks code_error over mismatch at a legal crossing
     - W1's fix. The comparator's offset sigma over eight seeds is 1.28 mV at ff_hot_low_supply,
       the crossing with the lowest gain, and 0.92 mV at tt.
     - comparator_offset_sigma over eight seeds at ff_hot_low_supply in the crossings
       configuration, in CI
   * - W3
     - tail_headroom (vdd - tail) passed while the pair had collapsed, and comparator_noise left
       the latch's noise out, which is harmless at a gain of 16 but not near 1.
     - Misreported figures
     - comparator_dc prints the tail less the output level, held to 150 mV by pair_headroom.
       comparator_noise adds the latch's input-referred noise from .noise of a frozen latch,
       divided by the preamplifier's gain, and says that it is an estimate that errs high.
     - comparator_dc and comparator_noise at every corner and crossing, in CI
   * - W4
     - The crossings record had gone stale: bias start-up marked missed after a later fix, no
       column for ss_hot_fast_passives, and no value of the sampled offset at any crossing.
     - Misreported figures
     - The crossings are a configuration in signoff/ that CI runs whole, with six crossings
       (ff_cold_low_supply was added after a review of the Vcm buffer), the first word after
       power-up at three levels and the comparator's offset over seeds. A figure with no value
       fails there. The record is rewritten from a run of that configuration.
     - signoff run signoff/crossings.toml in CI
   * - W5
     - CI took 3311 s on 8 cores. The planted array fault reran the whole model bench, 16 levels
       on transistors included, at every corner, and the levels deck took 429 s of CPU at tt.
     - Threatens every later landing
     - The array fault is aimed at code_error_typical, one levels run at tt (codes off by 2 LSB on
       a patched copy); the model's INL and DNL rows read the model bench, which also prints the
       offset run's figures for the sampled-offset row, so no block deck runs twice a corner. The
       drawn cdac and the crossings start on six cores when the converter reaches its faults.
       CI prints each stage's time and the three longest ngspice runs of each configuration
       against their time-outs. Cutting the levels deck's cost was tried one change at a time (design notes):
       a relative tolerance of 2e-4 with a breakpoint at each logic edge cut it by about 22% with
       every code unchanged at the three corners, but a tt mismatch sample then stopped, so the
       deck is unchanged.
     - the stage times and longest runs that .ci/run prints; README
   * - W6
     - On a machine with about four other simulations the levels deck did not finish within its
       20 minutes at ss_cold and in four of eight mismatch samples, so two locked rows had no
       value.
     - Threatens CI on a busy machine
     - The levels bench has 25 minutes, three times the deck's 409 to 434 s of CPU on a quiet
       machine at the three corners. A time-out stays a failure.
     - the longest runs against their time-outs, printed by .ci/run
   * - W7
     - The levels deck over eight seeds at ss_cold stopped in four seeds: three on "time reversal
       in Icarus Shim VPI" about 1.5 ns after a clock edge, one on "timestep too small" at
       8.36 us.
     - Threatens every co-simulated row
     - The reversal is the co-simulation's: d_cosim cuts a step back to the logic's answer to an
       edge, and a retried step that comes out shorter is accepted a few ps behind the logic. A
       breakpoint at each edge of the logic's clock and enable ends it, and it is now in every
       co-simulated deck. Seed 5 stopped as the Vcm buffer's wake-up latch released inside a
       step of 100 ns, and the same release stopped tt sample 7 at 3.34 us. That release is not
       tied to a clock edge, so every co-simulated deck first held its steps to 20 ns, and the
       levels deck then converted all eight seeds at ss_cold and all eight samples at tt with at
       most 1 LSB of error (signoff sim). After the Vcm buffer's devices grew, the droop deck
       stopped at the same release inside a 20 ns step at ff_hot, so the decks now hold their
       steps to 5 ns, as the buffer's own wake-up bench does; the levels deck's tt samples and
       the other co-simulated decks at the three corners then met their rows (design notes).
     - code_error_mismatch over the eight tt samples, in CI; make levels-seeds and its record in
       the crossings notes

Review of the Vcm buffer's tail boost
-------------------------------------

The Vcm buffer's tail gained a stack of weak-inversion devices gated from the reference divider,
so that it holds where the generator's current is lowest, and its wake-up stage was lengthened
and skewed. A reviewer who had no part in the change read it against the specification and ran
single signoff sim runs and plain ngspice decks in a clone, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At ff, -20 C with wcs passives, a crossing that the configuration did not run,
       vcm_recovery read 12.2 mV at 1.08 V and 12.0 mV at 1.32 V. The boost on the 0.15 x vref
       tap gave only 2.5 nA there, and the generator's current is low.
     - A project row missed at a legal point of the range
     - The stack and its copies in the wake-up hold moved to the 0.2 x vref tap. vcm_recovery
       reads 3.0 mV at ff_cold_low_supply and at most 7.9 mV (ss_cold) at every corner and
       crossing, and buffer_ua is 0.355 uA at tt.
     - vcm_recovery at ff_cold_low_supply, a crossing in CI
   * - U2
     - A wake-up hold that never lets go (the flag device's gate on vss) passed every Vcm row,
       because the wake-up stage then holds vcm itself. Only power_total caught it, by 0.8 nW.
     - A row passes while the block has failed
     - vcm_wake reads the hold node at 20 us, and vcm_wake_release holds it released. The
       planted fault wake_hold_never_released is caught by that row.
     - vcm_wake_release at every corner and crossing; the planted fault
   * - U3
     - Over eight kit mismatch seeds (plain ngspice, the cell on the 0.15 x vref tap) vcm_wake read
       13.6 mV at ff_cold_high_supply and 13.7 mV at ss_hot_fast_passives, and vcm_level 11.9 and
       13.8 mV. The main pair and its loads give about 7 mV of input-referred sigma.
     - Rows met only without mismatch. The error is common to vtop and vcmh at the comparator,
       and no run has shown it in a code.
     - The main pair went from 2/1 to 4/2 um and the load and its copies (sink bias, output
       source, hold diode) from 0.5/0.5 to 1/1 um fingers, four times the area at the same W/L.
       On the 0.2 x vref tap, signoff sim over the eight seeds read vcm_wake at most 6.3 mV and
       vcm_level at most 6.8 mV at ff_cold_high_supply, and 9.4 and 5.4 mV at
       ss_hot_fast_passives (9.8 and 13.2 mV, 11.1 and 11.0 mV before).
     - vcm_recovery_mismatch, vcm_wake_mismatch and vcm_level_mismatch over eight seeds at both
       crossings, in the crossings configuration in CI

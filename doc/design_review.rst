Design review
=============

The plan was reviewed before design work, and again before releases 2, 4, 5 and 6, by reviewers who had no part in it (Design review of the architecture, Review of the release 2 changes, Review of the release 4 and 5 changes, Review of the release 5 and 6 changes, Review of the release 6 and 7 changes). Each of their findings is a row below, numbered as in those records, followed by the faults that the builds themselves found. A row gives the failing case, its severity, the fix or the reason for none, and the run that covers it with its result.

Unless a row names another run, its result comes from the CI run of release 5 (``.ci/run`` in a clean clone with an empty HOME, commit b973acb, 2026-12-25), in which the eight drawn cells are simulated from their extracted layout under the SPICE level above. The rows of release 6 (29 to 33) and the builds' findings of release 6 name the CI run at commit 5135008 (2026-12-25), in which every deck of the whole transmitter simulates the drawn macro's own extraction. Carrier and tone frequencies that place a signal in the band are converged readings, extrapolated from runs at 80 and 160 points a carrier cycle. Every other frequency is read at 40 points a cycle, where gear integration reads the carrier 1.4 to 2.1 MHz low (Step rule and integration bias).

Findings of the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covering run and result
   * - 1
     - With R_tank of 1.1 kOhm and 7.32 pF the envelope cannot rise from 10% to 90% in under about 35 ns on the tail alone.
     - serious
     - The rise rests on the boost, which adds (2/pi) I_b to the drive limit while it lasts.
     - rise_time row at every corner, bands 0 and 15, first edge after 2 us of idle: worst 10.85, 21.92 and 6.61 ns at tt, ss_cold and ff_hot, the slowest on band 15 after the idle at ss_cold, and 11.25 ns over the 20 mismatch samples at tt.
   * - 2
     - At cap bcs the largest capacitance reached only about 414 MHz, so 404 MHz was missed.
     - serious
     - Range sized at the binding corners with 4.8 pF fixed cap_cmim, a four-bit bank of 0.18 pF steps and the varactor.
     - tuning_low and tuning_high rows: the range holding 416 MHz reaches down to 386.6 MHz at ff_hot and up to 436.5 MHz at ss_cold, read at 40 points a cycle.
   * - 3
     - With the varactor gates on the tank common mode the inversion step needs vtune near 1.0 V at ss_cold, above the vtune range.
     - serious
     - Gates coupled through cap_cmim and biased from vss through rppd, with Rtp and Rtn resting them at 0.70 of their pin.
     - varactor configuration (swing row) and the tuning rows at vtune ends and midpoint of every band: swing 0.321, 0.323 and 0.302 pF at tt, ss_cold and ff_hot against 0.26 pF.
   * - 4
     - On a falling data edge kick lifts the boost gate above vdd while its drain sits near the common mode.
     - serious
     - Clamp PMOS on hold, which leads kick on both edges because kick is driven from hold. The mirror boost of release 2 lifts no gate above vdd.
     - gate_oxide row at ff_hot (stress bench, bands 0 and 15, both edges after idle): 1.433 V at ff_hot, boost gate to drain, against 1.65 V.
   * - 5
     - Bank switch nodes tied to vss lose gate drive after the idle, and off nodes swing below vss at ff_hot.
     - serious
     - A series NMOS between the unit's two cap_cmim with pull-downs to vss, and the off nodes held on their own pin through 200 kOhm rppd.
     - edges bench at band 15 after idle at ss_cold and the tuning amplitude at band 0 at ff_hot: the rise at ss_cold on band 15 after the idle is 21.92 ns, and the amplitude at ff_hot over every band and vtune point 423 to 580 mV.
   * - 6
     - A current step into one node gives only half of it as a differential kick.
     - moderate
     - The boost is set by a mirror ratio, and its charge is the figure held (12.5 to 25 pC). The plan's 2 mA peak is not met at ss_cold (about 1.2 mA into the core's pair), and the rise holds without it.
     - boost configuration (charge per edge): 13.81, 17.21 and 21.95 pC at ss_cold, tt and ff_hot, with peaks of 1.26, 1.80 and 2.49 mA in the model bench's drive deck.
   * - 7
     - 20 uA pulling a wide tail's gate node gives 3 to 4.5 ns or more of turn-on.
     - moderate
     - One row of 1 um / 0.3 um fingers, 28 for the tail and 2 for the reference, with the gate node kept short.
     - tail_mirror configuration (time to 90%, 4.5 ns or less): 3.63, 4.14 and 3.22 ns at tt, ss_cold and ff_hot.
   * - 8
     - With data low the tail, the boost and the drivers' output devices hold the full supply.
     - moderate
     - Budget moved to those blocks, the drivers' off output devices stacked, the new NOR and fsk stages of data_driver included.
     - standby_current row at ff_hot, bands 0 and 15: 0.40 to 0.66 uA at ff_hot over both bands.
   * - 9
     - The whole sign-off run is about 14 times the PRBS7 run.
     - moderate
     - Each bench takes the step that its figures need, and the mismatch samples run a paced deck of their own (finding 28).
     - CI time in the README (Simulation time): 31.4 minutes and 196.5 core-minutes in the final CI run at b50b271, 35.8 minutes and 222.7 core-minutes at 5135008 with the same circuits (37.2 minutes and 196.1 core-minutes in release 5), over the specification's 30 minutes and the 90 core-minutes of the architecture. Listed in signoff/pending (ci_core_minutes).
   * - 10
     - A boost limiter on the tail reference is pulled to vdd in every zero and misses the first half of its pulse.
     - serious
     - Candidate dropped. The boost draws nothing from the tail reference.
     - rise_time row at ss_cold, band 15 after idle (row 1).
   * - 11
     - A diode-mirror boost without a resistor has no defined pulse length.
     - serious
     - The rppd stays in the diode branch, with a leak across the diode and a drain rppd.
     - boost configuration at the corners (row 6) and the crossings of release 2 (Crossing runs).
   * - 12
     - The varactor's rfmode=1 loss depends on how the device is split into instances.
     - serious
     - 18 two-finger devices a half, each in its own tapped well, rfmode=1 in the schematic, so the rows simulate the split that is drawn. The core, switch, bank and boost stay at rfmode=0, since their worst rfmode=1 loss is small (24 uS for the core as one instance).
     - Varactor RF bench outside CI (release 2, ``signoff sim``): loss at ss_cold of 121 to 164 uS as one instance and 12 to 88 uS as drawn over the vtune range. The least amplitude is held in CI by the tuning and amplitude_mismatch rows (row 5 and Findings of the builds).
   * - 13
     - Extracted RF devices simulated finger by finger multiply every tank bench's time.
     - serious
     - The models configuration simulates the project's own extraction with the fingers merged back into the schematic's devices (``layout/merge_fingers.py``).
     - signoff checks that each merged netlist matches its schematic and holds at least half of Magic's capacitance, in every CI run.
   * - 14
     - A capacitance-only extraction hides the loop's series resistance, 37 uS for every 0.1 Ohm.
     - serious
     - Loop wiring budgeted at 0.15 Ohm and counted in squares (about 0.08 to 0.10 Ohm). The fixture carries the undrawn pad trunks (13.7 mOhm a pin).
     - tuning bench with the fixture's trunks at ss_cold (row 5).
   * - 15
     - A count of zero crossings per bit cannot separate tones 1.6 MHz apart in a 250 ns bit.
     - serious
     - Each bit's frequency is a least-squares period over its interpolated crossings after its first 25 ns, sliced against the middle of the run's own bit frequencies (``outrun_tank/fsk.py``).
     - Demodulator tests (tones at 416.5 and 414.9 MHz, a factor of two and swapped tones caught, bad records failing) and the fsk_bit_errors row: the 26 tests of the demodulator and its stimulus pass, and PRBS5 decodes with 0 errors at every corner.
   * - 16
     - A search that puts the unswitched tone at 416 MHz centres the FSK spectrum on 415 MHz, and its 99% width reaches below 413 MHz.
     - serious
     - The fsk bench tunes the middle of the two tones to within 0.4 MHz of 416 MHz on the converged reading, and fsk_band_low and fsk_band_high hold that middle less and plus half the 99% width of continuous-phase FSK at the measured deviation.
     - fsk_band_low and fsk_band_high rows, with the chosen band and vtune printed: 413.88 to 418.63, 413.46 to 418.42 and 413.95 to 418.51 MHz at tt, ss_cold and ff_hot, at band 5 and 0.628 V, band 3 and 0.564 V, and band 8 and 0.589 V.
   * - 17
     - A 1% tolerance on the step rule lets the carrier move by 4 MHz.
     - serious
     - Frequencies may move by 0.05 MHz at most between runs with and without a ceiling, and the integrator's bias is measured against 160 points a cycle.
     - Step rule and integration bias (below).
   * - 18
     - A search window and a spread bound together let a carrier that relaxes from one side reach past 419 MHz.
     - serious
     - The search centres the middle of the carrier's range, and carrier_low and carrier_high hold its ends inside the band.
     - carrier_search, carrier_low and carrier_high rows (finding 24).
   * - 19
     - fsk_unit's off nodes left at vss would forward-bias on an OOK one at ff_hot and make the deviation follow the amplitude.
     - serious
     - The unit's off plates are held on their own pin through 200 kOhm rppd (0.5 um by 390 um, seven bars), the bank's own hold cell, as the bank's units are. A first cut drew 400 kOhm and went back to 200 kOhm (design failures, fsk_unit sized on the schematic).
     - fsk_unit block bench at the corners and crossings, lowest off-plate voltage and the step at both amplitude ends: the off plates' lowest voltage on the 1125 mV overshoot is -0.155, -0.166 and -0.140 V at tt, ss_cold and ff_hot, the step 69.0, 77.8 and 60.2 fF moves by under 0.1 fF between 300 and 1125 mV, and the deviation on the macro is 1.004, 1.140 and 0.864 MHz.
   * - 20
     - The model's start depends on the length of the zero before the edge.
     - minor
     - The start is simulated after one zero, six zeros and 2 us of idle, and the model is compared after a single zero too.
     - model bench, rise_error_single_zero_pct (not a row): 6.42, 17.31 and 2.93% at tt, ss_cold and ff_hot. The miss at ss_cold is analysed in the design failures (Envelope model after a single zero).
   * - 21
     - A smaller varactor bias resistor cannot settle the gates before the carrier window opens.
     - minor
     - The gate bias is the Rtp/Rtn ratio to 150 kOhm, whose rest point holds at every vtune.
     - amplitude_mismatch and carrier rows at the tuned vtune of each corner.
   * - 22
     - The FSK power estimate left out that the tail and reference run all the time.
     - minor
     - Estimate corrected to about 470 uW.
     - fsk_power row at tt: 371.1 uW at tt (293.6 and 453.0 uW at ss_cold and ff_hot, not rows).
   * - 23
     - The FSK start was timed from data, which is low when mode rises.
     - minor
     - Timed from mode at 10% to the envelope at 90%.
     - fsk_start row at every corner: 8.24, 13.29 and 5.73 ns at tt, ss_cold and ff_hot.
   * - 24
     - 160 points a cycle still reads a tank 0.2 MHz low, so it cannot be checked against 320 points to 0.05 MHz.
     - serious
     - Frequencies that place a signal in the band are extrapolated as f160 + (f160 - f80) / 3 over groups paired by start time (``outrun_tank/converged.py``).
     - Check against 320 points a cycle at every corner (Converged readings): every row figure within 0.031 MHz and every group within 0.050 MHz at all three corners.
   * - 25
     - No single step serves the FSK PRBS5 run: at 40 points both tones read low by more than the deviation, and 160 points is too slow.
     - serious
     - PRBS5 runs at 40 points, sliced against its own bit frequencies. The tones' place comes from one converged run of a short pattern.
     - fsk bench at every corner (rows 15 and 16).
   * - 26
     - A boost charge set by a reference has no reference on the first edge after the idle.
     - serious
     - A charge set from a level that forms during the kick edge, moved to release 7 (finding 32). Not built in release 6.
     - Listed in signoff/pending (carrier_spread, for release 7).
   * - 27
     - On converged readings the carrier spread misses at tt as well as at ff_hot.
     - serious
     - The boost sized against the converged spread, moved to release 7 (finding 32). Not built in release 6.
     - carrier_spread row on the converged reading in the CI run at 5135008: 2.94, 2.05 and 4.59 MHz at tt, ss_cold and ff_hot, missed at ff_hot (2.92, 2.04 and 4.56 MHz at 160 points alone); in release 5 3.0009, 2.14 and 4.67 MHz, missed at tt and ff_hot.
   * - 28
     - Release 5 adds about 30 core-minutes to a CI run already over 90.
     - moderate
     - The searches run at 40 points with one converged run at the chosen setting, and the mismatch samples run edges_mismatch, the edges stimulus with the step paced through the idle.
     - edges_mismatch at tt without samples (``signoff sim``, 2026-12-25) against the edges bench of the CI run: every rise within 0.47%, the slowest 10.833 against 10.853 ns. The first fall after the 400 ns one at band 15 moves from 1.81 to 2.17 ns, a figure that the mismatch row does not read. The same comparison on the circuit of release 4 gave 0.46%. CI time: the mismatch samples took 113 s each against 211 s for the edges bench at tt in the same run, but the whole run still took 37.2 minutes (row 9).
   * - 29
     - The command benches and the deck benches would build the SPICE top over the leaves' extractions, and the kit's standard-cell netlist, included ahead of the cells, would shadow an extracted buffer, so no figure would hold the wiring between the leaves.
     - serious
     - The models configuration lists ook_tx with its layout and its own merged extraction, the command benches list ook_tx and sg13g2_buf_2, the buffers take the kit's layout, extracted, and the standard-cell netlist left the includes. The stress post finds the boost under the flat macro's names.
     - Two ``signoff sim`` runs at tt (standby at ff_hot and prbs, 2026-12-25): in both, ``cells.spice`` defines ook_tx first as the project's extraction and sg13g2_buf_2 as Magic's; the deck bench's run deck holds no other ook_tx and the command bench's log reads "redefinition of .subckt ook_tx, ignored" for the SPICE top included after the cells. The CI run at 5135008 names no cell simulated from its SPICE netlist, and gate_oxide reads 1.433 V at ff_hot on the flat names.
   * - 30
     - The planted circuit faults rebuilt only their leaf and patched only the level above, so they would run on the clean macro and count as no catch.
     - serious
     - Every circuit fault's build remakes the macro's layout and its merged extraction after the leaf, and clamp_on_kick patches ``layout/ook_tx.tcl`` as well as ``spice/ook_tx.spice``.
     - CI run at 5135008, on the rebuilt macro: gate_resistor_to_vss caught (741.96 uA), clamp_on_kick_rise caught (rise 55.41, 77.83 and 36.55 ns), kick_from_data caught (model rise 93.30, 129.02 and 84.01 ns), clamp_on_kick a listed miss (1.599 V against 1.65 V) for the reason it had in release 5, the macro's own fault rail_to_both_buses caught by LVS.
   * - 31
     - The 0.15 Ohm loop budget was looser than the amplitude margin, and the fixture carried only the pad trunks.
     - serious
     - The loop is counted in squares and cuts (pad trunks, TopMetal2 buses, via fields, TopMetal1 covers and the bank's straps, each weighted by the square of its share of the tank current at band 15) at 39.6 mOhm a side, 79.1 mOhm for the loop, within 0.10 Ohm, and each trunk resistor of the fixture carries its side. The high corner of the kit's sheet and via resistances gives 54.9 mOhm a side, 0.110 Ohm for the loop.
     - amplitude_mismatch row in the CI run at 5135008: 302.2 to 371.7 mV over the 20 samples at ss_cold (mean 338.8 mV, sigma 16.3 mV), against 312.5 mV lowest on the pad trunks alone in release 5. The row holds with 2.2 mV of margin.
   * - 32
     - Release 7's boost had no charge target that closes the carrier spread.
     - serious
     - Release 7 holds the charge at ff_hot within about 1.1 times that at ss_cold. Not built in release 6.
     - Belongs to release 7. The spread stays in signoff/pending (4.59 MHz at ff_hot in the CI run at 5135008).
   * - 33
     - Running decks side by side cuts wall time and not CPU, and the plan's sum of core-minutes was about 90 short of the measured run.
     - moderate
     - The fsk bench starts PRBS5 beside its converged tones, the model bench runs its block decks four at a time, the prbs bench runs its converged pair side by side and PRBS7 beside it, and the README keeps a table of each bench's time from a whole run. Pacing the PRBS5 idle moved the tones' amplitude step by 12% and was not kept (design failures, PRBS5 deck paced through its idle).
     - README, Simulation time: the final CI run at b50b271 took 31.4 minutes and 196.5 core-minutes, and the run at 5135008, with the same circuits and the same value in every row, 35.8 minutes and 222.7 core-minutes. Against release 5 the fsk bench's wall time fell from 723 to 779 s to 509 to 541 s and the model bench's from 265 to 368 s to 182 to 293 s, but the run stays over 30 minutes: the cores were busy for 78% of it, and the fsk bench, whose rows come last, starts 957 s in and runs its three PRBS5 decks alone for its last 317 s. Listed in signoff/pending (ci_core_minutes).

The review records also name cases to run outside CI: power-up with data held high and low, an open bias input, and the crossings of the ranges. They are covered under Crossing runs and Power-up and an open bias input.

Findings of the builds
----------------------

These were found in the simulations, layouts and CI runs of releases 1 to 5. Where a later release changed a row, the row gives the present state, and the design failures hold the history.

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 34

   * - Failing case
     - Severity
     - Fix or reason
     - Covering run and result
   * - No configuration judged the extracted layout, so the binding rows could pass on schematics alone and a DRC or LVS error would not fail CI.
     - serious
     - Every cell is drawn and has a configuration of kind analog with DRC, LVS and one block row, and the models configuration simulates every cell from its extraction.
     - Every configuration in CI: eight cells clean in DRC and matched in LVS, and every row of the models configuration on their extraction.
   * - Off bank nodes held from the complement of the band bit would reach about 1.7 V against an off switch's gate, and no row measured oxide voltage.
     - serious
     - Off nodes follow their own pin through rppd. The stress bench measures the largest gate-oxide voltage of every transistor of the simulated netlist.
     - gate_oxide row at ff_hot (finding 4).
   * - The varactor gates, coupled to the pins, followed the tank common mode after each rising edge and recovered slowly behind 150 kOhm, so the carrier drifted by 6.2 MHz at ss_cold over PRBS7 in release 3.
     - serious
     - Rtp and Rtn, 64 kOhm from each pin to its own varactor gates, rest the gates where the coupling puts them on an edge.
     - carrier_spread row (finding 27). The common mode's overshoot and settling are printed by the edges bench: overshoot 152 to 166, 150 to 182 and 102 to 130 mV and settling 19.3 to 24.4, 19.7 to 25.8 and 27.9 to 33.9 ns at tt, ss_cold and ff_hot.
   * - The main function was judged at band 7 with vtune at vdd/2, where the carrier lay outside the band at two corners.
     - serious
     - The prbs bench tunes the carrier to 416 MHz at its own corner before PRBS7 (finding 18).
     - prbs bench at every corner in the CI run at 5135008: 0 errors at band 5 and 0.600 V, band 3 and 0.589 V, and band 8 and 0.486 V, with 17.82, 13.72 and 22.59 pJ a bit.
   * - The carrier spread at the tuned setting stays over 3 MHz at ff_hot (and, in release 5, on converged readings at tt), because the carrier climbs inside each one while the envelope settles from the boost's overshoot, in the core pair's own capacitance.
     - serious
     - None kept after four attempts of release 4 and three of release 3 (design failures, Carrier spread at the tuned setting). A smaller boost meets ff_hot but breaks the rise at ss_cold. Release 7 takes it up (findings 26, 27 and 32).
     - carrier_spread row in the CI run at 5135008: 2.94, 2.05 and 4.59 MHz at tt, ss_cold and ff_hot, missed at ff_hot (3.0009, 2.14 and 4.67 MHz in release 5, missed at tt and ff_hot). Listed in signoff/pending.
   * - The core's small-signal negative conductance is under the 3.5 mS that a loop gain of 3.5 asks, because the tail gives only about 220 uA at ss_cold with 0.19 V of headroom and the pairs' gm/Id is capped at 85 C.
     - moderate
     - None kept after three attempts (design failures, Core loop gain under its budget). The rise that the budget serves is met.
     - osc_core configuration (negative_conductance row): 2.77, 2.55 and 2.63 mS at tt, ss_cold and ff_hot. Listed in signoff/pending.
   * - The model's rise was 16 to 28% short of the transistors' after the idle, because it took no account of the common mode charging before the NMOS pair conducts.
     - moderate
     - The model takes the NMOS pair's share of the current from a block simulation of the tank cells after one zero, six zeros and the idle.
     - model_rise_agreement row: 4.75, 1.94 and 2.17% at tt, ss_cold and ff_hot in the CI run at 5135008 (5.37, 4.80 and 2.05% in release 5). kick_from_data fault (Planted faults).
   * - The lowest amplitude lay about two standard deviations of mismatch above 300 mV.
     - moderate
     - Tail at 28 fingers, 14 times the reference, split evenly about the reference pair.
     - amplitude_mismatch row, 20 samples at ss_cold, band 15, vtune high: 312.5 to 383.3 mV, mean 349.7 mV, sigma 16.7 mV.
   * - The varactor's loss on the default model is 2.6 to 3.5 uS, and 139 to 204 uS under rfmode=1 as one instance.
     - serious
     - Settled on the varactor RF bench (finding 12). The extracted bank adds 56 to 60 uS with every unit off and the varactor 84 to 88 uS at its midpoint at ss_cold, both above their shares of the loss budget, and the amplitude rows hold with them.
     - tuning and amplitude_mismatch rows (row above).
   * - fsk_unit's on Q is 27 to 33, under the bank units' 60, and the unit adds about 12.5 uS across the tank when off. At 416 MHz the extracted hold rppd behaves as an RC line whose ends show about 15 uS to vss whatever its length, and the bank's holds probably lose the same way.
     - moderate
     - None. The unit's standing loss is about 1% of the tank's conductance. A hold switched from an inverted fsk would see about 1.68 V of gate oxide at the ff_hot overshoot.
     - fsk_unit block bench (cap_step row and its printed Q and loss) and the amplitude rows with the unit on the tank: on unit Q 30.6, 33.0 and 27.1 and off loss 12.5, 12.1 and 12.8 to 13.7 uS at tt, ss_cold and ff_hot; the lowest amplitude_mismatch sample is 312.5 mV against 320.0 mV in release 4.
   * - The fsk_unit schematic's lumped rppd hides the plate wiring (about 12 fF between the plates), so the schematic reads the step 8 to 9 fF high and misses the row's 84.4 fF at ss_cold.
     - minor
     - The models configuration and the unit's own configuration simulate the extracted unit.
     - cap_step row on the extracted unit (finding 19).
   * - The step pacer held no step at 15 and 30 ps, because its swing grows as the cube of its period over the step.
     - moderate
     - The period is scaled with the step in the converged decks (design failures, Step pacer at the converged steps).
     - Check against 320 points a cycle (finding 24).
   * - The model rises late after a single zero at ss_cold (16.4% in release 4), because its boost current comes from a deck in which the boost fires into a held pair, smaller than in the tank, and after one zero the charged common mode lets the pair steer all of it.
     - minor
     - Explained and not mended (design failures, Envelope model after a single zero). Taking the boost from the tank on every edge made the locked first edge 22% short.
     - model bench, rise_error_single_zero_pct (finding 20).
   * - The planted fault clamp_on_kick no longer moves the gate-oxide row, because the mirror boost lifts no gate above vdd.
     - minor
     - Kept as a listed miss, with the same slip aimed at the rise row as well.
     - Planted faults.
   * - The tuning bench stopped on two settings at tt with 'timestep too small' at the thermal node of a bank rppd.
     - minor
     - A teraohm from every node to ground in the tuning and model tank decks.
     - tuning rows at every corner, all 48 settings (finding 2).
   * - The leaf schematics of release 1 were typed out by a script and showed no topology.
     - moderate
     - Every leaf is drawn by hand in xschem with wires, and the script is gone.
     - CI builds every netlist from the drawn schematics in a clean clone.
   * - The tank switch's gate bar lay inside its substrate ring, so the level above could not reach swb without crossing vss.
     - moderate
     - The ring's top side is drawn without contacts, and the bar rises over it to a Via1 and a Metal2 pad (design failures, tank_switch's gate out of reach of the macro).
     - tank_switch configuration: DRC and LVS clean, on resistance 81.57 Ohm at ss_cold against 81.6 Ohm before.
   * - signoff refuses a configuration of kind analog whose one binding row is the layout's area.
     - minor
     - The macro's configuration also holds the standby row on Magic's own extraction of the whole macro.
     - ook_tx configuration in the CI run at 5135008: SIGNOFF PASS, area 81,055 um2, standby 0.66 uA at ff_hot.
   * - The model's tank decks kept the pad trunks alone when the fixture took the whole loop wiring.
     - minor
     - The four decks carry the fixture's 39.6 mOhm a side.
     - model_rise_agreement in the CI run at 5135008: 4.75, 1.94 and 2.17% at tt, ss_cold and ff_hot.
   * - The tones' amplitude step is not converged at 40 points a cycle: it moves by 12% of its value between 55 and 60 ps.
     - minor
     - The PRBS5 deck keeps its 60 ps ceiling, and the figure is read on it as before. The step is 0.43 to 0.86% against the 5% row.
     - fsk_amplitude_match row; ``signoff sim`` of the fsk bench at tt with the 55 ps and 60 ps decks (design failures, PRBS5 deck paced through its idle).
   * - Merged devices carry ng fingers, and the kit's model divides the gate fringe by ng, so carrier figures read higher than one device a finger.
     - moderate
     - Stated in the datasheet and README.
     - None; one device a finger not simulated.

Step rule and integration bias
------------------------------

Each transient bench keeps 40 points a carrier cycle or more wherever the tank runs or collapses. A bench with a long idle sets a 1 ns ceiling and holds the step near a requested value with the step pacer (``benches/pacer.spice``), two 1 fF nodes driven with a periodic piecewise-cubic voltage whose third derivative sets gear's error control, inside a window given by a PWL source. In release 4 every figure of every paced bench was compared at every corner with its 60 ps ceiling (``signoff sim`` runs of 2026-12-24): the standby, stress and model drive decks moved no figure by more than 1% or 0.1 ns and no frequency by more than 0.05 MHz, and took the pacer. The edges deck paced at 55 ps kept every rise within 0.4% at tt but moved the first fall after the 400 ns one (1.784 to 2.133 ns at tt), so the corners keep the 60 ps ceiling and only the mismatch samples take the paced deck (finding 28). A tighter error control alone let the step grow to hundreds of picoseconds while the tank was small, and a sinusoidal pacer cost more time than the ceiling.

The integrator's bias on the steady carrier was measured at band 7 with vtune at vdd/2 against 160 points a cycle (``budget/integration.spice``, 2026-12-24): 40 points reads the carrier 2.065, 1.404 and 1.620 MHz low and the amplitude 1.91, 1.80 and 1.65% low at tt, ss_cold and ff_hot. This is why every figure that places a signal in the band is read on converged steps from release 5 on.

Converged readings
------------------

The carrier and tone figures are extrapolated from 80 and 160 points a cycle. The extrapolation was checked once at every corner against a run at 320 points a cycle of the same extremes pattern at the setting that the prbs bench chose, with ``budget/run.sh converged_check`` (the carrier check bench, ``python3 -m outrun_tank.prbs_bench --check``).

.. list-table::
   :header-rows: 1

   * - Corner and setting
     - low, high and middle, extrapolated (MHz)
     - the same at 320 points (MHz)
     - largest difference of the three (MHz)
     - largest difference of one group (MHz)
     - groups
   * - tt, band 5, vtune 0.611 V
     - 414.72, 417.72, 416.22
     - 414.69, 417.70, 416.19
     - 0.029
     - 0.050
     - 187
   * - ss_cold, band 3, vtune 0.598 V
     - 415.23, 417.35, 416.29
     - 415.23, 417.35, 416.29
     - 0.006
     - 0.009
     - 198
   * - ff_hot, band 8, vtune 0.515 V
     - 413.71, 418.38, 416.05
     - 413.68, 418.39, 416.04
     - 0.030
     - 0.047
     - 192

The tt run was made on the circuits and benches of commit b973acb (``signoff sim`` of the carrier check on a copy of the models configuration, 2026-12-25) and chose the setting of the CI run. The ss_cold and ff_hot runs were made earlier the same day, at commit bc55634, before the fixture's teraohm shunt (design failures, Search deck stopped at tt with the drawn data_driver), where the search chose settings within 0.001 V of the CI run's; the tt run of that batch stopped on the deck fault that the shunt mends. Every row figure agrees with 320 points within 0.031 MHz and every single group within 0.050 MHz. The 320-point run itself reads low by gear's error, about 0.05 MHz by the estimate of finding 24, which is the size of the differences found. The fsk bench's tones were checked the same way at tt only, during its design, with data_driver and fsk_unit on their schematics: the settled tones of a 320-point run read 0.048 and 0.050 MHz below the extrapolated ones.

Crossing runs
-------------

Every block bench was run once outside CI at the crossings of the specification's ranges with ``signoff sim`` on copies of the cells' configurations, and the edges bench of the whole macro the same way. The release 2 runs were made on the cells of release 2.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (release 2)
     - ss, 0 C, 1.08 V, res and cap bcs
     - ff, 85 C, 1.08 V, res and cap bcs
     - ff, 85 C, 1.32 V, res and cap wcs
   * - boost: peak (mA), charge (pC), time above 520 uA (ns)
     - 1.42, 11.9, 9.7
     - 1.82, 17.5, 12.1
     - 2.10, 25.4, 15.9
   * - tail: current (uA), time to 90% (ns)
     - 216, 3.96
     - 260, 3.34
     - 291, 3.07
   * - core: negative conductance (mS)
     - 2.42
     - 2.29
     - 2.48
   * - switch: on resistance (Ohm)
     - 81.6
     - 27.9
     - 11.8
   * - bank: MSB unit Q, LSB step (pF)
     - 131, 0.147
     - 123, 0.148
     - 120, 0.187
   * - varactor: swing (pF)
     - 0.319
     - 0.317
     - 0.358
   * - macro, edges bench: worst rise (ns), worst fall (ns), largest envelope over steady
     - 16.6, 1.78, 1.17
     - 9.5, 1.19, 1.32
     - 8.9, 2.02, 1.51

At the fast crossing with wcs passives the boost charge (25.4 pC) is just over the boost row's 25 pC and the largest envelope (1.507) just over the overshoot row's 1.5. Neither crossing is a row, and both stay listed in signoff/pending (crossings); they have not been rerun on the circuit of release 4 or 5.

fsk_unit's block bench was run at the two crossings that the release 5 plan names, extracted (``signoff sim`` of the fsk_unit configuration with ``--corner ss_cold --at temp=85`` and ``--corner ff_hot --at temp=0``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Case
     - capacitance step (fF)
     - deviation (MHz)
     - off plate lowest (V)
     - on unit Q
   * - ss devices, 85 C, 1.08 V, wcs passives
     - 77.8
     - 1.11
     - -0.165
     - 32.4
   * - ff devices, 0 C, 1.32 V, bcs passives
     - 60.2
     - 0.86
     - -0.143
     - 27.3

Both stay inside the cap_step row's 56.3 to 84.4 fF. The step moves by under 0.1 fF between 300 and 1125 mV of swing.

The crossings were run again on the drawn macro of release 6, outside CI, with ``budget/run.sh`` (``crossing_ss``, ``crossing_ff_cold``, ``crossing_ff_wcs``, ``crossing_amplitude`` and the three ``crossing_boost`` runs, 2026-12-25, on the circuit of commit c867591): ``signoff sim`` of copies of the models and boost configurations at the corner named with ``--at temp=``, or at a corner of ff devices, 1.32 V and 85 C with wcs passives that ``budget/crossings.toml`` adds. Each prbs and fsk bench searched its own band and vtune at the crossing. The fsk bench at the ss crossing hung in its search on the first attempt and was run again after the search was mended (design failures, FSK search that never ended at the ss crossing).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (release 6, drawn macro)
     - ss, 85 C, 1.08 V, res and cap wcs
     - ff, 0 C, 1.32 V, res and cap bcs
     - ff, 85 C, 1.32 V, res and cap wcs
   * - edges: worst rise, worst fall (ns), largest envelope over steady
     - 19.03, 2.06, 1.248
     - 6.65, 1.57, 1.334
     - 8.98, 2.24, 1.480
   * - edges: steady amplitude, band 0 and band 15 (mV)
     - 466.0, 331.6
     - 563.3, 462.5
     - 481.2, 379.2
   * - prbs: tuned band and vtune, bit errors, eye height (%)
     - band 3, 0.467 V, 0, 100.03
     - band 8, 0.591 V, 0, 99.98
     - band 1, 0.536 V, 0, 100.01
   * - prbs: converged carrier low to high, spread (MHz)
     - 415.52 to 416.47, 0.95
     - 414.30 to 418.08, 3.78 (over 3)
     - 413.63 to 418.63, 5.00 (over 3)
   * - prbs: energy per bit (pJ), stretch at tt only
     - 15.00
     - 21.31
     - 23.79
   * - amplitude over 20 mismatch samples, band 15, vtune high (mV)
     - 314.6 to 370.8
     - 
     - 
   * - stress: largest gate-oxide voltage (V)
     - 1.182
     - 1.429
     - 1.433
   * - boost: peak (mA), charge (pC), time above twice the tail (ns)
     - 1.33, 17.17, 13.7
     - 2.40, 18.23, 10.8
     - 2.11, 25.18 (over 25), 15.7
   * - fsk: bit errors, deviation (MHz), band edges (MHz), start (ns)
     - 0, 1.135, 413.57 to 418.52, 12.68
     - 0, 0.867, 413.68 to 418.23, 5.78
     - 0, 1.122, 413.75 to 418.68, 6.64

The overshoot at the ff crossing with wcs passives is now 1.480, under the 1.5 that release 2 missed there. The boost charge there is still 25.18 pC, over the boost row's 25 pC, and the carrier spread misses 3 MHz at both ff crossings (3.78 and 5.00 MHz) as it does at ff_hot, since the spread follows the boost's charge (release 7). These stay in signoff/pending (crossings). Every row of the specification holds at the three crossings, the energy per bit aside, which is a stretch row judged at tt.


Power-up and an open bias input
-------------------------------

With the cells of release 1, on the schematic, the supply was ramped from 0 to vdd in 1 us at each corner with data held high, with data held low, and with data high and the ibias pin open. With data high the oscillator started without a data edge at the amplitude that an edge gives (358 to 439 mV), with data low the supply current after the ramp was 0.00 to 0.23 uA, and with the bias open the macro stayed quiet, drawing 0.04 to 0.29 uA. The largest gate-oxide voltage of the three cases was 1.513 V at ff_hot. These runs have not been repeated on the drawn cells or with the mode pin.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project before it reruns the named row at every corner. Results are from the CI run at commit 5135008 (2026-12-25), in which every circuit fault's build remakes the drawn macro and its extraction (finding 30); hold_to_vss read the same figures in the CI run of release 5.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Fault
     - Row that must fail
     - Result
   * - gate_resistor_to_vss: the boost's differentiator resistor returned to vss instead of the mirror diode, in schematic and layout alike
     - standby_current at ff_hot
     - caught: 741.96 uA against 2 uA.
   * - clamp_on_kick: the boost's hold pin wired to kick in the level above and in the macro's layout
     - gate_oxide at ff_hot
     - not caught: 1.599 V, under 1.65 V, because the mirror boost lifts no gate above vdd. A listed miss in signoff/pending.
   * - clamp_on_kick_rise: the same slip
     - rise_time
     - caught: 55.41, 77.83 and 36.55 ns at tt, ss_cold and ff_hot.
   * - kick_from_data: the kick inverter driven from data_b instead of hold, in schematic and layout alike
     - model_rise
     - caught: the model rises in 93.30, 129.02 and 84.01 ns at tt, ss_cold and ff_hot, within 19.9, 11.9 and 12.1% of the transistors.
   * - switch_strip_short: the tank switch's via loop one strip short (layout)
     - LVS of tank_switch
     - caught.
   * - rail_to_both_buses: the extension of the core's antp rail drawn on both sides of the axis in the macro's layout, which straps the antn bus to antp
     - LVS of ook_tx
     - caught: "the ports antp and antn are shorted".
   * - hold_to_vss: fsk_unit's hold resistors returned to vss in place of its plates, in schematic and layout alike
     - cap_step of fsk_unit
     - not caught: 70.8 to 70.9, 79.5 and 62.1 to 62.3 fF at tt, ss_cold and ff_hot, inside 56.3 to 84.4 fF. The off pull-downs and the switch rectify the swing and lift the plates within a few cycles, so the step barely moves, and the off plates fall to -0.31, -0.38 and -0.22 V, which no row judges. A listed miss in signoff/pending.

Rules measured by the project's own script
------------------------------------------

The specification asks for two of the kit's layout rules (LU.b and the wide-line spacing) to be measured by a script of the project's own. No such script is written, because signoff's DRC runs the kit's deck, which holds both rules, and the project writes no check that signoff makes. Every drawn cell passes that deck. The item stays in signoff/pending (kit_rule_scripts) with this reason.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. The record of that review (Design review of the architecture) says that each finding was checked by recomputing its numbers and that the plan was changed as its fix says. After release 1 was simulated, the boost, the models at the carrier and the layout were reviewed again (Review of the release 2 changes). The status column says which run covers each finding, whether that run has been made, and what it gave. Every carrier frequency in this review is read at 40 points a carrier cycle, where gear integration reads the carrier 1.4 to 2.1 MHz low against 160 points (design review, Integration bias), unless a row names another step.

The tables of release 1 keep the figures of its CI run (``signoff run signoff/outrun_tank.toml`` of 2026-12-24 on commit 54139b0, schematic), with the boost of release 1, and are not brought up to date. The tables of release 2 give the current state. Their figures come from the CI run of release 2 (``make check`` in a clean clone on 2026-12-24, commit da3464c), in which the six drawn cells are simulated from their extracted layout and data_driver from its schematic with wire loads, unless a row names another run. A run named ``signoff sim`` was made with ``signoff sim CONFIG BENCH --corner CORNER`` on 2026-12-24.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - With R_tank of 1.1 kOhm and 7.32 pF the envelope can move no faster than (A_ss - A) / (2 R_tank C), so 10% to 90% takes at least 35 ns from the tail alone, and the first rise budget (28.5 ns) was out of reach.
     - serious
     - The rise rests on the boost, which adds (2/pi) I_b to the drive limit while it lasts. The NMOS pair was widened to 200 um so the boost current does not starve the PMOS pair at ss_cold (see the design failures).
     - rise_time row on the edges bench at every corner, band 0 and band 15, first edge after 2 us of idle. Made in CI: met at every corner. Worst 10.3 ns at ss_cold on band 15 after idle, 4.3 ns at tt, 1.8 ns at ff_hot, and 4.4 ns over the 20 mismatch samples at tt.
   * - At cap bcs the largest capacitance was about 7.4 pF (414 MHz), so 404 MHz was missed.
     - serious
     - Range sized at the binding corners: fixed cap_cmim, a four-bit bank of 0.18 pF steps and the varactor. The fixed pair was trimmed to 4.8 pF to share the margin between ff_hot and ss_cold.
     - tuning_low and tuning_high rows at every corner. Made in CI: met at every corner. The range holding 416 MHz reaches down to 389.7 MHz at ff_hot and up to 444.7 MHz at ss_cold.
   * - With the varactor gates on the tank common mode, the inversion step needs vtune near 1.0 V at ss_cold, above the 0.98 V that vtune may reach, and the swing halves.
     - serious
     - Gates coupled through cap_cmim and biased from vss through rppd, so the step sits near the PMOS threshold at every corner.
     - tuning rows at ss_cold and ff_hot with vtune at both ends and the midpoint of every band. Made in CI. Varactor swing, from the frequencies at the vtune ends: 0.33 pF at tt, 0.34 pF at ss_cold and 0.31 pF at ff_hot on band 7 (0.30 pF the least over all bands), against 0.26 pF, so neighbouring bands overlap at every corner.
   * - On a falling data edge kick rises by vdd and lifts the boost gate to about 2.4 V at ff_hot while its drain sits near the tank common mode.
     - serious
     - Clamp PMOS from vdd to the gate, driven by hold; hold falls before kick rises and rises before kick falls, because kick is driven from hold. kick's pull-up is weak, so its rising edge is slow (5.8 ns at ss_cold in the block bench of the first cut, with the 0.49 pF kick capacitor) and the gate overshoots vdd by about 0.1 V there.
     - stress bench at ff_hot, bands 0 and 15, printing the boost PMOS's largest gate-to-drain and gate-to-source voltage over both data edges (boost_vgd_v, boost_vgs_v). Made in CI: 1.381 V gate to drain and 1.217 V gate to source at ff_hot, against 1.65 V.
   * - Bank switch nodes tied to vss through large resistors follow the common mode step after idle, so the MSB switch loses gate drive and the envelope stalls near 87%; off nodes at ff_hot swing below vss.
     - serious
     - Each unit has a series NMOS between its two cap_cmim plus NMOS pull-downs to vss, so an on unit keeps its gate drive whatever the common mode does. An off node is held on its own pin through 200 kOhm rppd and follows it, so it never goes below vss by more than the swing allows.
     - edges bench at band 15 after 2 us of idle at ss_cold, and the tuning amplitude at band 0 at ff_hot. Made in CI: rise 10.3 ns at ss_cold on band 15 after idle; amplitude on band 0 at ff_hot 631 to 649 mV over the three vtune points.
   * - A current step into one node gives only half of it as a differential step, so 1.5 mA rings the tank at about 39 mV.
     - moderate
     - Boost peak of 2 mA or more at ss_cold.
     - boost bench (``signoff sim`` at each corner, antp held at 0.4 V, not run in CI): 2.60 mA peak, 20.2 pC and 13.1 ns above twice the 260 uA tail at ss_cold; 4.66 mA, 39.7 pC and 17.8 ns at tt; 7.52 mA, 66.1 pC and 21.3 ns at ff_hot. The 15 pC budget is missed (see the design failures); no binding row depends on it.
   * - 20 uA must pull the mirror gate down by 0.55 to 0.62 V, and a wide tail at a long gate gives 3 to 4.5 ns or more.
     - moderate
     - Reference 2 um / 0.3 um, tail 13 fingers of the same at l = 0.3 um, so the gate node stays near 100 fF.
     - tail bench (``signoff sim`` at each corner, tail held at 0.8 V, not run in CI): the tail current reaches 90% 3.46 ns after data at ss_cold (223 uA), 3.04 ns at tt (256 uA) and 2.72 ns at ff_hot (286 uA).
   * - With data low the tail PMOS, the boost PMOS and the drivers' output devices hold the full 1.32 V, about 1.0 to 2.5 uA against 2 uA.
     - moderate
     - Budget moved to those blocks and the drivers' off output devices stacked.
     - standby_current row at ff_hot. Made in CI: 0.228 uA at ff_hot.
   * - The whole sign-off run is about 14 times the PRBS7 run, and a later machine may have two cores.
     - moderate
     - A whole CI run stays within 60 core-minutes.
     - CI log; the CPU time of each bench is in the README. The whole CI run took 9.5 minutes on eight cores and 54.5 core-minutes, within 60 (61.1 in the run before, with longer settling tails, which were then trimmed).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - No configuration judges the extracted layout, so the rows that bind on the extracted netlist (rise, fall, rate, amplitude, tuning range, and the model's rise against the extracted transistors) could pass on schematics alone, and a DRC or LVS error in a drawn cell would not fail CI.
     - serious
     - A configuration of kind analog for the drawn cells, with the rise, fall, rate, amplitude, tuning and model-agreement rows on the extracted netlist at every corner.
     - Built in release 2: every row of the models configuration simulates the six drawn cells from their extracted layout, and each drawn cell has a configuration of kind analog of its own with DRC, LVS and one block row (Findings of release 2).
   * - The capacitor bank and varactor were not to be drawn, so about 6 to 8 pF of the tank and its wiring would stay schematic, and the top of the tuning range (and the 5 Ohm MSB path's effect on amplitude and rise) could not be shown extracted.
     - serious
     - cap_bank and varactor join the drawn cells, with their extracted netlists in the tuning, amplitude and timing rows.
     - Built in release 2: both are drawn, clean in DRC and matched in LVS, and simulated extracted in the tuning, amplitude and timing rows.
   * - Off bank nodes held from the complement of the band bit would reach vdd plus the swing, about 1.7 V against an off switch's gate at 0 V, and an unordered clamp would let the boost gate rise far above vdd on falling edges; no row measured oxide voltage.
     - serious
     - Off nodes follow their pin through rppd, so they stay near the tank common mode. hold switches before kick on both data edges by construction. A worst gate-oxide figure is measured on every transistor of the macro.
     - gate_oxide row of the project's own configuration: stress bench at ff_hot, bands 0 and 15, vtune high, over both data edges after 2 us of idle, limit 1.65 V. Made in CI: 1.534 V at ff_hot, the varactor PMOS gate to its drain on band 0. The first cut, with a 3.75 pF varactor coupling capacitor and more tail current, gave 1.584 V (see the design failures).

Findings met while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - The varactor gate sits behind its coupling capacitor with a time constant of several hundred ns to its bias resistor (0.8 us with the first cut's 3.75 pF), so the tank common-mode step after a long idle lifts the gate by about 0.3 V and the varactor gives less capacitance for the first 100 ns (about +6 MHz at tt at mid vtune). With random data the gate wanders with the recent duty cycle.
     - moderate
     - None yet. A smaller bias resistor (6 kOhm) shortens the recovery to about 30 ns but adds 68 uS of loss; a well bias that tracks the common mode is the candidate. No row of the specification measures frequency during data.
     - varactor block bench (outside CI, with the 3.75 pF coupling capacitor of the first cut). Open.
   * - The default models of sg13_lv_pmos carry no channel or well resistance, so the varactor's loss reads 2.6 to 3.5 uS, while the kit's rfmode=1 models give 139 to 204 uS, above the 50 uS budget.
     - moderate
     - None yet. The layout must tap the well at every finger; the drawn varactor's extraction will decide.
     - varactor block bench with an rfmode=1 copy (outside CI). Open, listed in signoff/pending (varactor_rf_model).
   * - The band pins leak 270 nA at ff_hot with all bands on, through the gates of the bank switches.
     - minor
     - None needed for the macro's standby row, which counts the vdd supply only; the current is drawn from the band drivers of the chip.
     - varactor and bank block bench (outside CI). Open as a note to the integrator.
   * - Common-mode steps on data edges push the vtune pin to about vtune + 0.4 V through its 10 kOhm source, 1.62 V at ff_hot.
     - minor
     - None yet; the stress bench includes the vtune pin in every varactor's gate-oxide figure.
     - stress bench, covered by the gate_oxide row.

Findings of release 2
---------------------

The first six rows are the findings that reading the release 1 records gave, the next five are those of the Review of the release 2 changes (findings 10 to 14), and the last ones were met while the cells were drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - The boost PMOS's gate was kicked to near vss, so its charge followed the supply overdrive (20, 40 and 66 pC at ss_cold, tt and ff_hot), the envelope peaked at up to 2.5 times steady and the energy per bit at tt was 22.9 pJ.
     - serious
     - Boost defined by a ratio of devices: the kick capacitor (2.2 pF) drives a 1.4 kOhm rppd into a PMOS diode mirrored 24 times into antp, with an always-on leak across the diode and a 370 Ohm rppd in series with the boost device (design failures, Boost charge following the supply).
     - Boost block bench in CI (charge_per_edge row, 12.5 to 25 pC): 13.79, 17.26 and 22.11 pC at ss_cold, tt and ff_hot, a spread of 1.60. Overshoot row in CI: 1.210, 1.288 and 1.480 at ss_cold, tt and ff_hot. Energy per bit on PRBS7: 13.07, 17.11 and 21.72 pJ at ss_cold, tt and ff_hot, so the stretch row is met at tt. The peak at ss_cold is 1.23 mA, under the plan's 2 mA, and the charge at tt and ff_hot is over the plan's 15 pC; neither is a row, and the rise holds with 10 ns to spare.
   * - The varactor's loss is 2.6 to 3.5 uS on the default model and 139 to 204 uS under rfmode=1 as one instance, which would take the ss_cold amplitude toward 290 mV.
     - serious
     - Each half is 18 two-finger devices (10 um / 0.8 um), each in its own tapped well, with rfmode=1 in the schematic, so the rows simulate the split that is drawn.
     - Varactor RF bench (``signoff sim`` on a copy of the varactor configuration, outside CI), loss at vtune 0.1 V, vdd/2 and vdd - 0.1 V at ss_cold: 2.4, 1.4 and 1.3 uS with rfmode=0; 132, 164 and 121 uS with rfmode=1 as one instance; 6.9, 83 and 28 uS finger by finger; 12, 88 and 32 uS as drawn; 9.8, 84 and 29 uS extracted. A hand estimate from the layout (channel L / (12 W mu Cox Vov) plus about 1 Ohm of gate path a half) gives about 29 uS at the high end. The ss_cold amplitude at band 15 is 319.0 mV under the most pessimistic description (one instance, schematic bank), 309.5 mV with the extracted bank. In CI the least amplitude is 328.8 mV at ss_cold.
   * - The leaf schematics were typed out by a script as a grid of devices and labels, showed no topology, could not carry rfmode, and a fresh clone rewrote two of them on its first build.
     - moderate
     - Every leaf is drawn by hand in xschem with wires, and the script is gone.
     - The CI run builds from a clean clone and leaves git status clean (git status listed no changed file after the run).
   * - The standby figure counted the vdd supply only, while the band pins draw 270 nA at ff_hot.
     - moderate
     - The standby bench adds the magnitudes of the currents from vdd, the four band sources and the vtune source, at band 0 and band 15.
     - standby_current row in CI: 0.354 to 0.619 uA at ff_hot over both bands.
   * - The stress post flattened the committed schematic netlists, not what was simulated, so it would miss extracted devices.
     - moderate
     - The post reads the run folder's deck and cells (run.sp and cells.spice).
     - gate_oxide row in CI, on the extracted cells: 1.441 V at ff_hot.
   * - The pending reason for the kit-rule scripts said that there was no layout.
     - minor
     - The reason now says that no such script is written because signoff's DRC runs the kit's deck, which holds both rules.
     - signoff/pending (kit_rule_scripts) and Rules measured by the project's own script.
   * - A boost limiter on the tail reference (about 0.7 pF of gate) is pulled to vdd in every zero and needs about 24 ns to recover, so the boost misses its first half at ss_cold.
     - serious
     - The candidate was dropped. The boost draws no current from the tail reference.
     - rise_time row in CI on the extracted cells: worst 19.89 ns at ss_cold (band 15, first edge after 2 us of idle), 10.76 ns at tt and 6.55 ns at ff_hot.
   * - A diode-mirror boost without a resistor has no defined pulse length, and its charge spreads by 2.2 over the crossings.
     - serious
     - The rppd stays in the diode branch, the leak across the diode ends the pulse sooner at ff, and the drain rppd caps the peak near 2.5 mA.
     - Boost block bench at the corners (above) and crossings (Crossing runs of release 2), overshoot row and rise row in CI.
   * - The varactor's rfmode=1 loss depends on how the device is split into instances, and signoff simulates an extracted RF device finger by finger.
     - serious
     - Settled on the varactor RF bench (second row). The core pair, the tank switch, the bank switches and the boost were compared in the same way and stay at rfmode=0, since their worst rfmode=1 loss is 24 uS (core, one instance), 0.01 uS (switch off), a bank unit Q that moves by under 1%, and about 7 uS (boost).
     - Block RF benches outside CI (``signoff sim`` with ``--at variant=0,1,2``). The project's own extraction keeps the schematic's split, 18 devices of two fingers a half, which reads within about 10% of the finger-by-finger loss, on the pessimistic side.
   * - Extracted netlists with RF devices simulated finger by finger multiply every tank bench's time.
     - serious
     - The models configuration simulates the project's own extraction (``extracted``), in which ``layout/merge_fingers.py`` merges Magic's fingers back into the schematic's devices and leaves out wiring capacitors under 1 fF (design failures, Extracted netlists too slow for CI).
     - Timed outside CI: the stress bench at ff_hot took 147 s with Magic's extraction of the core and switch against 43 s merged; the tuning bench with the extracted varactor 1040 s against 188 s. The whole CI run took 13.2 minutes on eight cores and 69.2 core-minutes (README, Simulation time).
   * - A capacitance-only extraction hides the loop's series resistance, 37 uS for every 0.1 Ohm.
     - serious
     - The loop is budgeted at 0.15 Ohm. The bench fixture carries the undrawn pad trunks, 2 squares of TopMetal2 over TopMetal1 a pin (13.7 mOhm each, 27 mOhm for the pair). The bank's pin straps, weighted by the share of the tank current that each carries at band 15, count 0.052 Ohm for both pins (0.066 Ohm at the high sheet corner). The core's and the switch's buses carry only their own current, about 6% of the tank's, and count about 0.003 Ohm. The varactor's trunk lands on its MIM plate. The sum is about 0.08 to 0.10 Ohm.
     - Tuning bench in CI with the fixture's trunks: the least amplitude 328.8 mV at ss_cold.
   * - Magic's per-finger extraction of the core reads a differential capacitance of 502 fF, the merged netlist 380 fF and the schematic 421 fF, because the kit's model gives each instance its own fringe term.
     - minor
     - None. The difference is 0.12 pF of the 7.3 pF tank, about 0.8% of the carrier, and the tuning range keeps more than 2% of margin at both ends.
     - Core block bench (``signoff sim``, tt). tuning rows in CI: the range holding 416 MHz reaches 387.6 MHz at ff_hot and 438.0 MHz at ss_cold.
   * - The carrier moves by more than 3 MHz over the ones of PRBS7 from 15 ns after each rising edge to 5 ns before each fall.
     - moderate
     - Partly: the new boost took it from 10.3 MHz to 3.5 MHz at tt. It follows the envelope as it settles, and at ss_cold long ones drift by a further 2.6 MHz as the varactor gates recover behind their 150 kOhm bias.
     - carrier_spread row: 6.20, 2.73 and 4.35 MHz at ss_cold, tt and ff_hot (prbs bench, ``signoff sim`` at commit 7d639cc, after the measurement fix in the design failures, Carrier spread over its row). Missed at ss_cold and ff_hot, listed in signoff/pending, with three recorded attempts.
   * - The core's small-signal negative conductance is 2.42 mS at ss_cold, under the 3.5 mS that the rise budget's loop gain of 3.5 asks.
     - moderate
     - None kept after three attempts (design failures, Core loop gain under its budget). The row needs more tail current than the energy per bit allows at tt or more pair capacitance than the tuning range allows at ss_cold.
     - osc_core configuration in CI (negative_conductance row): missed at every corner, listed in signoff/pending. The rise it serves is met.
   * - The extracted bank adds 56 to 60 uS of loss with every unit off (1.7 to 2.0 uS on the schematic), from the resistor bars' own end capacitances on the nodes between bars, and the varactor reads 84 to 88 uS at its vtune midpoint at ss_cold, both above their shares of the loss budget.
     - moderate
     - None. A 100 kOhm bank resistor lowered the ss_cold amplitude at band 15 from 335.8 to 324.8 mV (scratch copy), so 200 kOhm was kept. The amplitude row holds with these losses.
     - Bank block bench in CI and the tuning bench (above).

Findings of release 3
---------------------

These were found by the envelope model, the runs of the error budget (Error budget, Runs) and the CI runs of release 3. The rows keep their release 3 status; where release 4 changed it (the amplitude margin, the model's rise, the CI time), the Findings of release 4 give the new state.

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - The lowest amplitude, 328.8 mV at ss_cold on band 15 with vtune high, is about two standard deviations of mismatch above the 300 mV limit. Over 20 samples it spans 304.9 to 362.9 mV (sigma 14.7 mV). The spread follows the tail current, which the 13 to 1 mirror sets from a reference diode of two 1 um by 0.3 um fingers.
     - moderate
     - None yet. A larger reference and tail at the same ratio would match better but add gate capacitance to the node whose settling the tail's 4.5 ns row bounds.
     - amplitude_mismatch run of ``make budget`` (outside CI). The amplitude_mismatch row of the configuration now judges 20 samples of the amplitude bench at that setting and is met: 304.3 to 361.2 mV, sigma 14.5 mV (signoff sim at commit 16d94d5).
   * - The tuning bench at tt and 1.32 V stops at band 14 with vtune high on its first time step ('timestep too small' at the thermal node of one bank resistor), so that setting has no figure.
     - moderate
     - None. The same bench runs at ff_hot (1.32 V) and at every CI corner, and the 47 other settings of that run read 425.4 to 584.6 mV.
     - vdd_high run of ``make budget`` (outside CI). Not mended.
   * - The model's rise is 16.2 to 28.0% shorter than the transistors' on the first edge after idle at band 15, against the 15% of the specification.
     - moderate
     - None kept after five attempts (design failures, Envelope model rise against the transistors). The rise is signed off on the transistors.
     - model_rise_agreement row in CI: missed at every corner, listed in signoff/pending.
   * - The model's fall is 1.61, 3.25 and 3.55 ns at tt, ss_cold and ff_hot, against 1.78, 2.25 and 2.06 ns on the transistors. Past critical damping the model's switch decays with the slower natural root, which lengthens the fall at ss_cold and ff_hot.
     - minor
     - None. No row uses the model's fall, and the long PRBS eyes stay above 99.9% at every corner.
     - Model bench in CI (model_fall_ns against transistor_fall_ns). Not a row.
   * - The energy per bit is 21.7 pJ at ff_hot and 20.3 pJ at tt with 1.32 V, over the 20 pJ that the specification asks at typical as a stretch target.
     - minor
     - None. The row is judged at typical, where it is 17.1 pJ.
     - energy_per_bit row in CI (tt), prbs bench at ff_hot in CI and the vdd_high run of ``make budget``.
   * - The whole CI run takes 115.5 core-minutes on eight cores (20.5 minutes), over the 90 of the architecture. The same benches took 89.0 core-minutes at aaa46b6 and now take 1.2 to 1.45 times as long.
     - minor
     - The model's tank deck no longer stalls on singular operating points at ss_cold (198 s to 32 s). Nothing else was cut (design failures, CI over its CPU budget).
     - CI run at 5d1d254 (README, Simulation time). ci_core_minutes is listed in signoff/pending.

Findings of release 4
---------------------

These were found in the CI runs of release 3, in the review of the release 4 and 5 changes (Review of the release 4 and 5 changes, findings 17, 18, 20 and 21) and while building release 4. Unless a row names another run, its figures are from the CI run of release 4 (``.ci/run`` in a clean clone with an empty HOME, 2026-12-25, commit e3808d8).

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 34

   * - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - The tank common mode rises from 0 to 0.33 to 0.41 V within 3 to 5 ns of the first edge after the idle, above its running value, and settles over 30 to 50 ns. The varactor gates, coupled to the pins, follow it and recover slowly behind their 150 kOhm bias, so the carrier followed the common mode: 6.20 MHz of spread at ss_cold in release 3.
     - serious
     - A 64 kOhm rppd from each tank pin to its own varactor gates (Rtp, Rtn) rests the gates at 0.70 of the pin, inside the range that the coupling puts them at on an edge, so a common-mode step leaves little for the bias to recover. The common mode itself is left as it is, since a smaller boost costs rise at ss_cold (design failures, Carrier spread at the tuned setting).
     - edges.cm_overshoot_mv and edges.cm_settle_ns at bands 0 and 15 in CI. Before (extracted, commit 208f624, without Rtp and Rtn and with the 26-finger tail): overshoot 155.7 to 167.2, 139.1 to 184.2 and 105.8 to 134.1 mV and settling 19.1 to 24.8, 19.9 to 23.5 and 28.4 to 33.8 ns at tt, ss_cold and ff_hot. After: overshoot 150.1 and 165.7 mV (bands 0 and 15) at tt, 181.4 and 151.9 mV at ss_cold, 99.7 and 129.0 mV at ff_hot, settling 24.45 and 19.49, 19.53 and 25.77, 34.30 and 27.93 ns. The common mode moves as before; the carrier no longer follows it at ss_cold (next row).
   * - The prbs bench judged the main function at band 7 with vtune at vdd/2, where the carrier lies 403.9 to 406.6 MHz at tt, 390.0 to 396.2 MHz at ss_cold and 416.2 to 420.5 MHz at ff_hot: two corners outside the band.
     - serious
     - The prbs bench first searches, at its own corner, the band and vtune that put the middle of the carrier's range over a short pattern within 0.3 MHz of 416 MHz, prints them, and runs PRBS7 there. carrier_low and carrier_high hold the lowest and highest four-cycle carrier over the ones (finding 18).
     - prbs bench in CI at every corner: band 5 at vtune 0.600 V at tt (2 search runs), band 3 at 0.598 V at ss_cold (3 runs), band 8 at 0.491 V at ff_hot (9 runs); 0 bit errors at every corner, eye 99.97, 100.09 and 99.89%, energy per bit 17.79, 13.71 and 22.55 pJ, carrier spread 2.91, 2.22 and 4.28 MHz, carrier 414.82 to 417.73, 414.89 to 417.11 and 413.97 to 418.25 MHz. The band 7 figures of the same commit (``signoff sim`` of the prbs bench at each corner with its ``--band 7`` option, vtune at vdd/2, no search, through a copy of the configuration that was not committed, 2026-12-25): tt 405.33 to 408.06 MHz, spread 2.73 MHz, 17.81 pJ a bit, 0 errors, eye 99.97%; ss_cold 396.04 to 397.06 MHz, spread 1.03 MHz, 13.71 pJ, 0 errors, eye 100.02%; ff_hot 416.11 to 420.37 MHz, spread 4.26 MHz, 22.54 pJ, 0 errors, eye 99.96%. At band 7 the carrier misses carrier_low at tt and ss_cold and carrier_high at ff_hot; the spread and the energy per bit hardly move with the setting.
   * - The carrier spread at ff_hot stays over 3 MHz at the tuned setting: the carrier climbs inside each one while the envelope falls from the boost's overshoot, in the core pair's own capacitance.
     - serious
     - None kept after four attempts of release 4 (design failures, Carrier spread at the tuned setting): a weaker divider does not move it, and a smaller boost, which does, breaks the rise at ss_cold.
     - carrier_spread row in CI: 2.91 MHz at tt and 2.22 MHz at ss_cold, met; 4.28 MHz at ff_hot, missed. Listed in signoff/pending.
   * - The planted fault clamp_on_kick_rise counted as no catch, because the edges post stopped with an error at ss_cold on a one whose envelope never reaches 90%.
     - moderate
     - Such a one takes the time from its data edge to the data fall as its rise and the post says so on stderr; a missing or garbled record still ends with an error. Tests of the edges post hold both.
     - clamp_on_kick_rise fault in CI: caught: rise_time fails with 54.87 ns at tt, 77.11 ns at ss_cold and 36.28 ns at ff_hot; at ss_cold two ones at band 15 never reach 90% and are timed to the data fall (62.5 ns), as the post writes.
   * - The model's rise was 16.2 to 28.0% shorter than the transistors' after idle at band 15, because it took no account of the 2 to 5 ns in which the boost and tail charge the common mode before the NMOS pair conducts.
     - moderate
     - The model takes the NMOS pair's share of the current in the first nanoseconds from a block simulation of the tank cells after one zero, six zeros and 2 us of idle, with the tail and boost driven as in the macro (design failures, Envelope model rise against the transistors).
     - model_rise_agreement row in CI: 5.38, 4.53 and 1.99% at tt, ss_cold and ff_hot, met (model rise 11.39, 22.89 and 6.44 ns against 10.81, 21.89 and 6.57 ns). kick_from_data fault in CI: caught, model_rise 83.77, 125.49 and 92.90 ns at tt, ss_cold and ff_hot.
   * - The lowest amplitude, 328.8 mV at ss_cold on band 15 with vtune high, lay about two standard deviations of mismatch above 300 mV, and with Rtp and Rtn 20 samples reached down to 291.9 mV.
     - moderate
     - The tail at 28 fingers, 14 times the reference (about 280 uA at tt), with the tail split evenly about the reference pair in the layout (design failures, Amplitude over mismatch).
     - amplitude_mismatch row in CI (20 samples at ss_cold): 320.04 to 396.29 mV, sigma 18.8 mV, met; nominal 356.64 mV, three standard deviations above 300 mV. tail row of tail_mirror: 4.10 ns at ss_cold against 4.5 ns, met.
   * - The edges deck wrote 45824 points for 2.71 us, and 2 us of it is idle.
     - minor
     - A step pacer holds 55 ps only where the tank runs or collapses, with a 1 ns ceiling elsewhere, in the standby, stress and model drive decks. The edges, prbs, power and tuning benches keep their ceilings, because the pacer moved a figure past the step rule's bound or saves little (Step rule of release 4).
     - The step rule's tables, every figure of every changed bench at every corner, each within its bound. CI time: 21.8 minutes and 111.6 core-minutes, over the 20 minutes and 90 core-minutes; the pacer took standby from 111 to 16 s and stress from 98 to 32 s, and the prbs search and the model start deck added more (README, Simulation time). Listed in signoff/pending.
   * - Gear of order 2 at 40 points a cycle reads the carrier low and damps the tank, and no figure stated it (finding 17).
     - minor
     - Measured at every corner against 160 points a cycle and stated in the datasheet beside the tuning range.
     - Integration bias (above): -2.065, -1.404 and -1.620 MHz and -1.91, -1.80 and -1.65% of amplitude at tt, ss_cold and ff_hot.
   * - Finding 18: a search window of 0.4 MHz with a spread bound of 3 MHz lets a carrier that relaxes from one side reach past 419 MHz.
     - serious
     - The search centres the middle of the carrier's range over a short pattern within 0.3 MHz of 416 MHz, and carrier_low and carrier_high hold the range over PRBS7 inside the band.
     - carrier_search, carrier_low and carrier_high rows in CI: the middle of the search pattern 0.254, -0.029 and 0.020 MHz from 416 MHz; carrier_low 414.82, 414.89 and 413.97 MHz, carrier_high 417.73, 417.11 and 418.25 MHz at tt, ss_cold and ff_hot, all met.
   * - Finding 20: the model's start depends on the length of the zero before the edge.
     - minor
     - The start is simulated after one zero, six zeros and 2 us of idle, and the model is compared on an edge after a single zero too.
     - model.rise_error_single_zero_pct in CI: 6.26, 16.38 and 2.93% at tt, ss_cold and ff_hot (model 10.32, 17.89 and 6.24 ns against 9.72, 15.37 and 6.42 ns). At ss_cold the model rises 2.5 ns early after a single zero, over the 15% that the row after the idle holds; its cause was not analysed. Not a row.
   * - Finding 21: a smaller varactor bias resistor cannot settle the gates before the carrier window opens, and a ratio bias must hold at the vtune that the search picks.
     - minor
     - The gate bias is the Rtp/Rtn ratio to 150 kOhm, not a smaller resistor, and its rest point is the same at every vtune. The amplitude cost of the divider is held by the 28-finger tail.
     - amplitude_mismatch row (row above) and carrier rows at the tuned vtune of each corner (0.600, 0.598 and 0.491 V): the ss_cold spread is met; ff_hot is missed for the reason in the third row.
   * - The tuning bench at tt stopped on two of its 48 settings with 'timestep too small' at the thermal node of a bank rppd, in the first CI run of release 4 (commit c6b285b).
     - minor
     - A teraohm from every node to ground in the tuning deck (design failures, Tuning bench stopped at tt).
     - tuning bench in CI: all 48 settings at every corner, tuning_low 371.16, 356.47 and 387.27 MHz and tuning_high 451.21, 437.43 and 464.76 MHz, amplitudes 356.64 to 592.34 mV, met.
   * - signoff labels the rows of the models configuration "on the schematic".
     - minor
     - data_driver is drawn, extracted and in the models configuration. The label stays, because the benches' data buffer, the kit's sg13g2_buf_2 standing for the chip's digital core, is a schematic; the README says so.
     - CI: signoff notes "sg13g2_buf_2: simulated from the SPICE netlist, with no layout extracted" and labels the rows "met on the schematic". data_driver configuration: SIGNOFF PASS, clean in DRC and LVS, swb and kick edges 107.2 ps and hold lead 101.2 ps at ss_cold.

Step rule of release 4
----------------------

The transient benches keep 40 points a carrier cycle or more wherever the tank runs or collapses, and take longer steps in the idle. ngspice keeps one step ceiling for a whole run, so a bench with a long idle sets a 1 ns ceiling and includes the step pacer (``benches/pacer.spice``), which holds the step near a requested value inside a window given by a PWL source (``pace_window``). The pacer is two 1 fF capacitors driven by behavioural sources with a periodic piecewise-cubic voltage (period 1.2 ns), whose third derivative has the same size everywhere, two phases a quarter period apart. Their charge stays below chgtol, so the truncation-error tolerance on them is absolute and gear of order 2 asks for the same step at every point of the window. Outside the window only the circuit holds the step. The window's two corners are its only breakpoints, because ngspice drops the order to 1 at every breakpoint. The swing constant was fitted with ngspice 45 at the [spice] options of signoff (gear, reltol 1e-4, default trtol and chgtol): a request of 59 ps gives steps of 58.98 ps on average and 59.01 ps at most on the pacer alone. After the circuit's own error control has cut a step, the next step is accepted up to about 7% over the request, so the benches ask for 55 ps.

The other means were tried on a trial deck, the edges deck of commit 323a3de shortened to a 300 ns idle, a 200 ns one, then 0 1 0 at 62.5 ns, at band 15 and tt, run with ngspice directly on 2026-12-24. A comb of breakpoints was not run, because by ngspice's transient code each breakpoint sets order 1 and limits the next step to a tenth of the gap to the following breakpoint, so a comb at 60 ps gives two points each 60 ps, one of them backward Euler.

.. list-table::
   :header-rows: 1

   * - Means (trial deck)
     - CPU (s)
     - Points
     - Largest step where the tank runs (ps)
     - Steady amplitude (mV)
   * - 60 ps ceiling
     - 16.2
     - 12282
     - 60.0
     - 394.9
   * - 1 ns ceiling
     - stopped with 'timestep too small' at 0.6 ps
     -
     -
     -
   * - 1 ns ceiling, trtol 1
     - 18.6
     - 9488 (3221 rejected)
     - 364
     - 406.6
   * - 1 ns ceiling, sine pacer at 1 GHz in the windows
     - 21.1
     - 10780 (4207 rejected)
     - 43.1
     - 407.3
   * - 1 ns ceiling, step pacer at 59 ps in the windows
     - 10.1
     - 5867 (401 rejected)
     - 63.1
     - 397.8

A tighter truncation-error control alone lets the step grow to hundreds of picoseconds while the tank is small, and moves the steady amplitude by 3% through the integrator's damping. A sinusoidal pacer holds the step but varies it with its phase, which costs rejected points and more time than the ceiling.

The step was checked in every record of the paced runs with ``budget/step_check.py``, from 1 ns before each rise of data to 12 ns after its fall. The largest step is 56.3 to 59.0 ps in the stress records, 57.5 to 59.0 ps in the standby records (copies of the standby deck that write a record, otherwise the same), 58.8 to 59.0 ps in the paced edges and model macro records, and 96.2 to 98.3 ps in the model drive records, which hold no tank and kept a 100 ps ceiling before (pacer at 93 ps).

The planted faults that fall on the paced benches were run in scratch copies with the paced decks, each at one corner. gate_resistor_to_vss fails the standby row at ff_hot (741.9 uA), kick_from_data fails the model_rise row at tt (112.6 ns), and clamp_on_kick stays the listed miss of the gate_oxide row at ff_hot (1.5995 V). The other corners of kick_from_data were not run.

The tables compare every figure that ``signoff sim signoff/outrun_tank.toml BENCH --corner C --samples 0 -j 1`` prints, with the 60 ps ceiling of commit 323a3de and paced with the decks of commit de373d0, all run on 2026-12-24 with up to three runs side by side on the shared machine. A figure that signoff prints as a range gives both ends. A value marked moved is past the bound (1% of its value, for a time 1% or 0.1 ns whichever is larger, for a frequency 0.05 MHz). The CPU time is the user and system time of the whole ``signoff sim`` run, measured with ``/usr/bin/time``. Under the load of the other runs the same deck varied by up to 20% (the model's macro deck took 35 to 58 s on the same deck). The first 60 ps stress run at ff_hot took 166 s, 89 s of it system time in writing its record, and the table gives a repeat of it.

Standby bench (pacer from 3 ns before the rise to 20 ns after the fall):

.. list-table::
   :header-rows: 1

   * - figure
     - tt 60 ps
     - tt paced
     - ss_cold 60 ps
     - ss_cold paced
     - ff_hot 60 ps
     - ff_hot paced
   * - ``supply`` (least)
     - -8.4032e-09
     - -8.4029e-09
     - -1.9104e-09
     - -1.9099e-09
     - -2.6528e-07
     - -2.6528e-07
   * - ``supply`` (greatest)
     - -8.2451e-09
     - -8.2453e-09
     - -1.784e-09
     - -1.7848e-09
     - -2.6456e-07
     - -2.6456e-07
   * - ``tune`` (least)
     - -1.2539e-08
     - -1.2539e-08
     - -4.135e-09
     - -4.1299e-09
     - -8.9127e-08
     - -8.9128e-08
   * - ``tune`` (greatest)
     - -2.1649e-09
     - -2.1507e-09
     - 2.4273e-08
     - 2.4258e-08
     - -8.8786e-08
     - -8.8788e-08
   * - ``band0`` (least)
     - -1.7388e-09
     - -1.7388e-09
     - -1.8082e-10
     - -1.8082e-10
     - -1.7665e-08
     - -1.7665e-08
   * - ``band0`` (greatest)
     - -2.5901e-10
     - -2.5897e-10
     - -1.3276e-10
     - -1.329e-10
     - -8.5221e-12
     - -8.5194e-12
   * - ``band1`` (least)
     - -3.4797e-09
     - -3.4797e-09
     - -3.6172e-10
     - -3.6172e-10
     - -3.5348e-08
     - -3.5348e-08
   * - ``band1`` (greatest)
     - -4.7698e-10
     - -4.7692e-10
     - -2.444e-10
     - -2.4467e-10
     - -1.5556e-11
     - -1.5551e-11
   * - ``band2`` (least)
     - -6.9613e-09
     - -6.9613e-09
     - -7.2353e-10
     - -7.2353e-10
     - -7.0705e-08
     - -7.0705e-08
   * - ``band2`` (greatest)
     - -9.1541e-10
     - -9.1529e-10
     - -4.7149e-10
     - -4.7201e-10
     - -2.9014e-11
     - -2.9004e-11
   * - ``band3`` (least)
     - -1.3924e-08
     - -1.3924e-08
     - -1.4471e-09
     - -1.4471e-09
     - -1.4138e-07
     - -1.4138e-07
   * - ``band3`` (greatest)
     - -1.7982e-09
     - -1.7979e-09
     - -8.8847e-10
     - -8.8951e-10
     - -5.505e-11
     - -5.5033e-11
   * - ``current_ua`` (least)
     - 0.024392
     - 0.024391
     - 0.0076561
     - 0.0076538
     - 0.35379
     - 0.35379
   * - ``current_ua`` (greatest)
     - 0.036514
     - 0.0365
     - 0.028896
     - 0.028881
     - 0.61916
     - 0.61917
   * - CPU time of the run (s)
     - 86
     - 18
     - 77
     - 15
     - 80
     - 16

Stress bench (pacer from 3 ns before the first rise to the end of the run):

.. list-table::
   :header-rows: 1

   * - figure
     - tt 60 ps
     - tt paced
     - ss_cold 60 ps
     - ss_cold paced
     - ff_hot 60 ps
     - ff_hot paced
   * - ``oxide_v`` (least)
     - 1.3338
     - 1.3337
     - 1.229
     - 1.2288
     - 1.4378
     - 1.44
   * - ``oxide_v`` (greatest)
     - 1.3366
     - 1.336
     - 1.2294
     - 1.2309
     - 1.4405
     - 1.4404
   * - ``boost_vgd_v`` (least)
     - 1.2918
     - 1.2918
     - 1.1534
     - 1.1534
     - 1.4321
     - 1.432
   * - ``boost_vgd_v`` (greatest)
     - 1.2928
     - 1.2928
     - 1.1534
     - 1.1534
     - 1.4321
     - 1.4321
   * - ``boost_vgs_v`` (least)
     - 1.2641
     - 1.2641
     - 1.1551
     - 1.155
     - 1.3674
     - 1.3672
   * - ``boost_vgs_v`` (greatest)
     - 1.2641
     - 1.2642
     - 1.1551
     - 1.1551
     - 1.368
     - 1.3673
   * - CPU time of the run (s)
     - 73
     - 31
     - 64
     - 27
     - 68
     - 29

Model bench (drive deck paced at 93 ps from 3 ns before the rise, the macro deck on its 60 ps ceiling). The block decks (tank, pair, noise, switch) are the same in both runs. The macro deck holds 35 to 58 s of each run and the drive deck took 6.4 to 8.4 s with the ceiling and 2.8 to 3.0 s paced (deck times from the bench's log).

.. list-table::
   :header-rows: 1

   * - figure
     - tt 60 ps
     - tt paced
     - ss_cold 60 ps
     - ss_cold paced
     - ff_hot 60 ps
     - ff_hot paced
   * - ``rise_error_pct``
     - 16.485
     - 16.499
     - 27.974
     - 27.969
     - 16.236
     - 16.243
   * - ``rise_difference_pct``
     - -16.485
     - -16.499
     - -27.974
     - -27.969
     - -16.236
     - -16.243
   * - ``model_rise_ns``
     - 8.9897
     - 8.9882
     - 14.328
     - 14.329
     - 5.4854
     - 5.4849
   * - ``transistor_rise_ns``
     - 10.764
     - 10.764
     - 19.893
     - 19.893
     - 6.5487
     - 6.5487
   * - ``model_fall_ns``
     - 1.6098
     - 1.6098
     - 3.2521
     - 3.2521
     - 3.5496
     - 3.5492
   * - ``transistor_fall_ns``
     - 1.7839
     - 1.7839
     - 2.2489
     - 2.2489
     - 2.0578
     - 2.0578
   * - ``model_steady_mv``
     - 415.64
     - 415.64
     - 324.13
     - 324.13
     - 414.79
     - 414.79
   * - ``transistor_steady_mv``
     - 399.47
     - 399.47
     - 320.23
     - 320.23
     - 409.43
     - 409.43
   * - ``eye20_height_pct``
     - 99.97
     - 99.97
     - 99.966
     - 99.966
     - 99.963
     - 99.963
   * - ``eye20_phase_ns``
     - 46
     - 46
     - 47.5
     - 47.5
     - 43.5
     - 43.5
   * - ``eye20_bit_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``eye20_prbs15_height_pct``
     - 99.968
     - 99.968
     - 99.963
     - 99.963
     - 99.96
     - 99.96
   * - ``eye20_prbs15_bit_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``eye16_height_pct``
     - 99.968
     - 99.968
     - 99.966
     - 99.966
     - 99.962
     - 99.962
   * - ``eye16_phase_ns``
     - 12.5
     - 12.5
     - 35.5
     - 35.5
     - 56.5
     - 56.5
   * - ``eye16_bit_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``eye16_prbs15_height_pct``
     - 99.966
     - 99.966
     - 99.96
     - 99.96
     - 99.96
     - 99.96
   * - ``eye16_prbs15_bit_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``eye16_band7_height_pct``
     - 99.982
     - 99.982
     - 99.986
     - 99.986
     - 99.977
     - 99.977
   * - ``eye16_band7_bit_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``noise_floor_uv``
     - 21.305
     - 21.305
     - 19.598
     - 19.598
     - 24.358
     - 24.358
   * - ``noise_shorted_uv``
     - 4.9963
     - 4.9963
     - 5.2013
     - 5.2013
     - 5.5397
     - 5.5397
   * - ``tail_ua``
     - 259.53
     - 259.53
     - 207.06
     - 207.06
     - 294.97
     - 294.97
   * - ``boost_charge_pc``
     - 17.279
     - 17.279
     - 13.863
     - 13.863
     - 22.084
     - 22.085
   * - ``boost_peak_ma``
     - 1.7912
     - 1.7912
     - 1.2438
     - 1.2437
     - 2.4712
     - 2.4713
   * - ``switch_ron_ohm``
     - 20.795
     - 20.795
     - 81.573
     - 81.573
     - 11.771
     - 11.771
   * - ``c_tank_pf_band0``
     - 6.4389
     - 6.4389
     - 6.8948
     - 6.8948
     - 5.957
     - 5.957
   * - ``f_tank_mhz_band0``
     - 442.71
     - 442.71
     - 427.75
     - 427.75
     - 460.29
     - 460.29
   * - ``gneg_ms_band0``
     - 2.5949
     - 2.5949
     - 2.4114
     - 2.4114
     - 2.4677
     - 2.4677
   * - ``r_tank_ohm_band0``
     - 1434.6
     - 1434.6
     - 1309.1
     - 1309.1
     - 1549.9
     - 1549.9
   * - ``c_tank_pf_band7``
     - 7.6576
     - 7.6576
     - 8.2503
     - 8.2503
     - 7.0393
     - 7.0393
   * - ``f_tank_mhz_band7``
     - 406.03
     - 406.03
     - 391.1
     - 391.1
     - 423.52
     - 423.52
   * - ``gneg_ms_band7``
     - 2.5472
     - 2.5472
     - 2.353
     - 2.353
     - 2.4417
     - 2.4417
   * - ``r_tank_ohm_band7``
     - 1250.5
     - 1250.5
     - 1131.7
     - 1131.7
     - 1351.6
     - 1351.6
   * - ``c_tank_pf_band15``
     - 9.0674
     - 9.0674
     - 9.8164
     - 9.8164
     - 8.2927
     - 8.2927
   * - ``f_tank_mhz_band15``
     - 373.1
     - 373.1
     - 358.52
     - 358.52
     - 390.19
     - 390.19
   * - ``gneg_ms_band15``
     - 2.5314
     - 2.5314
     - 2.3337
     - 2.3337
     - 2.4279
     - 2.4279
   * - ``r_tank_ohm_band15``
     - 1075.1
     - 1075.1
     - 969.42
     - 969.42
     - 1173.3
     - 1173.3
   * - ``r_tank_ohm``
     - 1434.6
     - 1434.6
     - 1309.1
     - 1309.1
     - 1549.9
     - 1549.9
   * - CPU time of the run (s)
     - 129
     - 118
     - 125
     - 116
     - 166
     - 117

The edges bench and the model's macro deck keep the 60 ps ceiling, because none of the other steps tried (ceilings of 58 and 59 ps, pacers at 55, 56 and 59 ps) kept their first fall within the bound. The table gives the edges bench paced at 55 ps from 3 ns before the first rise (``.param pace_step=55p``, a window from 1997 ns to the end, ``.include benches/pacer.spice`` and a 1 ns ceiling, with the pacer of commit de373d0). Every figure stays within the bound except the fall of the first edge after the 400 ns one, and the edge rate that follows from it. The model bench with its macro deck paced the same way moved the same fall (``transistor_fall_ns`` 1.784 to 2.133 ns at tt and 2.058 to 1.244 ns at ff_hot) and, at ss_cold, ``rise_error_pct`` from 27.97 to 27.62% (1.3% of its value), from a transistor rise of 19.893 against 19.796 ns. Its macro deck took 13.9 to 14.4 s paced.

.. list-table::
   :header-rows: 1

   * - figure
     - tt 60 ps
     - tt paced
     - ss_cold 60 ps
     - ss_cold paced
     - ff_hot 60 ps
     - ff_hot paced
   * - ``rise_ns`` (least)
     - 7.3549
     - 7.3276
     - 11.998
     - 11.94
     - 4.9842
     - 4.971
   * - ``rise_ns`` (greatest)
     - 10.764
     - 10.746
     - 19.893
     - 19.796
     - 6.5487
     - 6.5396
   * - ``fall_ns`` (least)
     - 1.159
     - 1.1516
     - 1.2499
     - 1.2527
     - 1.0823
     - 1.0858
   * - ``fall_ns`` (greatest)
     - 1.7837
     - 2.1334 (moved)
     - 2.2489
     - 2.3085
     - 2.0578
     - 1.2796 (moved)
   * - ``rate_mbps`` (least)
     - 59.771
     - 58.232 (moved)
     - 33.872
     - 33.929
     - 87.144
     - 95.918 (moved)
   * - ``rate_mbps`` (greatest)
     - 79.614
     - 79.82
     - 53.086
     - 53.296
     - 121.56
     - 121.83
   * - ``peak_ratio`` (least)
     - 1.2162
     - 1.2125
     - 1.0933
     - 1.0956
     - 1.3786
     - 1.377
   * - ``peak_ratio`` (greatest)
     - 1.2877
     - 1.288
     - 1.2101
     - 1.2119
     - 1.4797
     - 1.4794
   * - ``steady_mv_band0``
     - 503.57
     - 504.06
     - 470.14
     - 470.19
     - 518.67
     - 519.4
   * - ``steady_mv_band15``
     - 399.47
     - 402.75
     - 320.23
     - 320.92
     - 409.43
     - 410.79
   * - CPU time of the run (s)
     - 101
     - 47
     - 99
     - 51
     - 86
     - 52

The envelope of that fall has a shoulder near 10% of the steady amplitude, about 2 ns after data falls, so a small change of the shoulder's height moves the 10% crossing by most of a nanosecond. The likely cause is the carrier's phase when the switch closes, which after 400 ns of oscillation follows the integrator's frequency bias and so the step. This was not checked directly. The 60 ps deck of commit 323a3de run with a 59 ps ceiling moved the same fall at tt from 1.784 to 1.905 ns, past the bound, and at ff_hot from 2.058 to 2.020 ns. With a 58 ps ceiling it was 2.020 ns at tt. A pacer at 59 ps gave 1.588 ns at tt and 2.004 ns at ff_hot, with steps up to 63.3 ps. With the 55 ps pacer the fall at tt was 2.133 ns and at ff_hot 1.244 ns. The fall row (8 ns or less) is met by every one of these runs.

The CPU time of the benches that take the pacer, from the tables above:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners that CI runs
     - 60 ps ceiling (s)
     - Paced (s)
   * - standby
     - ff_hot
     - 80
     - 16
   * - stress
     - ff_hot
     - 69
     - 29
   * - model, drive deck
     - tt, ss_cold, ff_hot
     - 8.1, 6.4, 8.4
     - 3.0, 2.8, 2.9
   * - edges, paced variant (not taken)
     - tt, ss_cold, ff_hot and 20 samples at tt
     - 101, 99, 86
     - 47, 51, 52
   * - model, macro deck paced (not taken)
     - tt, ss_cold, ff_hot
     - 43.9, 35.4, 58.4
     - 13.9, 14.2, 14.4

The benches taken save about 2 core-minutes of a CI run. The paced edges variant would save about 50 s in each of its 23 runs, about 19 core-minutes, and the paced macro deck about 1.6 core-minutes more. The power bench keeps the 60 ps ceiling, because its 500 ns idle is a quarter of the run: paced at 56 ps it took 46 s against 42 s and gave 368.40 against 368.39 uW at tt. The tuning bench and the model's pair deck run the tank from their first nanoseconds and keep their ceilings (60 and 20 ps). The model's switch deck holds no tank and has a 1 ns ceiling already. The prbs bench was not changed here. Its idle is 1 us of its 9 us, so a pacer could save at most about a tenth of its time, and its carrier figures are frequencies. If the integrator's bias below goes with the square of the step, a 55 ps step reads the carrier about 0.3 MHz higher than the 60 ps ceiling (an estimate, not run), past the 0.05 MHz bound, so it keeps its ceiling.

The 60 ps edges deck at tt starts band 15 with a numerical upset. Its time steps just after 0.6 ps shrink to about 1e-21 s and the tank common mode is thrown to -0.35 V, from which it recovers to -4.3 mV by the first rise at 2 us. Band 0 and the other corners stay within 0.1 mV of their operating point. With the 1 ns ceiling the run starts cleanly and the common mode is 0.1 mV at the first rise. The same deck with a 1 ns ceiling and no pacer stopped with 'timestep too small' at 0.6 ps in the trial deck, because the least step that ngspice allows is 1e-11 of the ceiling, so every paced bench was run at every corner before it was taken.

Integration bias
~~~~~~~~~~~~~~~~

The bias of gear of order 2 at reltol 1e-4 on the steady carrier was measured at band 7 with vtune at vdd/2, data high from 10 ns, over 160 ns as in the tuning bench, at 40 points a cycle (60 ps ceiling) against 160 points a cycle (15 ps ceiling). The deck is ``budget/integration.spice`` (integration run of ``budget/run.sh``, outside CI), run on 2026-12-24 with the deck of commit de373d0, by ``signoff sim`` at each corner. The frequency is taken over 29 periods from the first rising zero crossing after 70 ns, and the amplitude is half the peak-to-peak differential over the last 40 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency at 60 ps (MHz)
     - Frequency at 15 ps (MHz)
     - Difference (MHz)
     - Amplitude at 60 ps (mV)
     - Amplitude at 15 ps (mV)
     - Difference (mV)
   * - tt
     - 406.219
     - 408.284
     - -2.065 (-0.51%)
     - 451.35
     - 460.14
     - -8.79 (-1.91%)
   * - ss_cold
     - 395.964
     - 397.368
     - -1.404 (-0.35%)
     - 408.06
     - 415.55
     - -7.49 (-1.80%)
   * - ff_hot
     - 420.516
     - 422.136
     - -1.620 (-0.38%)
     - 444.12
     - 451.59
     - -7.47 (-1.65%)

At 60 ps the benches therefore read the carrier 1.4 to 2.1 MHz low and the steady amplitude 1.7 to 1.9% low. The frequency bias, 0.35 to 0.51%, is below the 0.8% that a lossless tank shows at 40 points a cycle. If the bias goes with the square of the step, the 15 ps runs hold a sixteenth of it, about 0.1 MHz (an estimate, not run). The tuning bench reads both ends of its range at 60 ps, so both read low by about this much, which flatters the lowest frequency and understates the highest. Its amplitudes read about 2% low.


Crossing runs of release 2
--------------------------

Every block bench was run once outside CI at the three crossings on its cell's extracted layout, with ``signoff sim`` on copies of the cells' configurations whose corners were the crossings. The edges bench of the whole macro was run the same way with the six drawn cells extracted. Figures are for the drawn cells of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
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
   * - core: negative conductance (mS), tail headroom (V)
     - 2.42, 0.19
     - 2.29, 0.50
     - 2.48, 0.73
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

The boost's charge spread over the corners and crossings is 25.4 over 11.9, 2.1. At the fast crossing with wcs passives the boost charge (25.4 pC) is just over the boost row's 25 pC and the largest envelope (1.507) just over the overshoot row's 1.5. Neither crossing is a row; both misses are listed in signoff/pending (crossings). The core's conductance misses its row at every crossing as at every corner.

Crossing runs of release 1
--------------------------

The edges, tuning and stress benches were run once outside CI at three crossings of the specification's ranges, with the corner lines of a ``signoff sim`` deck changed by hand and the same measurement code. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ss, 0 C, 1.08 V, res and cap bcs
     - ff, 85 C, 1.08 V, res and cap bcs
     - ff, 85 C, 1.32 V, res and cap wcs
   * - worst rise (ns)
     - 13.3
     - 3.9
     - 2.0
   * - worst fall (ns)
     - 2.2
     - 1.5
     - 2.1
   * - tuning range holding 416 MHz (MHz)
     - 392.0 to 481.8
     - 390.2 to 473.7
     - 356.9 to 436.8
   * - amplitude over every band and vtune end (mV)
     - 435 to 654
     - 403 to 592
     - 396 to 589
   * - largest gate-oxide voltage (V)
     - not run
     - 1.194
     - 1.552
   * - boost bench: peak (mA), charge (pC), time above 520 uA (ns)
     - 2.48, 13.0, 8.7
     - 4.29, 33.4, 15.9
     - 7.74, 100.7, 31.7
   * - tail bench: tail current (uA), time to 90% (ns)
     - 223, 3.36
     - 247, 3.00
     - 286, 2.80

The first of these crossings failed the rise before the boost was changed (39.7 ns on band 15 after idle); the cause and the fix are in the design failures. The crossing cases are not rows of the configuration, because each would add a corner to every row and take the CI run past its 60 core-minutes. In release 1 the other blocks had no bench of their own. Release 2 runs every block bench at the crossings (Crossing runs of release 2).

Power-up and an open bias input
-------------------------------

These runs were made with the cells of release 1 and have not been repeated on the drawn cells. The supply (and the digital core's supply) was ramped from 0 V to vdd in 1 us at tt, ss_cold and ff_hot, once with data held high through the ramp, once with data held low, and once with data high and the ibias pin left open (1 GOhm to ground in place of the bias mirror). The run outside CI went on to 2.6 us, with data low from 2.0 to 2.2 us in the cases with data high. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - data high: amplitude after the ramp, and after the next rising edge (mV)
     - 439, 439
     - 358, 358
     - 431, 431
   * - data low: supply current from 2.3 to 2.6 us (uA)
     - 0.01
     - 0.00
     - 0.23
   * - bias open, data high: amplitude (mV), supply current (uA)
     - 0, 0.05
     - 0, 0.04
     - 0, 0.29
   * - largest gate-oxide voltage over all three cases (V)
     - 1.336
     - 1.232
     - 1.513

With data high through the ramp the oscillator starts without a data edge and settles at the amplitude that a rising edge gives. With the bias input open the tail has no reference, so the macro stays quiet and draws only leakage. No case exceeds the 1.65 V oxide limit.

Planted faults
--------------

Each fault is rerun by CI on every landing. Results are from the CI run of release 4 (commit e3808d8, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Fault
     - Row that must fail
     - Result
   * - Boost differentiator resistor returned to vss instead of the mirror diode, in schematic and layout alike
     - standby_current at ff_hot
     - caught: 741.9 uA against 2 uA.
   * - The boost's hold pin wired to kick in the level above
     - gate_oxide at ff_hot
     - not caught: 1.5998 V, gate to drain of the leak across the boost diode, under 1.65 V, because the mirror boost lifts no gate above vdd. A listed miss in signoff/pending.
   * - The same slip
     - rise_time
     - caught: the boost never fires, and the worst rise is 54.87 ns at tt, 77.11 ns at ss_cold and 36.28 ns at ff_hot. At ss_cold the envelope of two short ones at band 15 never reaches 90%, and the post takes their rise to the data fall (62.5 ns) and writes so.
   * - The kick inverter driven from data_b instead of hold, in schematic and layout alike
     - model_rise
     - caught: the model's rise is 83.77 ns at tt, 125.49 ns at ss_cold and 92.90 ns at ff_hot against 35 ns; the model agrees with the transistors under the slip within 10.6, 12.4 and 18.6%.
   * - The tank switch's via loop one strip short (layout)
     - LVS of tank_switch
     - caught: LVS finds a second switch device on a floating strip.

Rules measured by the project's own script
------------------------------------------

The specification asks for two of the kit's layout rules (LU.b and the wide-line spacing on Metal1 to Metal5 and TopMetal2) to be measured by a script of the project's own. No such script is written, because signoff's DRC runs the kit's deck, which holds both rules, and the project writes no check that signoff makes. Every drawn cell passes that deck. The item stays in signoff/pending (kit_rule_scripts) with this reason.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. The record of that review (Design review of the architecture) says that each finding was checked by recomputing its numbers and that the plan was changed as its fix says. After release 1 was simulated, the boost, the models at the carrier and the layout were reviewed again (Review of the release 2 changes). The status column says which run covers each finding, whether that run has been made, and what it gave.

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

These were found by the envelope model, the runs of the error budget (Error budget, Runs) and the CI runs of release 3.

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

Each fault is rerun by CI on every landing. Results are from the CI run of release 2.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Fault
     - Row that must fail
     - Result
   * - Boost differentiator resistor returned to vss instead of the mirror diode, in schematic and layout alike
     - standby_current at ff_hot
     - caught: 742 uA against 2 uA.
   * - The boost's hold pin wired to kick in the level above
     - gate_oxide at ff_hot
     - not caught: 1.600 V, gate to drain of the leak across the boost diode, under 1.65 V, because the mirror boost lifts no gate above vdd. A listed miss in signoff/pending.
   * - The same slip
     - rise_time
     - caught: the boost never fires, and the worst rise is 62.5 ns at tt, 78.7 ns at ss_cold and 41.3 ns at ff_hot (signoff sim of the edges bench on a patched copy of commit 16d94d5). At ss_cold the envelope of two short ones at band 15 never reaches 90%, and the post takes their rise to the data fall.
   * - The tank switch's via loop one strip short (layout)
     - LVS of tank_switch
     - caught: LVS finds a second switch device on a floating strip.

Rules measured by the project's own script
------------------------------------------

The specification asks for two of the kit's layout rules (LU.b and the wide-line spacing on Metal1 to Metal5 and TopMetal2) to be measured by a script of the project's own. No such script is written, because signoff's DRC runs the kit's deck, which holds both rules, and the project writes no check that signoff makes. Every drawn cell passes that deck. The item stays in signoff/pending (kit_rule_scripts) with this reason.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. The record of that review (Design review of the architecture) says that each finding was checked by recomputing its numbers and that the plan was changed as its fix says. The status column says which run covers the finding, whether that run has been made, and what it gave. Figures are from the schematic. A run named ``signoff sim`` was made with ``signoff sim signoff/outrun_tank.toml BENCH --corner CORNER`` on 2026-12-24; a run named CI is the whole ``signoff run signoff/outrun_tank.toml`` of 2026-12-24 whose figures stand in the README.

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
     - Not built yet: there is no layout in this release. Listed in signoff/pending (extracted_configuration). Every figure here says that it is from the schematic.
   * - The capacitor bank and varactor were not to be drawn, so about 6 to 8 pF of the tank and its wiring would stay schematic, and the top of the tuning range (and the 5 Ohm MSB path's effect on amplitude and rise) could not be shown extracted.
     - serious
     - cap_bank and varactor join the drawn cells, with their extracted netlists in the tuning, amplitude and timing rows.
     - Not built yet. Listed in signoff/pending (layout_cap_bank, layout_varactor).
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

Crossing runs
-------------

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

The first of these crossings failed the rise before the boost was changed (39.7 ns on band 15 after idle); the cause and the fix are in the design failures. The crossing cases are not rows of the configuration, because each would add a corner to every row and take the CI run past its 60 core-minutes. The other blocks have no bench of their own yet, so their shortest benches have not been run at the crossings; this stays in signoff/pending.

Power-up and an open bias input
-------------------------------

The supply (and the digital core's supply) was ramped from 0 V to vdd in 1 us at tt, ss_cold and ff_hot, once with data held high through the ramp, once with data held low, and once with data high and the ibias pin left open (1 GOhm to ground in place of the bias mirror). The run outside CI went on to 2.6 us, with data low from 2.0 to 2.2 us in the cases with data high. Figures are from the schematic.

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

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Fault
     - Row that must fail
     - Result
   * - Boost gate resistor returned to vss instead of vdd
     - standby_current at ff_hot
     - caught: 38.3 uA against 2 uA in the CI run of 2026-12-24 on commit 54139b0; CI reruns it on every landing.
   * - Boost clamp driven by kick instead of hold
     - gate_oxide at ff_hot
     - not caught: in the same CI run the boost PMOS's gate-to-drain peak rose from 1.381 V to 1.537 V, under 1.65 V, because kick rises over several ns through its weak pull-up. A listed miss in signoff/pending.

Rules measured by the project's own script
------------------------------------------

The specification asks for two of the kit's layout rules (LU.b and the wide-line spacing on Metal1 to Metal5 and TopMetal2) to be measured by a script of the project's own. There is no layout in this release, so no such script has been written or run. It is listed in signoff/pending (kit_rule_scripts).

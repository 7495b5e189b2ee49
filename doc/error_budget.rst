Error budget
============

Each main figure of the transmitter is split below into the shares that move it away from its typical value: process corner, supply, temperature, mismatch, extraction and the envelope model's own error. The typical value is the tt corner (1.2 V, 27 C) with the six drawn cells extracted. The corners change process, passives, supply and temperature together, so the supply and temperature shares are measured on their own at tt, and the part of a corner that they do not explain is process and passives. The shares are not strictly additive. The margin is the distance from the worst corner to the specification's limit, and is then set against the mismatch spread, which no corner contains. The runs were made on the circuit of release 3, before the varactor's gate divider (Rtp, Rtn) and the 28-finger tail of release 4, and were not repeated. The amplitude section adds the figures of the CI runs of releases 4 and 6, the extraction shares of the rise, fall and amplitude add the drawn macro's own wiring and the loop wiring of release 6, and the FSK section gives the figures of release 6's CI run. Every carrier frequency here is read at 40 points a carrier cycle, where gear integration reads the carrier 1.4 to 2.1 MHz low against 160 points (design review, Step rule and integration bias).

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - run
     - what
     - made by
   * - CI
     - every bench of the models configuration at tt, ss_cold and ff_hot, 20 fixed-seed mismatch samples of the edges bench at tt, and the block benches of the drawn cells
     - ``.ci/run`` in a clean clone, 2026-12-24, commit aaa46b6
   * - vdd_low, vdd_high
     - edges, prbs and tuning benches at tt with vdd at 1.08 V and 1.32 V
     - ``make budget``, 2026-12-24, commit 11c7ffc
   * - temp_cold, temp_hot
     - the same benches at tt at 0 C and 85 C
     - as above
   * - schematic
     - the same benches at tt with every cell from its schematic
     - as above
   * - carrier_corners, carrier_supply, carrier_temperature, carrier_schematic
     - the carrier bench (band 7, vtune = vdd / 2, data held high, frequency over 20 cycles from 95 ns) at the three corners, at 1.08 V and 1.32 V, at 0 C and 85 C, and on the schematics at the three corners
     - ``make budget``, 2026-12-24, on commit 9148fe7 with the carrier bench of commit 3a644f4
   * - carrier_mismatch, power_mismatch
     - 20 fixed-seed mismatch samples at tt of the carrier bench and of the power bench (1010 at 16 Mb/s)
     - as above
   * - amplitude_mismatch
     - 20 fixed-seed mismatch samples of the carrier bench at ss_cold, band 15, vtune 0.98 V, the setting with the lowest amplitude of the tuning bench
     - as above
   * - CI 6
     - every bench of the models configuration at the three corners on the drawn macro's own extraction with the fixture's loop wiring (39.6 mOhm a side), 20 fixed-seed mismatch samples each of the paced edges deck (edges_mismatch) at tt and the amplitude bench at ss_cold, and the block benches of the drawn cells
     - ``.ci/run`` in a clean clone, 2026-12-25, commit 5135008
   * - top_wiring
     - edges and amplitude benches at tt, once on the SPICE top over the leaves' extractions and once on the drawn macro's extraction, each with the fixture's loop wiring (39.6 mOhm a side) and with the pad trunks alone (13.7 mOhm a side)
     - single ``signoff sim`` runs side by side, 2026-12-25, at commit 06332cb with the fixture of the drawn macro and again with its pad trunks alone

The circuits, benches and extraction of the four commits of release 3 are the same. Commits 9148fe7 and aaa46b6 add only the envelope model and its benches to 11c7ffc. The model figures are those of the model bench in the CI run. The runs of ``make budget`` are written by ``budget/run.sh``.

Rise time
---------

Data at 10% to the envelope at 90% of its steady amplitude, worst edge of bands 0 and 15, with the first edge after 2 us of idle. The limit is 35 ns.

.. list-table::
   :header-rows: 1

   * - share
     - condition
     - rise (ns)
     - against tt (ns)
     - run
   * - typical
     - tt
     - 10.76
     -
     - CI
   * - corner
     - ss_cold / ff_hot
     - 19.89 / 6.55
     - +9.13 / -4.21
     - CI
   * - supply
     - tt at 1.08 V / 1.32 V
     - 13.85 / 8.87
     - +3.09 / -1.89
     - vdd_low, vdd_high
   * - temperature
     - tt at 0 C / 85 C
     - 10.86 / 10.62
     - +0.10 / -0.14
     - temp_cold, temp_hot
   * - process and passives
     - ss_cold less its supply and temperature shares
     -
     - about +5.9
     -
   * - mismatch
     - 20 samples at tt: range, mean and standard deviation
     - 10.37 to 11.37, mean 10.83, sigma 0.22
     - -0.39 to +0.61
     - CI
   * - extraction
     - tt, schematic against extracted
     - 11.08
     - extracted is 0.32 faster
     - schematic
   * - extraction, top level
     - tt, drawn macro against the SPICE top over the leaves, both with the loop wiring
     - 10.78 against 10.73
     - +0.05
     - top_wiring
   * - loop wiring
     - tt, drawn macro, 39.6 against 13.7 mOhm a side
     - 10.78 against 10.91
     - -0.13
     - top_wiring
   * - model
     - band 15, first edge after idle, model against extracted at tt / ss_cold / ff_hot
     - 8.99 / 14.33 / 5.49 against 10.76 / 19.89 / 6.55
     - -16.5% / -28.0% / -16.2%
     - CI

The margin is 15.1 ns at ss_cold, the worst corner, and 14.4 ns after three standard deviations of the tt mismatch. Supply is the largest single share at tt, because the boost's pulse and the tail current both grow with vdd. The model rises faster than the transistors at every corner and misses its own 15% row (design failures, Envelope model rise against the transistors). A rise predicted by the model alone would be optimistic by up to 28%, so the rise is signed off on the transistors, and the model serves the long PRBS eyes, where the eye stays open by a wide margin.

The drawn macro's own wiring between the leaves adds 0.05 ns at tt, and the fixture's loop wiring takes 0.13 ns off, since the lower steady amplitude is reached sooner. In the CI run of release 6 the worst rise is 10.78 ns at tt and 21.62 ns at ss_cold, 13.4 ns from the limit, and the model rises within 4.8% of the transistors at every corner (CI 6), against the 16 to 28% of release 3 in the table.

Fall time
---------

Envelope from 90% to 10% of its steady amplitude, worst edge of bands 0 and 15. The limit is 8 ns.

.. list-table::
   :header-rows: 1

   * - share
     - condition
     - fall (ns)
     - against tt (ns)
     - run
   * - typical
     - tt
     - 1.78
     -
     - CI
   * - corner
     - ss_cold / ff_hot
     - 2.25 / 2.06
     - +0.47 / +0.28
     - CI
   * - supply
     - tt at 1.08 V / 1.32 V
     - 1.40 / 1.59
     - -0.38 / -0.19
     - vdd_low, vdd_high
   * - temperature
     - tt at 0 C / 85 C
     - 2.05 / 1.31
     - +0.27 / -0.47
     - temp_cold, temp_hot
   * - mismatch
     - 20 samples at tt
     - 1.67 to 1.74, mean 1.72, sigma 0.016
     - -0.11 to -0.04
     - CI
   * - extraction
     - tt, schematic against extracted
     - 1.17
     - extracted is 0.61 slower
     - schematic
   * - extraction, top level
     - tt, drawn macro against the SPICE top over the leaves, with the loop wiring / with the pad trunks alone
     - 1.66 against 1.66 / 1.69 against 1.81
     - +0.01 / -0.11
     - top_wiring
   * - model
     - band 15, the fall after the compared one, at tt / ss_cold / ff_hot
     - 1.61 / 3.25 / 3.55 against 1.78 / 2.25 / 2.06
     - -9.8% / +44.6% / +72.5%
     - CI

The margin is 5.75 ns. The fall does not move smoothly with its conditions. The transistor envelope falls to 12 to 15% of its steady amplitude within about 1 ns and then decays more slowly, so the 10% point lands on that slow part and a small change in the decay moves the figure by up to 0.6 ns (both supply ends give a shorter fall than 1.2 V, and every mismatch sample a shorter one than the nominal run). The model's fall is close at tt and much too slow at ss_cold and ff_hot, where its switch conductance is past critical damping and the slower natural root sets the decay. It does not explain the fall, and no row uses its fall. The drawn macro's wiring moves the fall by 0.01 ns with the loop wiring and by -0.11 ns on the pad trunks alone, as the 10% point lands on the slow part of the decay. In the CI run of release 6 the worst fall is 2.14 ns at ss_cold, 5.86 ns from the limit (CI 6).

Amplitude
---------

Steady peak differential amplitude. The tuning bench reads every band at vtune 0.1 V, vdd / 2 and vdd - 0.1 V, and the range over those 48 settings is given. The limits are 300 and 900 mV.

.. list-table::
   :header-rows: 1

   * - share
     - condition
     - amplitude (mV)
     - against tt (mV)
     - run
   * - typical
     - tt
     - 397.0 to 562.1
     -
     - CI
   * - corner
     - ss_cold / ff_hot
     - 328.8 to 528.9 / 409.4 to 561.2
     - lowest -68.2 / +12.4
     - CI
   * - supply
     - tt at 1.08 V / 1.32 V
     - 369.7 to 537.9 / 425.4 to 584.6
     - lowest -27.3 / +28.4
     - vdd_low, vdd_high
   * - temperature
     - tt at 0 C / 85 C
     - 402.6 to 571.9 / 383.6 to 537.0
     - lowest +5.6 / -13.4
     - temp_cold, temp_hot
   * - mismatch
     - 20 samples at tt, band 7, vtune = vdd / 2
     - 429.0 to 476.5, sigma 12.1
     - sigma 2.7%
     - carrier_mismatch
   * - mismatch
     - 20 samples at ss_cold, band 15, vtune 0.98 V
     - 304.9 to 362.9, mean 328.3, sigma 14.7
     - sigma 4.5%
     - amplitude_mismatch
   * - extraction
     - tt, schematic against extracted
     - 406.2 to 615.5
     - extracted is 9.2 lower at the lowest and 53.4 at the highest
     - schematic
   * - extraction, top level
     - tt, amplitude bench (band 15, vtune high), drawn macro against the SPICE top over the leaves, both with the loop wiring
     - 425.4 against 425.8
     - -0.4 (-0.4 and -0.5 on the edges bench's bands 15 and 0)
     - top_wiring
   * - loop wiring
     - tt, as above on the drawn macro, 39.6 against 13.7 mOhm a side
     - 425.4 against 434.0
     - -8.7 (-8.8 and -8.3 on the edges bench)
     - top_wiring
   * - model
     - band 15, steady after the compared edge, model against extracted at tt / ss_cold / ff_hot
     - 415.6 / 324.1 / 414.8 against 399.5 / 320.2 / 409.4
     - +4.0% / +1.2% / +1.3%
     - CI

At 1.32 V the tuning bench stopped at band 14 with vtune high, on its first time step, with 'timestep too small' at the thermal node of one bank resistor. The other 47 settings had been written, and the range above is read from them with the tuning bench's own measurement, outside signoff. The run gives no figure for that setting.

The lower limit binds. The margin is 28.8 mV at ss_cold, band 15, vtune high, which is only about 2 standard deviations of the mismatch at that setting, and the lowest of its 20 samples is 304.9 mV. The amplitude row judges the corners, and the amplitude_mismatch row judges 20 samples of the amplitude bench at this setting, which span 304.3 to 361.2 mV with sigma 14.5 mV (signoff sim at commit 16d94d5). Both are met, but 2 to 3% of parts at that corner would fall under 300 mV if the spread is normal. The spread follows the tail current (the supply power with data high moves by sigma 3.6% over the same samples), which the 13 to 1 tail mirror sets from a reference diode of two 1 um by 0.3 um fingers. The upper limit has a margin of 338 mV at the corners and of 315 mV against the highest figure of any run (584.6 mV at tt and 1.32 V).

Release 4 rests the varactor gates on their own tank pin through Rtp and Rtn, which loads the tank, and with the 13 to 1 tail the 20 samples at ss_cold then spanned 291.9 to 363.4 mV (sigma 17.6 mV), missed (design failures, Amplitude over mismatch). The tail now has 28 fingers, 14 times the reference. In the CI run of release 4 (commit e3808d8, 2026-12-25) the amplitude_mismatch row reads 320.04 to 396.29 mV over its 20 samples (mean 359.56 mV, sigma 18.8 mV), met, so the nominal stands 3.0 standard deviations above 300 mV, about the three that the architecture's 345 mV target asks (outrun-tank architecture, Benches). The lowest amplitude of the tuning bench at ss_cold is 356.64 mV at band 15 with vtune high, the nominal of the same setting in the same run. Release 6 simulates the drawn macro's own extraction, whose wiring between the leaves costs about 0.5 mV at tt, and the fixture carries the whole loop wiring between the antenna pins and the tank capacitance, 39.6 mOhm a side in place of the pad trunks' 13.7 mOhm, which costs about 9 mV at tt (top_wiring). In the CI run of release 6 (CI 6) the amplitude_mismatch row reads 302.2 to 371.7 mV over its 20 samples (mean 338.8 mV, sigma 16.3 mV), met with 2.2 mV of margin, against a lowest sample of 312.5 mV in release 5 (CI run at commit b973acb). The lowest amplitude of the tuning bench at ss_cold is 339.7 mV at band 15 with vtune high, 2.4 standard deviations above 300 mV and under the 345 mV target. The other runs of this section were made on the circuit of release 3 and were not repeated.

Carrier frequency
-----------------

Carrier at band 7 with vtune = vdd / 2 and data held high. No limit applies to one setting. The specification's limit is the tuning range, which must cover 404 to 428 MHz at every corner, and the margins of that range are given below the table.

.. list-table::
   :header-rows: 1

   * - share
     - condition
     - carrier (MHz)
     - against tt (MHz)
     - run
   * - typical
     - tt
     - 406.12
     -
     - carrier_corners
   * - corner
     - ss_cold / ff_hot
     - 395.90 / 420.52
     - -10.22 / +14.40
     - carrier_corners
   * - supply
     - tt at 1.08 V / 1.32 V, vtune following vdd / 2
     - 408.06 / 405.25
     - +1.94 / -0.87
     - carrier_supply
   * - temperature
     - tt at 0 C / 85 C
     - 406.94 / 405.02
     - +0.82 / -1.10
     - carrier_temperature
   * - process and passives
     - corners less their supply and temperature shares
     -
     - about -13.0 / +16.4
     -
   * - mismatch
     - 20 samples at tt
     - 405.68 to 406.44, mean 406.06, sigma 0.21
     - -0.44 to +0.32
     - carrier_mismatch
   * - extraction
     - schematic against extracted at tt / ss_cold / ff_hot
     - 409.82 / 399.28 / 424.01
     - extracted is 3.70 / 3.38 / 3.49 lower
     - carrier_schematic
   * - model
     - tank resonance from the model's AC deck at tt / ss_cold / ff_hot
     - 406.03 / 391.10 / 423.52
     - -0.02% / -1.2% / +0.7%
     - CI

The continuous range that holds 416 MHz reaches down to 387.6 MHz at ff_hot and up to 438.0 MHz at ss_cold (CI, tuning bench), so it covers 404 to 428 MHz with 16.4 MHz to spare at the low end and 10.0 MHz at the high end. In the CI run of release 6 the range reaches 386.0 MHz at ff_hot and 435.7 MHz at ss_cold (CI 6), 18.0 and 7.7 MHz to spare. Process and passives are by far the largest share, then extraction (the wiring and pad capacitance that the layout adds), while supply, temperature and mismatch together stay within about 3 MHz. The band code must be chosen on each part for the same reason (datasheet, Choosing the band and vtune).

Energy per bit
--------------

Supply energy from vdd and the bias input over the PRBS7 run at 16 Mb/s, per bit. The stretch limit is 20 pJ at typical.

.. list-table::
   :header-rows: 1

   * - share
     - condition
     - energy (pJ)
     - against tt (pJ)
     - run
   * - typical
     - tt
     - 17.11
     -
     - CI
   * - corner
     - ss_cold / ff_hot
     - 13.07 / 21.72
     - -4.04 / +4.61
     - CI
   * - supply
     - tt at 1.08 V / 1.32 V
     - 14.14 / 20.31
     - -2.97 / +3.20
     - vdd_low, vdd_high
   * - temperature
     - tt at 0 C / 85 C
     - 16.72 / 18.00
     - -0.39 / +0.89
     - temp_cold, temp_hot
   * - mismatch
     - 20 samples at tt of the average power for 1010 at 16 Mb/s, scaled to the energy per bit
     - 356.2 to 377.1 uW, mean 366.7, sigma 5.66 (1.5%), which scales to 16.54 to 17.51 pJ
     - -0.57 to +0.41, sigma 0.26
     - power_mismatch
   * - extraction
     - tt, schematic against extracted
     - 17.13
     - extracted is 0.02 lower
     - schematic
   * - model
     - the envelope model has no supply current
     -
     - not modelled
     -

The margin at tt is 2.89 pJ. The mismatch share is taken from the power bench, because no PRBS7 run was made per mismatch sample. Both figures are set by the same tail and boost currents, and PRBS7 has 64 ones in 127 bits against the half of 1010. Supply is the largest share, since the tail current, the boost charge and the driver's switching energy all grow with vdd. At ff_hot and at tt with 1.32 V the figure is over 20 pJ. The row is a stretch target at typical and gates nothing, and it is met there. In the CI run of release 6 (CI 6) the energy per bit at the tuned setting is 17.82 pJ at tt, 2.18 pJ from the limit, and 13.72 and 22.59 pJ at ss_cold and ff_hot; the shares above were not rerun on the circuit of release 6.

Eye at 16 Mb/s
--------------

The model's eye over one PRBS7 period at band 7 is 99.98% of the steady amplitude at tt, 99.99% at ss_cold and 99.98% at ff_hot, against 99.02%, 99.76% and 99.65% on the extracted transistors (CI, prbs bench). The model's eye is open wider by 0.2 to 1.0 points. Its envelope carries no ripple from the carrier, and its noise floor (about 20 uV) is small against the slicer's half amplitude. Both eyes are far from closing, so this error does not change a decision. In the CI run of release 6 (CI 6) the transistors' PRBS7 eye at the tuned setting is 100.05, 100.04 and 99.97% at tt, ss_cold and ff_hot, and the model's eye over 16 PRBS7 periods at band 15 is 99.97, 95.79 and 99.09%.

FSK deviation and the tones' place
----------------------------------

The deviation is half the spacing of the two tones at the setting that the fsk bench chose, on the converged reading, and must lie within 0.8 to 1.2 MHz at every corner. It follows the capacitance step of fsk_unit against the tank's 7.32 pF at 416 MHz, so the unit's cap_cmim sets most of it. The figures come from the CI run of release 6 (CI 6) unless a row names another run. Supply, temperature and mismatch were not run for the FSK mode.

.. list-table::
   :header-rows: 1

   * - share
     - condition
     - deviation (MHz) or step (fF)
     - against tt
     - run
   * - typical
     - tt, band 5 at vtune 0.600 V
     - 1.011 MHz; step 69.0 fF
     -
     - CI 6
   * - corner
     - ss_cold / ff_hot
     - 1.141 / 0.871 MHz; step 77.8 / 60.2 fF
     - +12.8% / -13.9%; step +12.8% / -12.7%
     - CI 6
   * - crossings
     - ss, 85 C, 1.08 V, wcs / ff, 0 C, 1.32 V, bcs, block bench
     - step 77.8 / 60.2 fF
     - the same as the corners to 0.1 fF
     - ``signoff sim`` of the fsk_unit configuration, 2026-12-25
   * - amplitude
     - block bench, 300 to 1125 mV of swing
     - step moves by under 0.1 fF
     - none
     - CI 6
   * - extraction
     - schematic against extracted, block bench at tt / ss_cold / ff_hot
     - step 76.5 / 85.5 / 67.5 fF on the schematic
     - extracted is 7.3 to 7.7 fF lower
     - ``signoff sim`` of the fsk_unit configuration on its schematic, 2026-12-25
   * - model
     - the model's tones from the running tank's AC at band 7 and vtune vdd / 2
     - 0.955 / 0.985 / 0.921 MHz at tt / ss_cold / ff_hot
     - -5.6% / -13.7% / +5.7% against the transistors
     - CI 6, model bench

The corners move the deviation by about as much as cap_cmim moves (10% at the wcs and bcs passives), plus the tank's own capacitance, so the step tracks the passives and not the devices. The margins are 0.059 MHz at ss_cold and 0.071 MHz at ff_hot, 5.2% and 8.2% of the deviation there, so a unit sized about 5% larger would miss at ss_cold and one about 8% smaller at ff_hot. The tones' place has more room. The middle of the tones less and plus half the 99% width lies within 413.36 to 418.66 MHz over the corners, 0.34 MHz from the band at the nearest (tt), and the search puts the middle within 0.4 MHz of 416 MHz (0.16 to 0.28 MHz off in this run). The converged reading itself agrees with 320 points a cycle within 0.05 MHz on the tones at tt (one 320-point run of the tones deck with data_driver and fsk_unit on their schematics, made while the fsk bench was designed).

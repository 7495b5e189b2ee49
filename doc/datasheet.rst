outrun-tank OOK and FSK transmitter
===================================

outrun-tank is an on-off keyed transmitter macro in IHP SG13G2 for the 413 to 419 MHz MedRadio band. It is the uplink of an implantable neural-recording chip and carries 16 Mb/s or more from one supply of 1.08 to 1.32 V over 0 to 85 C. A complementary cross-coupled LC oscillator drives the off-chip loop antenna, which is also the tank inductor. The oscillator runs only while data is high. On every rising data edge a start-up boost injects a decaying current pulse into antp, so the tank starts from a defined amplitude and grows with extra drive. While data is low an NMOS switch shorts the tank and the tail mirror and its reference branch are cut, so a one ends within a few nanoseconds and the macro draws only leakage between ones.

With mode high the macro sends binary continuous-phase FSK at 4 Mb/s on the same tank. The oscillator runs for the whole packet after one boost as mode rises, and fsk_unit switches about 70 fF across the tank while data is low, so data low sends the low tone and data high the high tone, about 2 MHz apart.

.. code-block:: text

                         vdd
                          |
     ibias ------- tail_mirror ---- tail
                     |  en  enb      |
     data --+        |               osc_core ------+------ antp --+
            +-- data_driver                         |              |
     mode --+        |  kick hold swb               |              |
                     |    |     +-- tank_switch ----+              )  antenna
                     |  boost ---------------------> antp          )  20 nH, Q 30
                     |  fsk ------- fsk_unit ------+               )  (off chip)
     band[3:0] ------------------- cap_bank -------+               )
     vtune ----------------------- varactor -------+------ antn --+

Figures are marked by their source: *extracted* is a transistor simulation of the drawn macro ook_tx from its own extraction (Magic's flat extraction of the whole macro with the fingers merged, so the wiring between the eight cells is in it), or, for a block bench, of its cell's own extraction. The merge writes each device as one instance of its fingers (ng), and the kit's model divides the gate fringe capacitance by ng, so this netlist carries less capacitance on the tank than the same extraction simulated one device a finger, and its carrier frequencies, tuning edges, bands and settings read higher than on that netlist, which was not simulated. *schematic* is the same with every cell from its schematic, and *model* is the envelope model, whose parameters come from block simulations of the extracted cells at the same corner. The data and mode buffers of the benches, the kit's ``sg13g2_buf_2`` standing for the chip's digital core, are simulated from the kit's layout, extracted. Unless a row names another run, a figure is from the CI run of ``.ci/run`` in a clean clone on 2026-12-25 at commit c867591. The figures of the prbs bench (the PRBS7 rows, the converged carrier rows and their spread, the energy per bit at the tuned setting and the settings that the prbs search chose) are from the CI run at commit 5135008 on the same day, with the same circuits, after the searches' band loop was mended (design failures, FSK search that never ended at the ss crossing). Runs named *budget* were made by ``make budget`` on 2026-12-24 on the circuit of release 3, before the varactor's gate divider (Rtp, Rtn), the 28-finger tail and fsk_unit, as listed in the error budget (Runs), and were not repeated. The corners are tt (typical devices and passives, 1.2 V, 27 C), ss_cold (slow devices, wcs passives, 1.08 V, 0 C) and ff_hot (fast devices, bcs passives, 1.32 V, 85 C).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one domain with the digital core that drives data
   * - data
     - input
     - CMOS level; in OOK high transmits, in FSK high sends the high tone; driven by a standard cell (the benches use ``sg13g2_buf_2``)
   * - mode
     - input
     - CMOS level, low for OOK and high for FSK; changed only between packets, while data is low
   * - ibias
     - input
     - 20 uA drawn out of the pin by the chip's bias source; the macro cuts it while data and mode are both low
   * - vtune
     - input
     - tuning voltage, 0.1 V to vdd - 0.1 V, from a source of about 10 kOhm
   * - band0 to band3
     - input
     - static bank code, CMOS level, band0 the least significant bit
   * - antp, antn
     - inout
     - antenna pins; the loop antenna connects across them

Layout
------

The macro is one drawn cell, ook_tx, 494 um by 164 um (81,055 um2), with a substrate tie ring on vss around it. The antenna edge is on the left. antp and antn run from it as two TopMetal2 buses that mirror each other about the horizontal tank axis, over cap_bank, varactor, fsk_unit and the core. data_driver and tail_mirror sit past the end of the buses at the right. The abstract ``build/lef/ook_tx.lef`` is written from the layout by Magic. It gives each pin every shape of its net inside the macro (GatPoly to TopMetal2 for antp and antn, GatPoly to Metal4 for the band pins and vss, GatPoly to Metal3 for data and mode), holds as obstruction only the other nets' shapes, from GatPoly to TopMetal1 with nothing on TopMetal2, and gives no pin a direction or use, so vdd and vss are not marked as power and ground. Its picture is written from the built layout by ``make plots``.

.. image:: layout_ook_tx.png

Pin positions are given from the lower-left corner of the abstract, at the label of each pin.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - layer
     - edge
     - position (x, y in um)
   * - antp
     - TopMetal2
     - left
     - 0, 105 to 160 (label at 1.0, 132.5)
   * - antn
     - TopMetal2
     - left
     - 0, 4 to 59 (label at 1.0, 31.5)
   * - vdd
     - Metal2
     - right
     - 493.3, 119.0
   * - mode
     - Metal3
     - right
     - 493.3, 108.5
   * - data
     - Metal3
     - right
     - 493.3, 102.0
   * - vss
     - Metal1
     - ring
     - the ring, labelled at 493.5, 83.0
   * - band3, band2, band1, band0
     - Metal4
     - right
     - 493.3, 15.0, 13.0, 11.0 and 9.0
   * - vtune
     - Metal2
     - bottom
     - 273.5, 0.8
   * - ibias
     - Metal3
     - bottom
     - 471.0, 0.8

The series resistance of the loop wiring between the antenna pins and the tank capacitance (the buses, their via stacks, the bank's straps and the pad trunks) is 39.6 mOhm a side, 79.1 mOhm for the loop, counted in squares and cuts from the kit's sheet and via resistances and weighted by the share of the tank current at band 15. The benches carry it in series with each pin, since a capacitance-only extraction leaves it out. The extracted wiring of antp to vss is 279.5 fF and of antn 273.9 fF, 5.6 fF apart, with the boost's drain on antp.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - 0
     - 27
     - 85
     - C
   * - bias current out of ibias
     -
     - 20
     -
     - uA
   * - vtune
     - 0.1
     -
     - vdd - 0.1
     - V
   * - data rate (OOK, NRZ)
     -
     -
     - 16
     - Mb/s
   * - data rate (FSK, NRZ)
     -
     - 4
     -
     - Mb/s
   * - antenna inductance, Q at 416 MHz
     -
     - 20, 30
     -
     - nH, -
   * - capacitance from each antenna pin to ground (pad and routing)
     -
     - 0.3
     -
     - pF

Every figure below was simulated at these typical antenna, bias and pad values. The data edges are those of ``sg13g2_buf_2`` driven with 100 ps edges.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three corners, and the corner is named where it sets the value. A row marked *tt only* was simulated at typical alone.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 17

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - source
   * - rise time, data at 10% to envelope at 90%
     - worst edge, bands 0 and 15, first edge after 2 us idle included
     - 6.59 (ff_hot)
     - 10.78
     - 21.62 (ss_cold)
     - ns
     - extracted
   * - rise time over 20 fixed-seed mismatch samples
     - tt only, worst edge of each sample, edges stimulus with the step paced through the idle
     - 10.49
     - 10.78 (mean)
     - 11.22
     - ns
     - extracted
   * - fall time, envelope 90% to 10%
     - worst edge, bands 0 and 15
     - 1.66 (tt)
     - 1.66
     - 2.14 (ss_cold)
     - ns
     - extracted
   * - edge rate, 0.75 / (rise + fall)
     - worst edges
     - 31.6 (ss_cold)
     - 62.2
     - 86.3 (ff_hot)
     - Mb/s
     - extracted
   * - PRBS7 bit errors at 16 Mb/s
     - one period after 1 us of idle, at the tuned setting: band 5, 3 and 8 with vtune 0.600, 0.589 and 0.486 V at tt, ss_cold and ff_hot
     - 
     - 0
     - 0
     - bits
     - extracted
   * - PRBS7 eye height at 16 Mb/s
     - as above, best sampling phase, in % of the steady amplitude
     - 99.97 (ff_hot)
     - 100.05
     - 100.05 (tt)
     - %
     - extracted
   * - carrier, four-cycle groups, converged
     - at the tuned setting, over the first one after 2 us of idle, the longest one of PRBS7 and single ones after one and six zeros, from 15 ns after each rising edge to 5 ns before each fall, extrapolated from 80 and 160 points a cycle
     - 413.84 (ff_hot)
     - 414.37 to 417.32
     - 418.42 (ff_hot)
     - MHz
     - extracted
   * - carrier spread over those ones
     - as above, highest less lowest
     - 2.05 (ss_cold)
     - 2.94
     - 4.59 (ff_hot)
     - MHz
     - extracted
   * - steady differential amplitude, peak
     - every band at vtune 0.1 V, vdd / 2 and vdd - 0.1 V
     - 340 (ss_cold, band 15)
     - 408 to 569
     - 569 (tt)
     - mV
     - extracted
   * - steady amplitude over 20 fixed-seed mismatch samples
     - ss_cold only, band 15, vtune vdd - 0.1 V
     - 302.2
     - 338.8 (mean), sigma 16.3
     - 371.7
     - mV
     - extracted
   * - peak envelope over a one against steady
     - bands 0 and 15, first edge after idle included
     - 1.19 (ss_cold)
     - 1.28
     - 1.46 (ff_hot)
     - 
     - extracted
   * - lower edge of the continuous tuning range holding 416 MHz
     - all bands and vtune; read at 40 points a carrier cycle, see below
     - 355.4 (ss_cold)
     - 370.0
     - 386.0 (ff_hot)
     - MHz
     - extracted
   * - upper edge of that range
     - as above
     - 435.7 (ss_cold)
     - 449.6
     - 463.0 (ff_hot)
     - MHz
     - extracted
   * - integration bias of the carrier figures, simulated against true
     - band 7, vtune = vdd / 2, 40 against 160 points a carrier cycle (design review, Step rule and integration bias), circuit of release 3; amplitudes read 1.65 to 1.91% low
     - -2.07 (tt)
     - -2.07
     - -1.40 (ss_cold)
     - MHz
     - extracted
   * - carrier at band 7, vtune = vdd / 2
     - data held high, tuning bench, 40 points a cycle
     - 394.8 (ss_cold)
     - 405.4
     - 418.6 (ff_hot)
     - MHz
     - extracted
   * - carrier drift with temperature
     - tt, band 7, 0 to 85 C, budget run carrier_temperature, circuit of release 3
     - 
     - -22
     - 
     - kHz/K
     - extracted
   * - carrier change with supply
     - tt, band 7, vtune = vdd / 2, 1.08 to 1.32 V, budget run carrier_supply, circuit of release 3
     - 
     - -11.7
     - 
     - MHz/V
     - extracted
   * - supply power with data held high
     - band 7, vtune = vdd / 2, budget run carrier_corners, circuit of release 3 (26-finger tail)
     - 277 (ss_cold)
     - 349
     - 424 (ff_hot)
     - uW
     - extracted
   * - average power, 1010 at 16 Mb/s, bias included
     - tt only, band 7
     - 
     - 379
     - 
     - uW
     - extracted
   * - energy per bit, PRBS7 at 16 Mb/s
     - at the tuned setting, vdd and bias
     - 13.72 (ss_cold)
     - 17.82
     - 22.59 (ff_hot)
     - pJ
     - extracted
   * - current with data held low, every supplied pin
     - ff_hot only, bands 0 and 15, 3 us after the last one, mode low
     - 0.40
     - 
     - 0.66
     - uA
     - extracted
   * - largest voltage across a gate oxide
     - ff_hot only, bands 0 and 15, vtune high
     - 
     - 
     - 1.43
     - V
     - extracted
   * - boost charge per rising edge
     - boost block bench, into a tank node loaded as the core loads it
     - 13.8 (ss_cold)
     - 17.2
     - 21.9 (ff_hot)
     - pC
     - extracted
   * - 16 Mb/s eye height, long PRBS7 (16 periods)
     - band 15, noise floor included, 0 bit errors
     - 95.79 (ss_cold)
     - 99.97
     - 99.97 (tt)
     - %
     - model
   * - 16 Mb/s eye height, PRBS15 stretch of 4095 bits
     - as above
     - 95.78 (ss_cold)
     - 99.73
     - 99.73 (tt)
     - %
     - model
   * - 20 Mb/s eye height, long PRBS7 (16 periods)
     - as above
     - 95.68 (ss_cold)
     - 99.97
     - 99.97 (tt)
     - %
     - model
   * - 20 Mb/s eye height, PRBS15 stretch of 4095 bits
     - as above
     - 95.67 (ss_cold)
     - 99.83
     - 99.83 (tt)
     - %
     - model
   * - differential noise floor at the antenna, estimate
     - tank released (switch open, tail still off), devices at their idle operating point
     - 19.6 (ss_cold)
     - 21.3
     - 24.3 (ff_hot)
     - uV rms
     - model

The carrier rows are judged where the product runs: the prbs bench first searches, at its own corner, the band and vtune that put the middle of the carrier within 0.3 MHz of 416 MHz on the converged reading (0.154, 0.123 and 0.132 MHz off at tt, ss_cold and ff_hot), then runs PRBS7 there. The carrier spread is the project's own row, with a limit of 3 MHz. It is met at tt (2.94 MHz) and ss_cold and missed at ff_hot (4.59 MHz), where the carrier climbs inside each one while the envelope settles from the boost's overshoot (design failures, Carrier spread at the tuned setting). The carrier stays within 413 to 419 MHz at every corner, with 0.58 MHz to spare at ff_hot (418.42 MHz).

The carrier rows and the FSK tones are converged readings: each is run with its step held at 80 and at 160 points a carrier cycle and extrapolated as f160 + (f160 - f80) / 3, which agreed with a run at 320 points a cycle within 0.031 MHz on the row figures (design review, Converged readings). The other frequencies, the tuning range and the carrier at band 7, are read at 40 points a cycle, where the integrator reads the carrier 1.4 to 2.1 MHz low (the integration bias row). On the merged netlist the tuning edges therefore lie about that much higher than read, which leaves its lower edge's margin to 404 MHz slightly smaller and its upper edge's to 428 MHz slightly larger; on the same extraction simulated one device a finger, which was not run, the edges would lie lower (the figures' sources, at the head of this datasheet). Amplitudes read about 2% low.

The noise floor is an estimate from a ``.noise`` analysis of the tank with its devices, because ngspice has no periodic noise analysis and its devices are silent in transient. The model's eyes at ss_cold are 95.7 to 95.8% of the steady amplitude at both rates, against 99% or more at tt and ff_hot.

The energy per bit at ff_hot (22.59 pJ at the tuned setting) and at tt with 1.32 V (20.3 pJ, budget run vdd_high, circuit of release 3) is above the 20 pJ that the specification sets as a stretch target at typical. At tt with 1.2 V it is 17.82 pJ.

FSK mode
~~~~~~~~

With mode high the oscillator runs for the whole packet and data moves its frequency: data low switches fsk_unit across the tank and sends the low tone, data high sends the high tone. The tones below are converged readings at the setting that the fsk bench chose at each corner (band 5 at vtune 0.600 V at tt, band 3 at 0.540 V at ss_cold and band 8 at 0.543 V at ff_hot), and the bits come from one PRBS5 period at 4 Mb/s read at 40 points a carrier cycle.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 17

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - source
   * - PRBS5 bit errors at 4 Mb/s
     - one period after mode rises, at the tuned setting
     - 
     - 0
     - 0
     - bits
     - extracted
   * - low tone, data low
     - converged
     - 414.70 (ss_cold)
     - 415.27
     - 415.41 (ff_hot)
     - MHz
     - extracted
   * - high tone, data high
     - converged
     - 416.98 (ss_cold)
     - 417.29
     - 417.29 (tt)
     - MHz
     - extracted
   * - deviation, half the spacing of the tones
     - converged
     - 0.871 (ff_hot)
     - 1.011
     - 1.141 (ss_cold)
     - MHz
     - extracted
   * - middle of the tones against 416 MHz
     - converged, as tuned by the fsk bench
     - -0.157 (ss_cold)
     - 0.283
     - 0.283 (tt)
     - MHz
     - extracted
   * - 99% width of continuous-phase FSK at that deviation
     - 4 Mb/s, PRBS15
     - 4.57 (ff_hot)
     - 4.76
     - 4.96 (ss_cold)
     - MHz
     - extracted deviation
   * - lowest and highest frequency of that width
     - middle of the tones less and plus half the 99% width
     - 413.36 (ss_cold)
     - 413.90 to 418.66
     - 418.66 (tt)
     - MHz
     - extracted
   * - tone settled within 10% of the spacing after a data edge
     - converged tones run, worst edge
     - 4.68 (tt)
     - 4.68
     - 5.06 (ff_hot)
     - ns
     - extracted
   * - amplitude of the two tones against each other
     - PRBS5 run, difference over mean
     - 0.35 (ff_hot)
     - 0.43
     - 0.81 (ss_cold)
     - %
     - extracted
   * - start, mode at 10% to envelope at 90%
     - after 1 us with mode low
     - 5.67 (ff_hot)
     - 8.21
     - 13.18 (ss_cold)
     - ns
     - extracted
   * - low tone of the first zero after mode rises, against the settled low tone
     - PRBS5 run, mode rising after 1 us low, first bit 100 ns later
     - -0.370 (tt)
     - -0.370
     - +0.016 (ss_cold)
     - MHz
     - extracted
   * - low tone within 10% of the tone spacing of its settled value, from mode rising
     - as above, every later zero inside
     - 100 (ss_cold, ff_hot)
     - 350
     - 350 (tt)
     - ns
     - extracted
   * - low tone within 0.05 MHz of its settled value, from mode rising
     - as above
     - 100 (ss_cold)
     - 1350
     - 1350 (tt)
     - ns
     - extracted
   * - average power in FSK mode, bias included
     - PRBS5 at 4 Mb/s
     - 293.6 (ss_cold)
     - 371.1
     - 453.1 (ff_hot)
     - uW
     - extracted
   * - capacitance step of fsk_unit
     - block bench, 416 MHz, 300 to 1125 mV of swing
     - 60.2 (ff_hot)
     - 69.0
     - 77.8 (ss_cold)
     - fF
     - extracted

The 99% width is that of ideal continuous-phase FSK at 4 Mb/s and the measured deviation, over PRBS15, and the band edges are the middle of the two tones less and plus half of it. The tone settling is read on the converged tones run, because at 40 points a cycle the integrator's error changes across an edge by more than 10% of the spacing. The PRBS5 run slices each bit against the middle of its own bit frequencies, since at 40 points both tones read low by more than the deviation.

The tone settles far more slowly after mode rises than after a data edge. The low tone of each zero of the PRBS5 run is compared with the settled low tone of the same run (the median of the zeros of its second half), both read at 40 points a cycle, so the integration bias largely cancels. The first zero reads 0.370 MHz low at tt, 0.016 MHz high at ss_cold and 0.166 MHz low at ff_hot. Every zero stays within 10% of the tone spacing of the settled value from 350 ns after mode rises at tt and from the first zero (100 ns) at ss_cold and ff_hot, and within 0.05 MHz from 1.35 us at tt, 100 ns at ss_cold and 350 ns at ff_hot. The times are taken at the start of a zero, so they are resolved to one bit (250 ns), and only the low tone is read. The bench's own slicer decodes every bit, the first included.

A packet in FSK mode must therefore open with a preamble. The first bit that must be read within 10% of the tone spacing must start at least 350 ns after mode rises, which is a preamble of 2 bits at 4 Mb/s (500 ns) when the first bit starts as mode rises. Within 0.05 MHz it must start at least 1.35 us after mode rises, which is a preamble of 6 bits (1.5 us). tt sets both figures. ss_cold needs 1 bit for either, and ff_hot 1 and 2 bits (fsk bench of the CI run at c867591).

Spectrum
~~~~~~~~

The widths below are model figures, from the envelope model's records of 4095 bits of PRBS15 at each corner: for OOK the envelope at 16 Mb/s sampled at 1 ns, and for FSK the phase integrated from the tones and their transition at 4 Mb/s sampled at 2 ns (Welch spectra with Hann segments, about 120 and 30 kHz of resolution). The OOK figure follows the envelope alone and leaves out the carrier's own movement within a one.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 17

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - source
   * - OOK 99% width
     - 16 Mb/s, envelope of 4095 bits of PRBS15, band 15
     - 63.9 (ss_cold)
     - 73.9
     - 76.9 (ff_hot)
     - MHz
     - model
   * - OOK -20 dB width
     - as above, against the carrier line at about 120 kHz of resolution
     - 9.5 (tt)
     - 9.5
     - 11.3 (ff_hot)
     - MHz
     - model
   * - FSK 99% width
     - 4 Mb/s, phase of 4095 bits of PRBS15, tones of band 7 at vtune vdd / 2
     - 4.59 (ff_hot)
     - 4.64
     - 4.69 (ss_cold)
     - MHz
     - model
   * - FSK -20 dB width
     - as above, about 30 kHz of resolution
     - 5.06 (ss_cold)
     - 5.07
     - 5.09 (ff_hot)
     - MHz
     - model

On-off keying at 16 Mb/s occupies far more than the band's 6 MHz, as its data rate implies: the main lobe of NRZ keying at 16 Mb/s is 32 MHz wide, and the boost's edges widen it. The -20 dB width of OOK is measured against its carrier line, so it depends on the resolution. The FSK mode at 4 Mb/s fits a 6 MHz channel.

Curves
------

The curves are written by ``make sheet SHEET_RUN=FOLDER`` (``outrun_tank/sheet.py``) from the run folder of a whole signoff run of the models configuration, here that of the CI run at c867591. They read the model bench's and the tuning bench's records only. The layout pictures are written by ``make plots``.

.. figure:: datasheet_rise.png

   Envelope of v(antp) - v(antn) on the first rising edge after 2 us of idle at band 15, normalised to its steady amplitude, extracted (solid) and model (dashed) at each corner. Model bench of the CI run at c867591.

.. figure:: datasheet_start.png

   The same edge over its first 40 ns, one panel a corner. The model takes its first nanoseconds from a block simulation of the tank cells with the tail and boost driven as in the macro, while the boost and tail charge the common mode; it rises within 4.8% of the transistors at every corner (4.75% at tt, 1.94% at ss_cold, 2.17% at ff_hot).

.. figure:: datasheet_fall.png

   The falling edge that follows the same one. The transistor envelope falls to about 15% of its steady amplitude within 0.7 ns at tt, 1.0 ns at ff_hot and 1.9 ns at ss_cold, and then decays more slowly. The model's fall is slower at every corner, most at ss_cold and ff_hot, and no row uses it.

.. figure:: datasheet_tuning.png

   Carrier against vtune for every band at each corner, extracted, tuning bench of the CI run at c867591, read at 40 points a carrier cycle. The grey band is 404 to 428 MHz.

.. figure:: datasheet_eye16.png

   Eye of a long PRBS7 (16 periods) at 16 Mb/s on the model at tt, band 15, model bench of the CI run at c867591, over two bit periods, with the chosen sampling phase dotted.

.. figure:: datasheet_eye20.png

   The same at 20 Mb/s.

.. figure:: datasheet_spectrum.png

   Spectra of both modes on the model at tt, against their peak, with the 6 MHz of the band shaded: OOK at 16 Mb/s from the envelope of 4095 bits of PRBS15 at band 15, and FSK at 4 Mb/s from the phase of the same length of PRBS15 with the tones of band 7.

The eight drawn cells, from their GDS:

.. list-table::
   :header-rows: 1

   * - osc_core
     - tank_switch
     - tail_mirror
   * - .. image:: layout_osc_core.png
          :width: 200
     - .. image:: layout_tank_switch.png
          :width: 200
     - .. image:: layout_tail_mirror.png
          :width: 200
   * - boost
     - cap_bank
     - varactor
   * - .. image:: layout_boost.png
          :width: 200
     - .. image:: layout_cap_bank.png
          :width: 200
     - .. image:: layout_varactor.png
          :width: 200
   * - data_driver
     - fsk_unit
     -
   * - .. image:: layout_data_driver.png
          :width: 200
     - .. image:: layout_fsk_unit.png
          :width: 200
     -

Choosing the band and vtune
---------------------------

The bank steps the carrier by about 3.5 to 6.3 MHz per band code, and vtune covers about 7.5 to 12 MHz within one band, so the bands overlap at every corner and the carrier can be set anywhere from the lower to the upper tuning edge above. The band that holds 416 MHz moves with process, supply and temperature (tuning bench and the fsk search of the CI run at c867591, prbs search of the CI run at 5135008):

.. list-table::
   :header-rows: 1

   * - corner
     - bands holding 416 MHz with data held high
     - carrier at band 7, vtune 0.1 V / vdd / 2 / vdd - 0.1 V (MHz)
     - setting that the prbs search chose
     - setting that the fsk search chose
   * - tt
     - 5, 6
     - 412.4 / 405.4 / 402.5
     - band 5, vtune 0.600 V
     - band 5, vtune 0.600 V
   * - ss_cold
     - 2, 3
     - 397.1 / 394.8 / 387.2
     - band 3, vtune 0.589 V
     - band 3, vtune 0.540 V
   * - ff_hot
     - 8, 9
     - 427.6 / 418.6 / 417.8
     - band 8, vtune 0.486 V
     - band 8, vtune 0.543 V

The bands and the band 7 frequencies in this table are read at 40 points a carrier cycle, where gear integration reads the carrier 1.4 to 2.1 MHz low against 160 points (design review, Step rule and integration bias). The settings of the searches place the converged carrier, or the middle of the converged tones, within 0.3 or 0.4 MHz of 416 MHz. In FSK mode the middle of the tones, not the unswitched tone, is what must be placed at 416 MHz, because the unit lowers only one tone.

The band must therefore be chosen on each part, with the carrier measured by the system (a counter on the chip or the base station), for example by setting vtune to vdd / 2, taking the band whose carrier lies nearest the wanted frequency, and then trimming vtune. The carrier falls as vtune rises. Most of the varactor's swing lies between 0.1 V and vdd / 2 at tt and ff_hot and above vdd / 2 at ss_cold, so the tuning gain is far from constant. The carrier is not locked. After trimming it moves by about -22 kHz/K and, with vtune held at vdd / 2, by about -11.7 MHz/V of supply (budget runs on the circuit of release 3), and within a one it settles by the carrier spread above.

Not characterised
-----------------

The following have not been simulated or measured, and no figure is given for them: phase noise, spurs and the MedRadio emission mask (the spectra above come from the envelope model and leave out the carrier's own movement within an OOK one), ESD robustness of antp and antn, antennas other than 20 nH with a Q of 30 and pads other than 0.3 pF, supply ripple and ground bounce, data rates above 16 Mb/s on transistors (20 Mb/s is shown on the model only), duty cycles other than PRBS7, PRBS5, 1010 and single edges, FSK on transistors beyond one PRBS5 period, a change of mode during a packet, ageing, and the resistance of the macro's wiring beyond the loop wiring counted above, since its extraction holds capacitance only. The noise floor is an estimate. Mismatch was simulated at tt for the rise, the fall, the amplitude, the carrier and the average power, and at ss_cold for the amplitude at band 15 with vtune high (error budget and the amplitude_mismatch row); the FSK mode was not run over mismatch.

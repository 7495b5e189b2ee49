outrun-tank OOK transmitter
===========================

outrun-tank is an on-off keyed transmitter macro in IHP SG13G2 for the 413 to 419 MHz MedRadio band. It is the uplink of an implantable neural-recording chip and carries 16 Mb/s or more from one supply of 1.08 to 1.32 V over 0 to 85 C. A complementary cross-coupled LC oscillator drives the off-chip loop antenna, which is also the tank inductor. The oscillator runs only while data is high. On every rising data edge a start-up boost injects a decaying current pulse into antp, so the tank starts from a defined amplitude and grows with extra drive. While data is low an NMOS switch shorts the tank and the tail mirror and its reference branch are cut, so a one ends within a few nanoseconds and the macro draws only leakage between ones.

.. code-block:: text

                         vdd
                          |
     ibias ------- tail_mirror ---- tail
                     |  en  enb      |
     data -- data_driver             osc_core ------+------ antp --+
                     |  kick hold swb|              |              |
                     |    |     +-- tank_switch ----+              )  antenna
                     |  boost ---------------------> antp          )  20 nH, Q 30
     band[3:0] ------------------- cap_bank -------+               )  (off chip)
     vtune ----------------------- varactor -------+------ antn --+

Figures are marked by their source: *extracted* is a transistor simulation with all seven cells (data_driver, tail_mirror, osc_core, boost, tank_switch, cap_bank and varactor) from their extracted layout, *schematic* is the same with every cell from its schematic, and *model* is the envelope model, whose parameters come from block simulations of the extracted cells at the same corner. The data buffer of the benches, the kit's ``sg13g2_buf_2`` standing for the chip's digital core, is simulated from its netlist in every run. Unless a row names another run, a figure is from the CI run of ``.ci/run`` in a clean clone on 2026-12-25 at commit e3808d8. Runs named *budget* were made by ``make budget`` on 2026-12-24 on the circuit of release 3, before the varactor's gate divider (Rtp, Rtn) and the 28-finger tail, as listed in the error budget (Runs), and were not repeated. The corners are tt (typical devices and passives, 1.2 V, 27 C), ss_cold (slow devices, wcs passives, 1.08 V, 0 C) and ff_hot (fast devices, bcs passives, 1.32 V, 85 C).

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
     - CMOS level, high transmits; driven by a standard cell (the benches use ``sg13g2_buf_2``)
   * - ibias
     - input
     - 20 uA drawn out of the pin by the chip's bias source; the macro cuts it while data is low
   * - vtune
     - input
     - tuning voltage, 0.1 V to vdd - 0.1 V, from a source of about 10 kOhm
   * - band0 to band3
     - input
     - static bank code, CMOS level, band0 the least significant bit
   * - antp, antn
     - inout
     - antenna pins; the loop antenna connects across them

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
     - 6.57 (ff_hot)
     - 10.81
     - 21.89 (ss_cold)
     - ns
     - extracted
   * - rise time over 20 fixed-seed mismatch samples
     - tt only, worst edge of each sample
     - 10.39
     - 10.94 (mean)
     - 11.29
     - ns
     - extracted
   * - fall time, envelope 90% to 10%
     - worst edge, bands 0 and 15
     - 1.24 (tt)
     - 1.24
     - 2.19 (ss_cold)
     - ns
     - extracted
   * - edge rate, 0.75 / (rise + fall)
     - worst edges
     - 31.1 (ss_cold)
     - 62.2
     - 86.5 (ff_hot)
     - Mb/s
     - extracted
   * - PRBS7 bit errors at 16 Mb/s
     - one period after 1 us of idle, at the tuned setting: band 5, 3 and 8 with vtune 0.600, 0.598 and 0.491 V at tt, ss_cold and ff_hot
     - 
     - 0
     - 0
     - bits
     - extracted
   * - PRBS7 eye height at 16 Mb/s
     - as above, best sampling phase, in % of the steady amplitude
     - 99.89 (ff_hot)
     - 99.97
     - 100.09 (ss_cold)
     - %
     - extracted
   * - carrier over the ones of PRBS7, four-cycle groups
     - as above, from 15 ns after each rising edge to 5 ns before each fall
     - 413.97 (ff_hot)
     - 414.82 to 417.73
     - 418.25 (ff_hot)
     - MHz
     - extracted
   * - carrier spread within a one
     - as above, highest less lowest
     - 2.22 (ss_cold)
     - 2.91
     - 4.28 (ff_hot)
     - MHz
     - extracted
   * - steady differential amplitude, peak
     - every band at vtune 0.1 V, vdd / 2 and vdd - 0.1 V
     - 357 (ss_cold, band 15)
     - 423 to 590
     - 592 (ff_hot, band 0)
     - mV
     - extracted
   * - steady amplitude over 20 fixed-seed mismatch samples
     - ss_cold only, band 15, vtune vdd - 0.1 V
     - 320.0
     - 359.6 (mean), sigma 18.8
     - 396.3
     - mV
     - extracted
   * - peak envelope over a one against steady
     - bands 0 and 15, first edge after idle included
     - 1.17 (ss_cold)
     - 1.26
     - 1.44 (ff_hot)
     - 
     - extracted
   * - lower edge of the continuous tuning range holding 416 MHz
     - all bands and vtune; read at 40 points a carrier cycle, see below
     - 356.5 (ss_cold)
     - 371.2
     - 387.3 (ff_hot)
     - MHz
     - extracted
   * - upper edge of that range
     - as above
     - 437.4 (ss_cold)
     - 451.2
     - 464.8 (ff_hot)
     - MHz
     - extracted
   * - integration bias of the carrier figures, simulated against true
     - band 7, vtune = vdd / 2, 40 against 160 points a carrier cycle (design review, Integration bias); amplitudes read 1.65 to 1.91% low
     - -2.07 (tt)
     - -2.07
     - -1.40 (ss_cold)
     - MHz
     - extracted
   * - carrier at band 7, vtune = vdd / 2
     - data held high, tuning bench
     - 396.1 (ss_cold)
     - 407.1
     - 420.1 (ff_hot)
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
     - 378
     - 
     - uW
     - extracted
   * - energy per bit, PRBS7 at 16 Mb/s
     - at the tuned setting, vdd and bias
     - 13.71 (ss_cold)
     - 17.79
     - 22.55 (ff_hot)
     - pJ
     - extracted
   * - current with data held low, every supplied pin
     - ff_hot only, bands 0 and 15, 3 us after the last one
     - 0.36
     - 
     - 0.63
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
     - 95.74 (ss_cold)
     - 99.96
     - 99.96 (tt)
     - %
     - model
   * - 16 Mb/s eye height, PRBS15 stretch of 4095 bits
     - as above
     - 95.71 (ss_cold)
     - 99.78
     - 99.78 (tt)
     - %
     - model
   * - 20 Mb/s eye height, long PRBS7 (16 periods)
     - as above
     - 95.66 (ss_cold)
     - 99.93
     - 99.93 (tt)
     - %
     - model
   * - 20 Mb/s eye height, PRBS15 stretch of 4095 bits
     - as above
     - 95.65 (ss_cold)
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

The carrier rows are judged where the product runs: the prbs bench first searches, at its own corner, the band and vtune that put the middle of the carrier over a short pattern within 0.3 MHz of 416 MHz (0.254, -0.029 and 0.020 MHz off at tt, ss_cold and ff_hot), then runs PRBS7 there. The carrier spread is the project's own row, with a limit of 3 MHz. It is met at tt and ss_cold and missed at ff_hot, where the carrier climbs inside each one while the envelope settles from the boost's overshoot (design failures, Carrier spread at the tuned setting). The carrier stays within 413 to 419 MHz over the ones of PRBS7 at every corner.

Every carrier figure is read from transients at 40 points a carrier cycle, and the integrator reads the carrier 1.4 to 2.1 MHz low there (the integration bias row). The tuning edges therefore lie about that much higher in truth, which leaves the lower edge's margin to 404 MHz slightly smaller and the upper edge's to 428 MHz slightly larger, and the tuned setting puts the true carrier about 1.4 to 2.1 MHz above 416 MHz; a part tuned on the system's own counter is not affected. Spreads are differences at the same step and move far less. Amplitudes read about 2% low.

The noise floor is an estimate from a ``.noise`` analysis of the tank with its devices, because ngspice has no periodic noise analysis and its devices are silent in transient. The model's eyes at ss_cold are about 95.7% of the steady amplitude at both rates, against 99% or more at tt and ff_hot.

The energy per bit at ff_hot (22.55 pJ at the tuned setting) and at tt with 1.32 V (20.3 pJ, budget run vdd_high, circuit of release 3) is above the 20 pJ that the specification sets as a stretch target at typical. At tt with 1.2 V it is 17.79 pJ.

Curves
------

The curves are written by ``make sheet SHEET_RUN=FOLDER`` (``outrun_tank/sheet.py``) from the run folder of a whole signoff run of the models configuration, here that of the CI run at e3808d8. The layout pictures are written by ``make plots``.

.. figure:: datasheet_rise.png

   Envelope of v(antp) - v(antn) on the first rising edge after 2 us of idle at band 15, normalised to its steady amplitude, extracted (solid) and model (dashed) at each corner. Model bench of the CI run at e3808d8.

.. figure:: datasheet_start.png

   The same edge over its first 40 ns, one panel a corner. The model takes its first nanoseconds from a block simulation of the tank cells with the tail and boost driven as in the macro, while the boost and tail charge the common mode; it rises within 5.4% of the transistors at every corner (1.99% at ff_hot, 4.53% at ss_cold).

.. figure:: datasheet_fall.png

   The falling edge that follows the same one. The transistor envelope falls to about 12 to 15% within about 1 ns and then decays more slowly; the model's fall is slower at ss_cold and ff_hot, and no row uses it.

.. figure:: datasheet_tuning.png

   Carrier against vtune for every band at each corner, extracted, tuning bench of the CI run at e3808d8. The grey band is 404 to 428 MHz.

.. figure:: datasheet_eye16.png

   Eye of a long PRBS7 (16 periods) at 16 Mb/s on the model at tt, band 15, over two bit periods, with the chosen sampling phase dotted.

.. figure:: datasheet_eye20.png

   The same at 20 Mb/s.

The seven drawn cells, from their GDS:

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
     -
     -
   * - .. image:: layout_data_driver.png
          :width: 200
     -
     -

Choosing the band and vtune
---------------------------

The bank steps the carrier by about 3.5 to 6.3 MHz per band code, and vtune covers about 7.5 to 12 MHz within one band, so the bands overlap at every corner and the carrier can be set anywhere from the lower to the upper tuning edge above. The band that holds 416 MHz moves with process, supply and temperature (tuning bench and prbs search of the CI run at e3808d8):

.. list-table::
   :header-rows: 1

   * - corner
     - bands holding 416 MHz with data held high
     - carrier at band 7, vtune 0.1 V / vdd / 2 / vdd - 0.1 V (MHz)
     - setting that the prbs search chose
   * - tt
     - 5, 6
     - 413.8 / 407.1 / 404.0
     - band 5, vtune 0.600 V
   * - ss_cold
     - 2, 3
     - 398.5 / 396.1 / 388.6
     - band 3, vtune 0.598 V
   * - ff_hot
     - 8, 9
     - 429.1 / 420.1 / 419.2
     - band 8, vtune 0.491 V

The frequencies in this table, like every carrier frequency of this datasheet, are read at 40 points a carrier cycle, where gear integration reads the carrier 1.4 to 2.1 MHz low against 160 points (design review, Integration bias).

The band must therefore be chosen on each part, with the carrier measured by the system (a counter on the chip or the base station), for example by setting vtune to vdd / 2, taking the band whose carrier lies nearest the wanted frequency, and then trimming vtune. The carrier falls as vtune rises. Most of the varactor's swing lies between 0.1 V and vdd / 2 at tt and ff_hot and above vdd / 2 at ss_cold, so the tuning gain is far from constant. The carrier is not locked. After trimming it moves by about -22 kHz/K and, with vtune held at vdd / 2, by about -11.7 MHz/V of supply (budget runs on the circuit of release 3), and within a one it settles by the carrier spread above.

Not characterised
-----------------

The following have not been simulated or measured, and no figure is given for them: phase noise and the transmitted spectrum (occupied bandwidth, spurs and the MedRadio emission mask), ESD robustness of antp and antn, antennas other than 20 nH with a Q of 30 and pads other than 0.3 pF, supply ripple and ground bounce, data rates above 16 Mb/s on transistors (20 Mb/s is shown on the model only), duty cycles other than PRBS7, 1010 and single edges, ageing, and the macro's own top-level layout (the seven leaf cells are drawn, the level above is not). The noise floor is an estimate. Mismatch was simulated at tt for the rise, the fall, the amplitude, the carrier and the average power, and at ss_cold for the amplitude at band 15 with vtune high (error budget and the amplitude_mismatch row).

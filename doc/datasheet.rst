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

Figures are marked by their source: *extracted* is a transistor simulation with the six drawn cells (tail_mirror, osc_core, boost, tank_switch, cap_bank and varactor) from their extracted layout and data_driver from its schematic, *schematic* is the same with every cell from its schematic, and *model* is the envelope model, whose parameters come from block simulations of the extracted cells at the same corner. Unless a row names another run, a figure is from the CI run of ``.ci/run`` in a clean clone on 2026-12-24 at commit aaa46b6. Runs named *budget* were made by ``make budget`` on 2026-12-24 with the same circuits, as listed in the error budget (Runs). The corners are tt (typical devices and passives, 1.2 V, 27 C), ss_cold (slow devices, wcs passives, 1.08 V, 0 C) and ff_hot (fast devices, bcs passives, 1.32 V, 85 C).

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
     - 6.55 (ff_hot)
     - 10.76
     - 19.89 (ss_cold)
     - ns
     - extracted
   * - rise time over 20 fixed-seed mismatch samples
     - tt only, worst edge of each sample
     - 10.37
     - 10.83 (mean)
     - 11.37
     - ns
     - extracted
   * - fall time, envelope 90% to 10%
     - worst edge, bands 0 and 15
     - 1.78 (tt)
     - 1.78
     - 2.25 (ss_cold)
     - ns
     - extracted
   * - edge rate, 0.75 / (rise + fall)
     - worst edges
     - 33.9 (ss_cold)
     - 59.8
     - 87.1 (ff_hot)
     - Mb/s
     - extracted
   * - PRBS7 bit errors at 16 Mb/s
     - one period after 1 us of idle, band 7, vtune = vdd / 2
     -
     - 0
     - 0
     - bits
     - extracted
   * - PRBS7 eye height at 16 Mb/s
     - as above, best sampling phase, in % of the steady amplitude
     - 99.0 (tt)
     - 99.0
     - 99.8 (ss_cold)
     - %
     - extracted
   * - steady differential amplitude, peak
     - every band at vtune 0.1 V, vdd / 2 and vdd - 0.1 V
     - 329 (ss_cold, band 15)
     - 397 to 562
     - 562 (tt, band 0)
     - mV
     - extracted
   * - peak envelope over a one against steady
     - bands 0 and 15, first edge after idle included
     - 1.21 (ss_cold)
     - 1.29
     - 1.48 (ff_hot)
     -
     - extracted
   * - lower edge of the continuous tuning range holding 416 MHz
     - all bands and vtune
     - 356.5 (ss_cold)
     - 371.3
     - 387.6 (ff_hot)
     - MHz
     - extracted
   * - upper edge of that range
     - all bands and vtune
     - 438.0 (ss_cold)
     - 452.1
     - 465.9 (ff_hot)
     - MHz
     - extracted
   * - carrier at band 7, vtune = vdd / 2
     - data held high, budget run carrier_corners
     - 395.9 (ss_cold)
     - 406.1
     - 420.5 (ff_hot)
     - MHz
     - extracted
   * - carrier drift with temperature
     - tt, band 7, 0 to 85 C, budget run carrier_temperature
     -
     - -22
     -
     - kHz/K
     - extracted
   * - carrier change with supply
     - tt, band 7, vtune = vdd / 2, 1.08 to 1.32 V, budget run carrier_supply
     -
     - -11.7
     -
     - MHz/V
     - extracted
   * - supply power with data held high
     - band 7, vtune = vdd / 2, budget run carrier_corners
     - 277 (ss_cold)
     - 349
     - 424 (ff_hot)
     - uW
     - extracted
   * - average power, 1010 at 16 Mb/s, bias included
     - tt only, band 7
     -
     - 368
     -
     - uW
     - extracted
   * - energy per bit, PRBS7 at 16 Mb/s
     - band 7, vdd and bias
     - 13.1 (ss_cold)
     - 17.1
     - 21.7 (ff_hot)
     - pJ
     - extracted
   * - current with data held low, every supplied pin
     - ff_hot only, bands 0 and 15, 3 us after the last one
     - 0.35
     -
     - 0.62
     - uA
     - extracted
   * - largest voltage across a gate oxide
     - ff_hot only, bands 0 and 15, vtune high
     -
     -
     - 1.44
     - V
     - extracted
   * - boost charge per rising edge
     - boost block bench, into a tank node loaded as the core loads it
     - 13.8 (ss_cold)
     - 17.3
     - 22.1 (ff_hot)
     - pC
     - extracted
   * - carrier spread within a one
     - four-cycle groups over PRBS7 from 15 ns after each rising edge to 5 ns before each fall; ``signoff sim`` at commit 7d639cc
     - 2.73 (tt)
     - 2.73
     - 6.20 (ss_cold)
     - MHz
     - extracted
   * - 16 Mb/s eye height, long PRBS7 (16 periods)
     - band 15, noise floor included, 0 bit errors
     - 99.96 (ff_hot)
     - 99.97
     - 99.97
     - %
     - model
   * - 16 Mb/s eye height, PRBS15 stretch of 4095 bits
     - as above; ``signoff sim`` of the model bench at commit 3a644f4, 2026-12-24
     - 99.96 (ss_cold)
     - 99.97
     - 99.97
     - %
     - model
   * - 20 Mb/s eye height, long PRBS7 (16 periods)
     - band 15, noise floor included, 0 bit errors
     - 99.96 (ff_hot)
     - 99.97
     - 99.97
     - %
     - model
   * - 20 Mb/s eye height, PRBS15 stretch of 4095 bits
     - band 15, noise floor included, 0 bit errors
     - 99.96 (ff_hot)
     - 99.97
     - 99.97
     - %
     - model
   * - differential noise floor at the antenna, estimate
     - tank released (switch open, tail still off), devices at their idle operating point
     - 19.6 (ss_cold)
     - 21.3
     - 24.4 (ff_hot)
     - uV rms
     - model

The carrier spread is the project's own row, with a limit of 3 MHz. It is met at tt and missed at ss_cold, where the carrier drifts while the varactor gates recover behind their bias resistors, and at ff_hot, where it settles with the envelope after the overshoot. The noise floor is an estimate from a ``.noise`` analysis of the tank with its devices, because ngspice has no periodic noise analysis and its devices are silent in transient.

The energy per bit at ff_hot (21.7 pJ) and at tt with 1.32 V (20.3 pJ, budget run vdd_high) is above the 20 pJ that the specification sets as a stretch target at typical. At tt with 1.2 V it is 17.1 pJ.

Curves
------

The curves are written by ``make sheet SHEET_RUN=FOLDER`` (``outrun_tank/sheet.py``) from the run folder of a whole signoff run of the models configuration, here that of the CI run at aaa46b6. The layout picture is written by ``make plots``.

.. figure:: datasheet_rise.png

   Envelope of v(antp) - v(antn) on the first rising edge after 2 us of idle at band 15, normalised to its steady amplitude, extracted (solid) and model (dashed) at each corner. Model bench of the CI run at aaa46b6.

.. figure:: datasheet_fall.png

   The falling edge that follows the same one. The transistor envelope falls to about 12 to 15% within about 1 ns and then decays more slowly.

.. figure:: datasheet_tuning.png

   Carrier against vtune for every band at each corner, extracted, tuning bench of the CI run at aaa46b6. The grey band is 404 to 428 MHz.

.. figure:: datasheet_eye16.png

   Eye of a long PRBS7 (16 periods) at 16 Mb/s on the model at tt, band 15, over two bit periods, with the chosen sampling phase dotted.

.. figure:: datasheet_eye20.png

   The same at 20 Mb/s.

The six drawn cells, from their GDS:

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

Choosing the band and vtune
---------------------------

The bank steps the carrier by about 3.5 to 6 MHz per band code, and vtune covers about 7.5 to 12 MHz within one band, so the bands overlap at every corner and the carrier can be set anywhere from the lower to the upper tuning edge above. The band that holds 416 MHz moves with process, supply and temperature:

.. list-table::
   :header-rows: 1

   * - corner
     - bands holding 416 MHz
     - carrier at band 7, vtune 0.1 V / vdd / 2 / vdd - 0.1 V (MHz)
   * - tt
     - 5, 6
     - 414.3 / 406.2 / 404.2
   * - ss_cold
     - 2, 3
     - 398.7 / 395.9 / 388.6
   * - ff_hot
     - 8, 9, 10
     - 429.9 / 420.5 / 419.8

The band must therefore be chosen on each part, with the carrier measured by the system (a counter on the chip or the base station), for example by setting vtune to vdd / 2, taking the band whose carrier lies nearest the wanted frequency, and then trimming vtune. The carrier falls as vtune rises. Most of the varactor's swing lies between 0.1 V and vdd / 2 at tt and ff_hot and above vdd / 2 at ss_cold, so the tuning gain is far from constant. The carrier is not locked. After trimming it moves by about -22 kHz/K and, with vtune held at vdd / 2, by about -11.7 MHz/V of supply, and within a one it settles by the carrier spread above.

Not characterised
-----------------

The following have not been simulated or measured, and no figure is given for them: phase noise and the transmitted spectrum (occupied bandwidth, spurs and the MedRadio emission mask), ESD robustness of antp and antn, antennas other than 20 nH with a Q of 30 and pads other than 0.3 pF, supply ripple and ground bounce, data rates above 16 Mb/s on transistors (20 Mb/s is shown on the model only), duty cycles other than PRBS7, 1010 and single edges, ageing, and the macro's own top-level layout (the seven leaf cells are drawn, the level above is not). The noise floor is an estimate. Mismatch was simulated at tt for the rise, the fall, the amplitude, the carrier and the average power, and at ss_cold for the amplitude at band 15 with vtune high (error budget).

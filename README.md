# outrun-tank

outrun-tank is an on-off keyed transmitter macro in IHP SG13G2 for the 413 to 419 MHz MedRadio band, the uplink of an implantable neural-recording chip. It carries 16 Mb/s from one supply of 1.08 to 1.32 V over 0 to 85 C. A complementary cross-coupled LC oscillator drives the off-chip loop antenna, which is also the tank inductor (20 nH, Q of 30). The oscillator runs only while data is high. A start-up boost injects a decaying current pulse into one tank node on every rising data edge, an NMOS switch shorts the tank while data is low, and the tail mirror and its reference branch are cut between ones, so the macro draws only leakage then.

With mode high the same tank sends binary continuous-phase FSK at 4 Mb/s instead. The oscillator then runs for the whole packet, the boost fires once as mode rises, and fsk_unit switches a small capacitor across the tank while data is low, so data low sends the low tone and data high the high tone. mode is changed only between packets, with data low.

```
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
```

![ook_tx](doc/layout_ook_tx.png)

The macro, ook_tx, is one drawn cell of 494 um by 164 um (81,055 um2), placed and wired by hand in `layout/ook_tx.tcl`. The antenna edge is on the left, and antp and antn run from it as two TopMetal2 buses that mirror each other about the tank axis, over cap_bank (nearest the antenna edge), varactor, fsk_unit and the core. The core is turned so that antp faces the antp bus, the boost sits on the antp side with its drain strapped to the antp bus, and tank_switch sits beside the core. data_driver and tail_mirror sit past the end of the buses, where data, mode, band0 to band3 and vdd leave the right edge. vtune and ibias leave the bottom edge, and a substrate tie ring on vss runs around the macro. The abstract (`build/lef/ook_tx.lef`) is written from the layout by Magic.

| osc_core | tank_switch | tail_mirror |
|---|---|---|
| ![osc_core](doc/layout_osc_core.png) | ![tank_switch](doc/layout_tank_switch.png) | ![tail_mirror](doc/layout_tail_mirror.png) |
| **boost** | **cap_bank** | **varactor** |
| ![boost](doc/layout_boost.png) | ![cap_bank](doc/layout_cap_bank.png) | ![varactor](doc/layout_varactor.png) |
| **data_driver** | **fsk_unit** | |
| ![data_driver](doc/layout_data_driver.png) | ![fsk_unit](doc/layout_fsk_unit.png) | |

The eight leaves and the macro are drawn by Magic Tcl scripts in `layout/` and checked in DRC and LVS by CI. The pictures are written from the built layouts by `make plots` (`layout/png.py`).

## Results

Every figure below is from the CI run of `.ci/run` in a clean clone with an empty HOME on 2026-12-25 at commit 5135008; the final CI run, at commit b50b271 after documents alone had changed, read the same value in every row. Every deck of the whole transmitter simulates the drawn macro from its own extraction (Magic's flat extraction of ook_tx with the fingers merged, so the wiring between the leaves is in it), and the kit's `sg13g2_buf_2` buffers that feed data and mode, which stand for the chip's digital core, from the kit's layout, extracted. The model bench's block decks instantiate single leaves and simulate the leaves' own extractions. A cell gives the worst value at that corner, or the range where a row has both bounds. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, cap and res wcs) and ff_hot (1.32 V, 85 C, cap and res bcs).

The prbs bench first searches, at its own corner, the band and vtune that centre the carrier on 416 MHz, and judges PRBS7 there: band 5 at 0.600 V at tt, band 3 at 0.589 V at ss_cold and band 8 at 0.486 V at ff_hot. The fsk bench does the same for the middle of its two tones: band 5 at 0.600 V, band 3 at 0.540 V and band 8 at 0.543 V. Frequencies that place the carrier or a tone in the band (the carrier rows, the tones and their band edges) are converged readings, extrapolated from 80 and 160 points a carrier cycle. The tuning range is read at 40 points a cycle, where gear integration reads the carrier 1.4 to 2.1 MHz low (design review, Step rule and integration bias), so its true edges lie about that much higher.

The benches carry the loop wiring between the antenna pins and the tank capacitance, 39.6 mOhm a side, in series with each pin, since a capacitance-only extraction leaves it out (the fixture's comment gives the count). It cost about 9 mV of amplitude at tt against the pad trunks alone (13.7 mOhm a side) in release 5.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rise time, data at 10% to envelope at 90%, worst edge (ns) | 35 or less | 10.78 | 21.62 | 6.59 |
| rise time over 20 fixed-seed mismatch samples, paced deck (ns) | 35 or less | 11.22 | | |
| fall time, envelope 90% to 10%, worst edge (ns) | 8 or less | 1.66 | 2.14 | 2.10 |
| 0.75 / (rise + fall), worst edges (Mb/s) | 16 or more | 62.2 | 31.6 | 86.3 |
| PRBS7 bit errors at 16 Mb/s, at the tuned setting | 0 | 0 | 0 | 0 |
| steady amplitude, every band and vtune end (mV peak) | 300 to 900 | 408 to 569 | 340 to 536 | 418 to 568 |
| steady amplitude over 20 mismatch samples, band 15, vtune high (mV) | 300 or more | | 302.2 to 371.7 | |
| lowest frequency of the range holding 416 MHz (MHz) | 404 or less | 370.0 | 355.4 | 386.0 |
| highest frequency of the range holding 416 MHz (MHz) | 428 or more | 449.6 | 435.7 | 463.0 |
| average power, 1010 at 16 Mb/s, bias included (uW) | 750 or less | 379.3 | | |
| standby current, every supplied pin, bands 0 and 15 (uA) | 2 or less | | | 0.66 |
| energy per bit on PRBS7 at the tuned setting, stretch (pJ) | 20 or less | 17.82 | | |
| largest gate-oxide voltage, the project's own row (V) | 1.65 or less | | | 1.433 |
| largest envelope over a one against steady, the project's own row | 1.5 or less | 1.279 | 1.185 | 1.459 |
| carrier spread over the extremes pattern, converged, the project's own row (MHz) | 3 or less | 2.94 | 2.05 | 4.59 (missed) |
| lowest four-cycle carrier over the extremes pattern, converged (MHz) | 413 or more | 414.37 | 414.86 | 413.84 |
| highest four-cycle carrier over the extremes pattern, converged (MHz) | 419 or less | 417.32 | 416.90 | 418.42 |
| middle of that carrier against 416 MHz, converged (MHz) | -0.3 to 0.3 | -0.15 | -0.12 | +0.13 |
| model rise time against the extracted transistors, band 15 after idle (%) | 15 or less | 4.75 | 1.94 | 2.17 |
| 20 Mb/s eye on the model, PRBS7 over 16 periods, stretch (%) | 0 or more | 99.97 | 95.68 | 99.05 |
| model rise, band 15 after idle, the project's own row (ns) | 35 or less | 11.29 | 22.04 | 6.44 |
| FSK: PRBS5 bit errors at 4 Mb/s, at the tuned setting | 0 | 0 | 0 | 0 |
| FSK: deviation, half the spacing of the tones, converged (MHz) | 0.8 to 1.2 | 1.011 | 1.141 | 0.871 |
| FSK: tone settled within 10% of the spacing after a data edge (ns) | 25 or less | 4.68 | 4.82 | 5.06 |
| FSK: amplitude of the two tones against each other (%) | 5 or less | 0.43 | 0.86 | 0.35 |
| FSK: start, mode at 10% to envelope at 90% (ns) | 35 or less | 8.21 | 13.18 | 5.67 |
| FSK: middle of the tones less half the 99% width, converged (MHz) | 413 or more | 413.90 | 413.36 | 414.00 |
| FSK: middle of the tones plus half the 99% width, converged (MHz) | 419 or less | 418.66 | 418.33 | 418.56 |
| FSK: average power, PRBS5 at 4 Mb/s, bias included (uW) | 750 or less | 371.1 | | |

The carrier spread over the extremes pattern is met at tt (2.94 MHz, against 3.0009 MHz in release 5 at band 5 and 0.611 V) and at ss_cold (2.05 MHz), and missed at ff_hot (4.59 MHz, against 4.67 MHz in release 5), where the carrier climbs inside each one while the envelope settles from the boost's overshoot; release 7 takes it up, and the row stays in `signoff/pending`. Over PRBS7 at 40 points a cycle the same settings read 3.01, 2.09 and 3.94 MHz. The converged middle of the carrier lies 1.28, 1.28 and 1.40 MHz above the last 40-point search run at the same setting (prbs bench).

The lowest of the 20 mismatch samples is 302.2 mV (mean 338.8 mV, sigma 16.3 mV), against 312.5 mV in release 5. The whole loop wiring in the fixture (79.1 mOhm against 27.4 mOhm) takes about 10 mV off every sample, as the design review's finding 31 foresaw, and leaves 2.2 mV of margin on the 300 mV row.

Each drawn cell has a configuration of its own (kind analog), with DRC, LVS and a block row on its extracted layout, and the macro's has its area and the standby row on Magic's own extraction of the whole macro. All nine cells are clean in DRC and matched in LVS in the same CI run.

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ook_tx | area (um2) | 100,000 or less | 81,055 | | |
| ook_tx | standby current on the macro's own extraction (uA) | 2 or less | | | 0.66 |
| ook_tx | antp's wiring capacitance to vss less antn's (fF), printed | | 5.6 | | |
| boost | charge per edge (pC) | 12.5 to 25 | 17.21 | 13.81 | 21.95 |
| tail_mirror | tail at 90% after en rises (ns) | 4.5 or less | 3.63 | 4.14 | 3.22 |
| osc_core | negative conductance at 416 MHz (mS) | 3.5 or more | 2.77 (missed) | 2.55 (missed) | 2.63 (missed) |
| tank_switch | on resistance at 0.45 V (Ohm) | 100 or less | 20.8 | 81.6 | 11.8 |
| cap_bank | MSB unit Q at 416 MHz | 60 or more | 141 | 100 | 160 |
| varactor | differential swing over vtune (pF) | 0.26 or more | 0.321 | 0.323 | 0.302 |
| data_driver | swb on both edges and kick as it falls, 10 to 90% (ps) | 150 or less | 69.3 | 107.4 | 58.7 |
| data_driver | hold at 50% ahead of kick at 50%, both data edges (ps) | 0 or more | 58.9 | 101.7 | 37.4 |
| data_driver | fsk on both data edges and as mode rises, into the drawn fsk_unit, 10 to 90% (ps) | 150 or less | 94.6 | 122.0 | 76.0 |
| fsk_unit | capacitance step at 416 MHz, 300 to 1125 mV of swing (fF) | 56.3 to 84.4 | 69.0 | 77.8 | 60.2 |

The extracted wiring of antp to vss is 279.5 fF and of antn 273.9 fF, with 75.2 fF between them. The buses are mirror images, so the 5.6 fF difference is mostly the boost's drain strap on antp, about 0.16 MHz of carrier if it stood across the tank.

The architecture asks for driver edges of 150 ps or less at ss_cold (outrun-tank architecture, Blocks). The edge row of data_driver holds swb on both edges and kick as it falls, which fires the boost. kick rises through a weak pull-up on purpose, to limit the boost gate's overshoot, and takes 10.4 ns at ff_hot, 15.9 ns at tt and 25.5 ns at ss_cold (data_driver bench), while hold falls 3.8 to 10.5 ns ahead of it. That edge is not held to 150 ps and stands in `signoff/pending`.

At the tuned setting the PRBS7 eye height is 100.05% of the steady amplitude at tt, 100.04% at ss_cold and 99.97% at ff_hot, and the energy per bit is 13.72 pJ at ss_cold and 22.59 pJ at ff_hot (the same run; the row is judged at tt). On the first one after the idle the tank common mode overshoots its running value by 153 to 165 mV at tt, 146 to 183 mV at ss_cold and 105 to 132 mV at ff_hot (bands 0 and 15), and settles within 20 mV in 18.9 to 33.5 ns (edges bench). A 64 kOhm rppd from each tank pin to its varactor gates (Rtp, Rtn) keeps the carrier from following it at ss_cold (design failures, Carrier spread at the tuned setting). The model's start over the transistors' for the first 40 ns after the edge is a curve of the datasheet.

In FSK mode the first zero after mode rises reads its low tone 0.37 MHz under the settled one at tt (0.02 MHz over at ss_cold, 0.17 MHz under at ff_hot), from the PRBS5 record at 40 points a cycle. Every later zero stays within 10% of the tone spacing of its settled value from 350 ns after mode rises at tt and from the first zero (100 ns) at the other corners, and within 0.05 MHz from 1.35 us at tt, 100 ns at ss_cold and 350 ns at ff_hot. The datasheet gives the preamble that this asks (FSK mode).

What stays open is in `signoff/pending` with its cause: the carrier spread at ff_hot on the converged reading, where the carrier climbs inside each one while the envelope settles from the boost's overshoot, which release 7 takes up; the core's negative conductance, which the tail current limits; the planted fault clamp_on_kick aimed at the oxide row, and the planted fault of fsk_unit, which their rows do not catch; the slow rise of kick; the crossings that miss a row; and the CI run's time (Simulation time). The specification asks for two kit rules to be measured by a script of the project's own; no such script is written, because signoff's DRC runs the kit's deck, which holds them, and the project writes no check that signoff makes. The macro has no logic, no feedback amplifier and no self-biased block, so the specification's logic, stability and start-up items do not apply.

![PRBS7 envelope at tt](doc/prbs_envelope.png)

The envelope of v(antp) - v(antn) over the PRBS7 period at tt, band 5 and vtune 0.600 V, with data in grey, from the prbs run at tt of the CI run at commit 5135008, drawn by the prbs post with `--plot`.

The datasheet in `doc/` (outrun-tank OOK and FSK transmitter) gives the pins, the macro's layout and pin positions, operating conditions, the electrical table over the corners with each figure's source, the FSK mode and the spectrum of both modes, the main curves, and how to choose the band and vtune. The error budget beside it (Error budget) splits the rise, fall, amplitude, carrier, energy per bit and the FSK deviation into the shares of process, supply, temperature, mismatch, extraction and the model; its supply, temperature and mismatch runs were made on the circuit of release 3.

### The drawn macro against the SPICE top

The decks of the whole transmitter see the macro's extraction because ngspice keeps the first definition of a subcircuit. A deck bench's run deck (`run.sp`) holds no definition of ook_tx, since signoff drops the deck's own copy of a listed cell, and `cells.spice` opens with ook_tx "extracted by the project" (the merged netlist) and, after it, sg13g2_buf_2 "extracted by Magic". A command bench's deck includes `cells.spice` ahead of `spice/ook_tx.spice`, and ngspice's log says "redefinition of .subckt ook_tx, ignored". Both were read in `signoff sim` runs at tt of the standby bench (at ff_hot) and of the prbs bench on 2026-12-25 (design review, finding 29), and the CI run names no cell that was simulated from its SPICE netlist.

Single `signoff sim` runs at tt, made side by side on the same fixture with the SPICE top over the leaves' extractions (commit 06332cb with the fixture of the drawn macro), put the macro's own wiring at 0.05 ns of rise and about 0.5 mV of amplitude. On the pad trunks alone the same pair read the worst fall at tt 0.11 ns shorter on the macro (1.70 against 1.81 ns). The merge keeps 2334 fF of Magic's 2406 fF of wiring and leaves out 747 capacitors under 1 fF (72.0 fF, 9.6 fF of it on antp or antn). The flat extraction costs no CPU time of its own: paired runs of the same decks on both netlists took 136.3 against 138.6 s (edges at tt), 57.9 against 57.9 s (the model bench's macro deck) and 520.1 against 522.6 s (PRBS5 at tt).

## Use

The main job tunes the carrier to 416 MHz at the typical corner and simulates one PRBS7 period at 16 Mb/s there, prints the decoded bits, the error count and the eye height, and writes the envelope to `build/prbs_envelope.png`. It takes about ten minutes of CPU, most of it the converged reading of the carrier and the PRBS7 run, which run side by side (593.7 s of CPU and 7.6 minutes of wall time in a fresh clone of commit cca4221 with an empty HOME, `/usr/bin/time -v`, 2026-12-25; 0 bit errors at band 5 and 0.600 V, as in the CI run):

```
make demo
```

The tests of the measurement code and of the netlist merge:

```
make test
```

Both install the Python packages they need (`requirements.txt`) into the `python3` on the path. The whole check that CI runs, the tests and then `signoff run` on every configuration in `signoff/`, is `make check` (or `.ci/run`). One bench at one corner, while designing, is `make bench BENCH=edges CORNER=ss_cold` (with `CONFIG=signoff/boost.toml BENCH=boost` for a block bench, and `BENCH=fsk` for the FSK mode).

The project needs the chip machine's tools where they lie: ngspice 45, xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row at its corners and ends on one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`, which CI prints.

## Design

| cell | ports | contents |
|---|---|---|
| data_driver | vdd vss data mode en enb swb kick hold fsk | three chains headed by a NOR of data and mode, each drawn as one row of stages (swb, then hold and kick, then enb and en), so mode high holds the tank running after one kick; hold leads kick on both edges because kick is driven from hold; fsk is mode and not data through a stacked output stage; the output devices that are off in standby are stacked and placed side by side |
| tail_mirror | vdd vss ibias en enb tail | one row of 1 um / 0.3 um PMOS fingers, 28 for the tail, 14 on each side of the 2 for the reference diode in the middle (280 uA from 20 uA), a dummy at each end; reference branch cut by a transmission gate and gate pulled to vdd while data is low |
| osc_core | tail vss antp antn | cross-coupled NMOS pair (200 um / 0.2 um) to vss and PMOS pair (100 um / 0.2 um) from the tail, interdigitated in units of four fingers with dummies |
| boost | vdd vss kick hold antp | 2.2 pF cap_cmim from kick through 1.4 kOhm rppd into a PMOS diode (5 um / 0.18 um), mirrored 24 times (120 um) into antp through a 370 Ohm rppd; an always-on 0.5 um / 0.4 um PMOS across the diode; clamp PMOS on hold |
| tank_switch | swb vss antp antn | one 105 um / 0.13 um NMOS in 21 fingers across the tank |
| cap_bank | vss vdd band0 band1 band2 band3 antp antn | 4.8 pF fixed cap_cmim and four binary units (series NMOS between two cap_cmim, pull-downs to vss, off nodes held on their pin through 200 kOhm), mirrored about the antp and antn axis; vdd is not used |
| varactor | vss vtune antp antn | 18 two-finger PMOS a half (10 um / 0.8 um, rfmode=1), each in its own tapped well, with source, drain and well on vtune, gates coupled through 2.66 pF cap_cmim and biased from vss through 150 kOhm rppd; a 64 kOhm rppd from the half's own tank pin (Rtp, Rtn) rests the gates at 0.70 of the pin, inside the coupling's range, so that a common-mode step leaves little for the bias to recover |
| fsk_unit | vdd vss fsk antp antn | two 11.2 um square cap_cmim (193 fF a side) from the pins with a 35 um / 0.13 um series NMOS switch in 7 fingers between them and 5 um pull-downs to vss, switched in while fsk is high for about 69 fF of step at tt; the off plates held on their own pin through the bank's 200 kOhm rppd, mirrored about the antp and antn axis like a bank unit; vdd is not used |
| ook_tx | vdd vss data mode ibias vtune band0 band1 band2 band3 antp antn | the eight leaves placed and wired by hand (`layout/ook_tx.tcl`): the tank buses on TopMetal2 from the antenna edge, 20 um wide, with a second 29.5 um strip a side over the fixed capacitors behind a slit, dropped through via fields onto them; band lines on Metal4 along the axis and under the antn bus to the right edge; a 1 um substrate tie ring; 81,055 um2 |

The leaf schematics in `xschem/` are drawn by hand, each device with the reason for its size beside it; the build netlists them with xschem into `build/xschem/`. The level above them is hand-written SPICE in `spice/ook_tx.spice`, and the build joins it with the leaves' netlists into `build/xschem/ook_tx.spice` for the macro's LVS. The layouts in `layout/` are short Magic Tcl scripts that place the kit's devices with its generators and wire them by hand, and `layout/ook_tx.tcl` places the eight built leaves as subcells and wires them by hand; the build writes their GDS into `build/layout/` and adds the EXTBlock layer that Magic leaves out of rppd (`layout/extblock.py`).

The models configuration simulates each drawn cell from the project's own extraction (`extracted`), which `layout/merge_fingers.py` makes from Magic's: the drawn fingers are merged back into the schematic's devices, with their summed widths and junction areas, and Magic's wiring capacitors are kept down to 1 fF. Each merged device is one instance of its fingers (ng), and the kit's model divides the gate fringe capacitance by ng, so the merged netlist carries less capacitance on the tank than the same extraction simulated one device a finger, and its carrier frequencies, tuning edges, bands and settings read higher than on that netlist, which was not simulated. Magic extracts every finger as a device of its own, which made each bench 3.5 to 5.5 times slower (design failures, Extracted netlists too slow for CI). signoff checks that this netlist matches the schematic and holds at least half of Magic's capacitance. For the macro the merge needs one subcircuit with the leaves' devices under Magic's flat net names (xboost_gate for the boost's inner gate), which `layout/flatten.py` writes from the level above and the leaves' netlists.

The benches in `benches/` are plain ngspice decks. They share `benches/fixture.spice`: the antenna (20 nH with the series resistance that gives Q = 30 at 416 MHz), 0.3 pF from each antenna pad to ground, a series resistor of 39.6 mOhm from each pad to the macro for the loop wiring (the pad trunk, the macro's TopMetal2 buses, their via fields and the bank's straps, counted in squares and cuts and weighted by the share of the tank current at band 15), ibias drawn by an NMOS mirror of a 20 uA reference, vtune through 10 kOhm, the band bits from the rails through 1 kOhm, and data and mode each from a kit `sg13g2_buf_2` driven by a PWL with 100 ps edges. mode stays low unless an FSK deck sets the time at which it rises. No bench sets an initial condition, and the oscillator starts only from the boost. The PRBS7 and PRBS5 stimuli (`benches/prbs7_data.spice`, `benches/prbs5_data.spice`) are generated by `benches/prbs_stimulus.py`.

| bench | stimulus | figures |
|---|---|---|
| edges | band 0 and band 15: 2 us low, a 400 ns one, then 0 1 0 1 0 at 62.5 ns | rise_ns and fall_ns of every edge, rate_mbps, peak_ratio of every one, cm_overshoot_mv and cm_settle_ns of the first one |
| edges_mismatch | the edges stimulus, with a 1 ns ceiling in the idle and the step paced at 55 ps from 3 ns before the first rise, for the 20 mismatch samples at tt | as edges |
| prbs | a search first at 40 points a cycle: short runs of 200 ns low, a long one, then single ones after single zeros, over bands and vtune until the middle of the carrier's range lies near 416 MHz, aimed 1 MHz low because that reading is low; then the converged reading at the chosen setting (below), with the search stepping again only where its middle is more than 0.3 MHz from 416 MHz; then 1 us low and one PRBS7 period (x^7 + x^6 + 1) at 16 Mb/s at that setting | tuned_band, tuned_vtune_v, tuned_offset_mhz, search_runs, converged_runs, carrier_low_mhz, carrier_high_mhz, carrier_middle_mhz, carrier_spread_mhz (each also at 160 and 80 points), bit_errors, eye_height_pct, energy_pj_per_bit |
| fsk | mode rises with data low; a search at 40 points a cycle over bands and vtune for the middle of the two tones, aimed 1 MHz low, confirmed on the converged reading of a short pattern of both tones, until that middle lies within 0.4 MHz of 416 MHz; then 1 us low, mode rising, and one PRBS5 period (x^5 + x^3 + 1) at 4 Mb/s at 40 points a cycle | tuned_band, tuned_vtune_v, tuned_offset_mhz, the tones at 160 and 80 points and converged, deviation_mhz, width99_mhz, band_low_mhz, band_high_mhz, bit_errors, tone_settle_ns, amplitude_step_pct, start_ns, average_uw |
| tuning | data high, every band at vtune 0.1 V, vdd/2 and vdd - 0.1 V | amplitude_mv of every setting, f_low_mhz, f_high_mhz |
| amplitude | data high, band 15 at vtune vdd - 0.1 V (the lowest amplitude of the tuning bench) | amplitude_mv, for the mismatch run at ss_cold |
| power | 1010 at 16 Mb/s, eight periods after 1 us | average_uw |
| standby | band 0 and band 15: a 100 ns one, then 3 us low, read over the last 500 ns | current_ua, the sum of the magnitudes of the currents from vdd, the four band sources and the vtune source |
| stress | band 0 and band 15, vtune high: 2 us low, a 150 ns one, a single zero and one | oxide_v, the largest voltage across any gate oxide of the simulated netlist, and the boost transistors' largest gate-to-drain and gate-to-source voltages |

| block bench | configuration | figure |
|---|---|---|
| boost | boost | peak, charge per edge and time above twice the tail current, into a tank node loaded as the core loads it |
| tail | tail_mirror | time from en to 90% of the tail current, with the core pair as the load |
| osc_core_gneg | osc_core | differential negative conductance at 416 MHz with the tail of a 14 to 1 mirror |
| tank_switch_ron | tank_switch | on resistance with the gate at vdd and the tank at 0.45 V |
| cap_bank_q | cap_bank | MSB unit Q, steps and off-state loss at 416 MHz |
| varactor_swing | varactor | differential capacitance and loss at both vtune ends |
| data_driver | data_driver | 10 to 90% edges of swb, kick and en, and the lead of hold over kick on both data edges, with the drawn tank switch, boost, tail mirror and core pair as loads; fsk on both data edges with mode high |
| fsk_unit_step | fsk_unit | differential capacitance step at 416 MHz between fsk low and high at 300, 750 and 1125 mV of swing, pins at 0.25 V with 0.3 pF pads, fsk from a kit buffer; also the on unit's Q, the off plates' lowest voltage and the settle after each fsk edge |

The RF benches (`*_rf.spice`) compare each cell under the kit's models with rfmode=0, rfmode=1 as one instance and rfmode=1 finger by finger; no row uses them (design review, finding 12).

The measurement code is the Python package `outrun_tank` (numpy and scipy). It reads ngspice binary raw files, takes the envelope of v(antp) - v(antn) as the magnitude of the analytic signal after a zero-phase band-pass of 150 MHz to 1 GHz, times rises from data at 10% of vdd to the envelope at 90% of its steady amplitude and falls from 90% to 10%, and slices the PRBS7 envelope once a bit at the phase of the widest eye against half the steady amplitude. The steady amplitude is the median envelope over the last 100 ns of the longest one. The peak ratio is the largest envelope inside a one over the steady amplitude. The carrier spread is the range of the frequencies of every run of four carrier cycles inside the ones of the extremes pattern below, from 15 ns after each rising edge to 5 ns before each fall; the same figure over PRBS7 at 40 points a cycle is printed beside it. The band-pass is zero-phase, so it spreads the tank's collapse a few nanoseconds back from the fall, and groups there read its ringing and not the carrier. The common mode of the first one after the idle is (v(antp) + v(antn)) / 2 after a zero-phase fourth-order Bessel low-pass at 200 MHz, which removes its ripple at twice the carrier without ringing on the boost's kick. Its running value is its median over the same 100 ns as the steady amplitude. cm_overshoot_mv is its peak above that value inside the one, and cm_settle_ns runs from data at 10% of vdd, as the rise does, until it stays within 20 mV of that value.

Figures that place the carrier or a tone in the band are read on converged steps (`outrun_tank/converged.py`). The same deck is run with the step held at 80 and at 160 points a cycle of 416 MHz (30 and 15 ps), by a ceiling or, through a long idle, by the step pacer with its period scaled to the step. The four-cycle groups of the two runs are paired by their start time, and each group's frequency is extrapolated as f160 + (f160 - f80) / 3, since gear of order 2 reads a tank low by an error that goes as the square of the step. The OOK extremes pattern holds the first one after 2 us of idle, the longest one of PRBS7 (seven bits), and single ones after one zero and after six zeros.

The FSK demodulator (`outrun_tank/fsk.py`) takes the interpolated zero crossings of v(antp) - v(antn), fits a least-squares period to the crossings of each bit after its first 25 ns, and slices each bit's frequency against the middle of the run's own bit frequencies (halfway between the medians of the two groups), since at 40 points a cycle both tones read low by more than the deviation. A count of crossings is not used, because a 250 ns bit holds about 208 crossings at either tone and the count rounds with the phase at the bit's start. The 99% width of continuous-phase FSK at the measured deviation comes from a Welch spectrum of its phase over PRBS15 (`outrun_tank/spectrum.py`).

A one whose envelope never reaches 90% of the steady amplitude before data falls is given the time from data at 10% to data at 90% on its fall as its rise, so the rise row fails with a figure. Such a one has no fall time when the envelope does not reach 90% before the next rising edge either. Both cases are written to stderr, as is a common mode that has not settled when data falls, whose settling time is then taken to the data fall. Bad input (a truncated or garbled raw file, a missing vector, no data edge, no data pulse that falls again, a steady amplitude under 1 mV) ends with a message and a non-zero exit, and no figure is printed.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project before it reruns the row named in the fault's entry.

| fault | configuration | slip | row that must fail |
|---|---|---|---|
| gate_resistor_to_vss | outrun_tank | the boost's differentiator resistor returned to vss instead of the mirror diode, in schematic and layout alike; the build remakes the leaf and the macro | standby_current at ff_hot: caught, 741.96 uA |
| clamp_on_kick | outrun_tank | the boost's hold pin wired to kick in the level above and in the macro's layout | gate_oxide at ff_hot: a listed miss, 1.599 V, because the mirror boost lifts no gate above vdd |
| clamp_on_kick_rise | outrun_tank | the same slip | rise_time: caught, 55.41 ns at tt, 77.83 ns at ss_cold and 36.55 ns at ff_hot |
| switch_strip_short | tank_switch | the switch's via loop one strip short, so the last strip floats | LVS: caught |
| rail_to_both_buses | ook_tx | the extension of the core's antp rail drawn on both sides of the axis, which straps the antn bus to antp | LVS: caught, "the ports antp and antn are shorted" |
| kick_from_data | outrun_tank | the kick inverter driven from data_b instead of hold, in schematic and layout alike, so kick rises with data and the boost never fires; the build remakes the leaf and the macro | model_rise: caught, 93.30 ns at tt, 129.02 ns at ss_cold and 84.01 ns at ff_hot; under the slip the model agrees with the transistors within 19.9, 11.9 and 12.1% |
| hold_to_vss | fsk_unit | the unit's hold resistors returned to vss in place of its plates, in schematic and layout alike, so nothing holds the off plates above vss | cap_step: a listed miss, 70.8 to 70.9, 79.5 and 62.1 to 62.3 fF at tt, ss_cold and ff_hot, because the off pull-downs and the switch rectify the swing and lift the plates within a few cycles; the harm shows only in the off plates' lowest voltage, which no row judges |

Every planted circuit fault of the models configuration remakes the macro's layout and its merged extraction after the leaf that it patches (`make -B build/merged/ook_tx.spice`), because every deck of the whole transmitter simulates the macro's extraction.

The figures are from the CI run that the Results name; hold_to_vss read the same figures in the CI run of release 5 (the unit is unchanged). Under hold_to_vss the off plates fall to -0.31, -0.38 and -0.22 V at tt, ss_cold and ff_hot, against -0.16, -0.17 and -0.14 V in the unit as drawn.

## Envelope model

`outrun_tank/model.py` integrates the complex envelope of v(antp) - v(antn) (2 C da/dt = (I1/A - 1/R_tank - G_switch) a + the boost edge's kick), with I1 = min(G_neg A, the pair's measured limited drive). `outrun_tank/model_bench.py` is the command bench `model` of the models configuration. At each corner it simulates the drawn cells in `benches/model/` (tank AC over bands 0, 7 and 15 with G_neg over tail and boost current, the pair's describing function over amplitude and boost current, the driver, tail and boost waveforms after an idle, the switch conductance against its gate, a start deck of the tank cells with the tail and boost driven as in the macro after one zero, six zeros and 2 us of idle, from which the model takes the NMOS pair's share of the current while the common mode charges, and a `.noise` floor estimate with the sparse solver) and one transient of the whole macro, and prints the rise against the transistors, after the idle and after a single zero, and the eyes of long PRBS7 (16 periods) and PRBS15 (4095 bits) at 16 and 20 Mb/s. The noise floor (about 20 uV) is an estimate, since ngspice has no periodic noise analysis. In the CI run at commit 5135008 the rise agreement is 4.75, 1.94 and 2.17% at tt, ss_cold and ff_hot. After a single zero it is 6.28, 14.72 and 2.98% (not a row); at ss_cold the model rises late there, because its boost current comes from a deck in which the boost fires into a held pair, and the design failures give the analysis (Envelope model after a single zero).

The FSK mode of the model takes the running tank's frequency against fsk_unit's gate voltage from an AC run of the tank cells with the unit at band 7 (`benches/model/fsk_tank.spice`), and the gate's waveform after each data edge from data_driver in FSK mode driving the drawn unit (`benches/model/fsk_drive.spice`). It integrates the phase over 4095 bits of PRBS15 at 4 Mb/s. Its deviation is 0.955, 0.985 and 0.921 MHz at tt, ss_cold and ff_hot, against 1.011, 1.141 and 0.871 MHz on the transistors at the tuned setting (the same run), since the model reads its tones at band 7 and vtune at vdd/2. The model bench prints the 99% and -20 dB widths of both modes: 73.9, 63.9 and 76.9 MHz and 9.5, 9.7 and 11.3 MHz for OOK at 16 Mb/s, and 4.64, 4.69 and 4.59 MHz and 5.07, 5.06 and 5.09 MHz for FSK at 4 Mb/s. The OOK widths come from the envelope alone, and its -20 dB width is measured against the carrier line at about 120 kHz of resolution, so it depends on that resolution. The datasheet plots both spectra.

`make sheet SHEET_RUN=FOLDER` writes the datasheet's curves into `doc/` from the run folder of a whole signoff run of the models configuration. `make budget` makes the supply, temperature, schematic, mismatch and converged-reading runs behind the error budget and the design review (`budget/run.sh`, up to four runs side by side), outside CI.

## Simulation time

The time of each bench in the final CI run, at commit b50b271 (2026-12-25), read from the times of its run folder, from its first file to its last. Each ngspice run is one thread, and signoff keeps eight runs going on the eight cores; the prbs, fsk and model benches start runs of their own beside each other, so there are more runs than cores for most of the models configuration and a run's wall time exceeds its CPU time. For the command benches the CPU time that each deck prints is given as well:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| prbs (search runs of 850 ns, the converged pair of the extremes pattern, 9.0 us of PRBS7), wall; CPU of its decks | 689 s; 615.2 s (2 search runs, 69.0 s; converged 61.4 + 111.4 s; PRBS7 373.4 s) | 700 s; 628.3 s (3 runs, 105.7 s; 64.1 + 103.6 s; PRBS7 354.9 s) | 863 s; 777.8 s (9 runs, 310.3 s; 54.9 + 104.1 s; PRBS7 308.5 s) |
| fsk (search runs of 440 ns, the converged pair of the tones, 8.85 us of PRBS5 beside the pair), wall; CPU of its decks | 511 s; 666.6 s (1 run, 22.9 s; 55.4 + 110.9 s; PRBS5 477.4 s) | 509 s; 686.1 s (2 runs, 43.4 s; 74.9 + 113.1 s; PRBS5 454.7 s) | 541 s; 691.3 s (7 runs, 140.9 s; 55.9 + 110.1 s; PRBS5 384.4 s) |
| tuning (48 settings of 160 ns), wall | 696 s | 605 s | 679 s |
| model (block decks four at a time, the start deck, one transient of the macro, the FSK decks, the model's records), wall; CPU of its decks | 293 s; 272.6 s (start 112.3 s, macro 67.0 s) | 182 s; 225.2 s (start 67.3 s, macro 68.4 s) | 192 s; 222.5 s (start 77.3 s, macro 61.4 s) |
| edges (band 0 and band 15, 2.71 us each, 60 ps ceiling), wall | 199 s | 227 s | 197 s |
| edges_mismatch, each of 20 samples at tt (paced through the idle), wall | 107 s on average (93 to 127 s), 2142 s in all | | |
| amplitude, each of 20 mismatch samples at ss_cold, wall | | 9 s on average, 181 s in all | |
| power, wall | 147 s | | |
| standby (paced), wall | | | 35 s |
| stress (paced), wall | | | 72 s |

The whole run (clean clone, empty HOME, `/usr/bin/time -v` around `.ci/run`) took 31.4 minutes (31:22.67) on eight cores and 196.5 core-minutes of user and system time (11638.8 s user, 149.3 s system). The models configuration's rows took 1508 s of it and its planted faults 331 s after them (kick_from_data reruns the model bench and clamp_on_kick_rise the edges bench at three corners, side by side); the cells' configurations ran beside it and had ended before its rows did. The run is over the specification's 30 minutes and the architecture's 90 core-minutes, and the time stays on signoff/pending (ci_core_minutes). The PRBS7 deck (373.4 s at tt, the longest) and the PRBS5 deck (477.4 s at tt) each stay within 10 minutes of one core.

The eight cores were busy for 78% of the run (196.5 of 251.0 core-minutes); at full use 196.5 core-minutes would take 24.6 minutes. The idle lies at the end. signoff starts the runs in the order of the rows, the locked rows first, so the fsk bench, whose rows come last, started 957 s after the first run of the rows, when one of the eight ended; after the prbs bench's ff_hot run ended (1187 s) its three PRBS5 decks ran alone until 1504 s. The planted faults then run a few benches at three corners side by side, and their longest, clamp_on_kick_rise, sets their 331 s.

The CI run at commit 5135008, the same circuits, benches and configurations one commit of documents earlier, read the same value in every row and took 35.8 minutes (35:49.56) and 222.7 core-minutes (13192.1 s user, 169.0 s system), with its rows 1744 s and its faults 342 s; the decks named in the table took 8 to 17% more CPU than in the final run (PRBS7 416.3, 386.6 and 351.4 s; PRBS5 542.7, 528.5 and 450.0 s). The same work thus took 13% more core-minutes in one run than in the other on this machine, and both runs are over 30 minutes.

Against the CI run of release 5 (commit b973acb: 37.2 minutes and 196.1 core-minutes), the PRBS5 run beside the converged tones runs and the model's block decks four at a time shortened the fsk bench's wall time from 723 to 779 s to 509 to 541 s and the model bench's from 265 to 368 s to 182 to 293 s; the fsk bench's figures were the same with the PRBS5 run beside the tones (design failures, PRBS5 deck paced through its idle). The first CI run of release 6 (commit c867591, with the same circuits, before the searches' band loop changed) took 36.6 minutes and 236.1 core-minutes. The paired decks below show no cost of the drawn macro's extraction itself.

The drawn macro costs no CPU time of its own. Each deck below was run with `ngspice -b` side by side with the same deck on the release 5 level above (the SPICE top over the leaves' extractions), on one machine under the same load, from the run decks of the runs in The drawn macro at tt:

| deck, tt | drawn macro | SPICE top over the leaves |
|---|---|---|
| edges, both bands (13.7 mOhm trunks) | 136.3 s | 138.6 s |
| model bench's macro deck (13.7 mOhm trunks) | 57.9 s | 57.9 s |
| fsk bench's PRBS5 deck, band 5 at 0.600 V | 520.1 s | 522.6 s |

The flat extraction holds 276 wiring capacitors of 1 fF or more, against 279 in the eight leaves' extractions together, and 222 nets against 248, and each pair of decks took the same number of time points within 0.2%. Whole `signoff sim` runs made one after another while other jobs shared the machine differed by up to 13% either way (the model bench's macro deck read 66.7 s on the macro and 75.5 s on the SPICE top in two runs side by side), so only the paired decks compare the netlists. The whole runs on the macro took 699.4 s for prbs (4 search runs, 149.6 s; converged 50.7 + 105.6 s; PRBS7 384.1 s), 761.0 s for fsk (1 search run, 24.7 s; 61.0 + 118.5 s; PRBS5 548.1 s), 337.7 s for model, 171.9 s for edges, 28.9 s for standby at ff_hot and 49.6 s for stress at ff_hot, all of user and system time at tt unless named.

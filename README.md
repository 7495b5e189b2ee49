# outrun-tank

outrun-tank is an on-off keyed transmitter macro in IHP SG13G2 for the 413 to 419 MHz MedRadio band, the uplink of an implantable neural-recording chip. It carries 16 Mb/s from one supply of 1.08 to 1.32 V over 0 to 85 C. A complementary cross-coupled LC oscillator drives the off-chip loop antenna, which is also the tank inductor (20 nH, Q of 30). The oscillator runs only while data is high. A start-up boost injects a decaying current pulse into one tank node on every rising data edge, an NMOS switch shorts the tank while data is low, and the tail mirror and its reference branch are cut between ones, so the macro draws only leakage then.

```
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
```

## Results

Every figure below is from the schematic (the xschem netlists with estimated wire loads, no layout), taken from the CI run `signoff run signoff/outrun_tank.toml` of 2026-12-24 on commit 54139b0. A cell gives the worst value at that corner, or the range where a row has both bounds. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, cap and res wcs) and ff_hot (1.32 V, 85 C, cap and res bcs).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rise time, data at 10% to envelope at 90%, worst edge (ns) | 35 or less | 4.25 | 10.29 | 1.83 |
| rise time over 20 fixed-seed mismatch samples (ns) | 35 or less | 4.41 | | |
| fall time, envelope 90% to 10%, worst edge (ns) | 8 or less | 1.47 | 2.80 | 1.83 |
| 0.75 / (rise + fall), worst edges (Mb/s) | 16 or more | 131.1 | 57.3 | 205.0 |
| PRBS7 bit errors at 16 Mb/s | 0 | 0 | 0 | 0 |
| steady amplitude, every band and vtune end (mV peak) | 300 to 900 | 443 to 635 | 360 to 588 | 433 to 649 |
| lowest frequency of the range holding 416 MHz (MHz) | 404 or less | 373.4 | 358.5 | 389.7 |
| highest frequency of the range holding 416 MHz (MHz) | 428 or more | 458.4 | 444.7 | 471.9 |
| average power, 1010 at 16 Mb/s, bias included (uW) | 750 or less | 554.9 | | |
| standby current, bias included (uA) | 2 or less | | | 0.228 |
| energy per bit on PRBS7, stretch (pJ) | 20 or less | 22.93 (missed) | | |
| largest gate-oxide voltage, the project's own row (V) | 1.65 or less | | | 1.534 |
| model rise time against the transistors (%) | 15 or less | not built | | |
| 20 Mb/s eye on the model, stretch (%) | 0 or more | not built | | |

The PRBS7 eye height is 99.9% of the steady amplitude at tt, 100.0% at ss_cold and 100.1% at ff_hot, and the energy per bit is 14.2 pJ at ss_cold and 34.3 pJ at ff_hot (the same run). The energy per bit at tt misses its stretch limit because the boost charge that the first edge after idle needs at ss with bcs passives is larger at tt; this is recorded in the design failures. The envelope model of release 3 is not built yet, so its two rows are open in `signoff/pending` with every other part of the specification that is not built yet: the layout and its extraction, the rest of the planted faults, the rest of the crossing runs and the datasheet.

![PRBS7 envelope at tt](doc/prbs_envelope.png)

The envelope of v(antp) - v(antn) over the PRBS7 period at tt, with data in grey, from the prbs run of the same CI run, drawn by the prbs post with `--plot`. Each rising edge overshoots while the boost lasts and settles to the steady amplitude.

## Use

The main job simulates one PRBS7 period at 16 Mb/s at the typical corner, prints the decoded bits, the error count and the eye height, and writes the envelope to `build/prbs_envelope.png`:

```
make demo
```

The tests of the measurement code:

```
make test
```

Both install the Python packages they need (`requirements.txt`) into the `python3` on the path. The whole check that CI runs, the tests and then `signoff run` on every configuration in `signoff/`, is `make check` (or `.ci/run`). One bench at one corner, while designing, is `make bench BENCH=edges CORNER=ss_cold`.

The project needs the chip machine's tools where they lie: ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row at its corners and ends on one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`, which CI prints.

## Design

| cell | ports | contents |
|---|---|---|
| data_driver | vdd vss data en enb swb kick hold | inverter chains from data; hold leads kick on both edges because kick is driven from hold; off output devices stacked |
| tail_mirror | vdd vss ibias en enb tail | PMOS reference diode and 13-finger tail (260 uA from 20 uA), reference branch cut by a transmission gate and gate pulled to vdd while data is low |
| osc_core | tail vss antp antn | cross-coupled NMOS pair (200 um / 0.2 um) to vss and PMOS pair (100 um / 0.2 um) from the tail |
| boost | vdd vss kick hold antp | 0.73 pF cap_cmim from kick to the gate, 38 kOhm rppd to vdd, 30 um PMOS into antp, clamp PMOS on hold |
| tank_switch | swb vss antp antn | one 40 um NMOS across the tank |
| cap_bank | vss vdd band0 band1 band2 band3 antp antn | 4.8 pF fixed cap_cmim and four binary units (series NMOS between two cap_cmim, pull-downs to vss, off nodes held on their pin through 200 kOhm); vdd is not used |
| varactor | vss vtune antp antn | two 180 um / 0.8 um PMOS with source, drain and well on vtune, gates coupled through 2.6 pF cap_cmim and biased from vss through 150 kOhm rppd |

The leaf schematics in `xschem/` are typed out by `xschem/draw.py` from the cell lists in `xschem/cells/`, each device with the reason for its size beside it; the build netlists them with xschem into `build/xschem/`. The level above them is hand-written SPICE in `spice/ook_tx.spice`. The benches in `benches/` are plain ngspice decks. They share `benches/fixture.spice`: the antenna (20 nH with the series resistance that gives Q = 30 at 416 MHz), 0.3 pF from each antenna pin to ground, ibias drawn by an NMOS mirror of a 20 uA reference, vtune through 10 kOhm, the band bits from the rails through 1 kOhm, and data from the kit's `sg13g2_buf_2` driven by a PWL with 100 ps edges. No bench sets an initial condition, and the oscillator starts only from the boost. The PRBS7 stimulus `benches/prbs7_data.spice` is generated by `benches/prbs7_stimulus.py`.

| bench | stimulus | figures |
|---|---|---|
| edges | band 0 and band 15: 2 us low, a 400 ns one, then 0 1 0 1 0 at 62.5 ns | rise_ns and fall_ns of every edge, rate_mbps |
| prbs | 1 us low, then one PRBS7 period (x^7 + x^6 + 1) at 16 Mb/s | bit_errors, eye_height_pct, energy_pj_per_bit |
| tuning | data high, every band at vtune 0.1 V, vdd/2 and vdd - 0.1 V | amplitude_mv of every setting, f_low_mhz, f_high_mhz |
| power | 1010 at 16 Mb/s, eight periods after 1 us | average_uw |
| standby | a 100 ns one, then 3 us low, read over the last 500 ns | current_ua |
| stress | band 0 and band 15, vtune high: 2 us low, a 150 ns one, a single zero and one | oxide_v, the largest voltage across any gate oxide, and the boost PMOS's boost_vgd_v and boost_vgs_v |

The measurement code is the Python package `outrun_tank` (numpy and scipy). It reads ngspice binary raw files, takes the envelope of v(antp) - v(antn) as the magnitude of the analytic signal after a zero-phase band-pass of 150 MHz to 1 GHz, times rises from data at 10% of vdd to the envelope at 90% of its steady amplitude and falls from 90% to 10%, and slices the PRBS7 envelope once a bit at the phase of the widest eye against half the steady amplitude. The steady amplitude is the median envelope over the last 100 ns of the longest one. Bad input (a truncated or garbled raw file, a missing vector, an edge that never comes) ends with a message and a non-zero exit, and no figure is printed.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project before it reruns the row named in the fault's entry of `signoff/outrun_tank.toml`.

| fault | slip | row that must fail |
|---|---|---|
| gate_resistor_to_vss | the boost gate resistor returned to vss instead of vdd, so the clamp fights it in standby | standby_current at ff_hot |
| clamp_on_kick | the boost clamp driven by kick instead of hold | gate_oxide at ff_hot; a listed miss, because the slow rise of kick keeps the boost gate-to-drain peak at 1.537 V |

The second circuit fault, which must move a figure of the envelope model, and the layout fault come with the model and the layout.

## Simulation time

The CPU time of each bench at typical, in the same CI run, read from the times of its run folder (each ngspice run is one thread, with eight runs side by side on eight cores, so a run alone is about a fifth faster):

| bench | CPU time |
|---|---|
| edges (band 0 and band 15, 2.71 us each) | 84 s |
| prbs (9.0 us) | 189 s |
| tuning (48 settings of 160 ns) | 238 s |
| power | 40 s |
| standby (run at ff_hot only) | 35 s |
| stress (run at ff_hot only) | 57 s |

The PRBS7 run stays within 10 minutes of one core at every corner (189 s at tt, the longest). The whole CI run took 9.5 minutes on eight cores and 54.5 core-minutes of user time, within the 60 core-minutes that a machine of two cores allows. The figure moves by several percent from run to run on this machine: the run before, with 10 to 20 ns longer settling tails on the tuning, edges and prbs records, took 61.1 core-minutes, and those tails were then trimmed. The edges bench runs 23 times (three corners and 20 mismatch samples) and takes about half of it.

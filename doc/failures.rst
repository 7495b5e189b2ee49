Design failures
===============

Each entry is a failure met in simulation or layout, with its cause and the fix that was kept. The entries of the first whole circuit come first, with figures from the schematic. Those of the drawn cells follow. Unless an entry says otherwise, a figure is from a ``signoff sim CONFIG BENCH --corner CORNER`` run made on 2026-12-24, on the schematic where the cell was not yet drawn and on the extracted layout where the entry says so. Every carrier frequency here is read at 40 points a carrier cycle, where gear integration reads the carrier 1.4 to 2.1 MHz low against 160 points (design review, Step rule and integration bias).

Slow rise at ss_cold, band 15
-----------------------------

With a 40 um NMOS pair in ``osc_core``, the edges bench gave a rise of 56 ns at ss_cold on band 15 after 2 us of idle, against the 35 ns limit (27.7 ns on band 0). The boost current sinks through the NMOS pair, and with narrow devices it lifted the tank common mode from about 0.35 V to 0.54 V within 4 ns. The tail node then sat within 0.1 V of vdd, the PMOS pair could not carry the tail current, and the tail mirror delivered only 0.13 to 0.2 mA for the first 15 ns. The boost current had decayed before the amplitude was large enough for the NMOS pair to commutate it, so it added almost no drive.

The NMOS pair was widened to 200 um (l = 0.2 um, 40 fingers), which keeps the common mode low while the boost fires. The same bench then gave 23.4 ns, 20.0 ns once the tail was cut to 16 fingers, and 14.0 ns at the 13 fingers that were kept (10.3 ns with the boost that the crossing run below asked for). A stronger boost (72 um) or a doubled gate resistor also closed the limit in trial runs, but raised the boost charge at ff_hot and the overshoot.

Amplitude near its upper limit at ff_hot
----------------------------------------

With the tail mirror at 18 fingers (360 uA), the tuning bench gave 859 mV at ff_hot, 41 mV under the 900 mV limit, and the edges bench 880 mV on band 0. The tail was cut to 16 fingers (320 uA), which gave 783 mV at most at ff_hot, and then to 13 fingers (260 uA) to bring the energy per bit at tt under its stretch limit as well. In the CI run that the README names, the amplitude spans 360 mV (ss_cold) to 649 mV (ff_hot) over every band and tuning end.

Varactor gate oxide near 1.65 V
-------------------------------

The stress bench at ff_hot, with vtune at vdd - 0.1 V and band 0 after a long idle, gave 1.584 V from the varactor gate to its source, drain and well, with the 3.75 pF coupling capacitor. The gate sits at 0 V through its bias resistor and swings with about 2/3 of the pin voltage, while the well is at 1.22 V. The coupling capacitor was reduced to 2.6 pF (42 um square), which lowers the gate swing and gives 1.537 V. The tuning range still covers 404 to 428 MHz at every corner with margin.

Slow first rise at ss with bcs passives
---------------------------------------

A crossing run outside CI (ss devices, 0 C, 1.08 V, with res and cap bcs) of the edges bench gave 39.7 ns for the first rise on band 15 after 2 us of idle, against the 35 ns limit, and 23.6 ns for the later ones. At band 15 every bank unit ties its cap_cmim to vss through its pull-downs, so each antenna pin carries several pF to ground, and after a long idle the tank common mode has to be charged from 0 V before the pair draws its full current. With bcs passives the boost gate time constant (rppd times cap_cmim) is at its shortest, so the boost current was over before the amplitude was large enough for the NMOS pair to commutate it.

The kick capacitor was enlarged from 0.49 pF to 0.73 pF, so the boost gate falls further and recovers over about 28 ns, and the boost PMOS was cut from 36 um to 30 um, which holds the average power at tt at 555 uW (613 uW with 36 um). The same crossing then gave 13.3 ns. Trial runs at this crossing on band 15: 0.61 pF kick with the 36 um PMOS gave 16.9 ns and 530 uW at tt, 0.73 pF with 28 um 16.3 ns, and 0.73 pF with 36 um 9.5 ns and 613 uW.

Boost charge over its budget
----------------------------

The boost bench (antp held at 0.4 V) gives 20.2 pC per edge at ss_cold, 39.7 pC at tt and 66.1 pC at ff_hot, against the 15 pC budget, for 2.6 mA of peak current at ss_cold. The boost current scales with the PMOS overdrive, which grows with vdd and falls with the threshold, so the charge at ff_hot is more than three times that at ss_cold. The binding rows hold (the average power for 1010 at tt is 555 uW against 750 uW), but the energy per bit at tt is 22.9 pJ, over the 20 pJ stretch limit.

Before the kick capacitor was enlarged, three changes were tried on the prbs bench at tt and the edges bench at ss_cold with the tail at 16 fingers, which gave 21.9 pJ: a 30 um boost PMOS gave 20.7 pJ but a rise of 33.4 ns at ss_cold, a 14-finger tail 20.4 pJ and 15.2 ns, and a 13-finger tail 19.7 pJ and 13.4 ns. The 13-finger tail was kept. The larger kick capacitor that the crossing above needs then raised the energy per bit again, and the stretch row is left missed. The 15 pC budget itself is still missed and is recorded in the design review.

Boost charge following the supply
---------------------------------

The release 1 boost kicked its PMOS gate from vdd to near vss, so its current followed the PMOS overdrive. The envelope peaked at 1.99 times its steady amplitude at tt (edges bench, schematic) and the carrier moved by 10.3 MHz over the ones of PRBS7 (prbs bench, schematic, four-cycle groups from 15 ns after each rising edge). The boost was redefined as a PMOS diode mirrored 24 times into antp, fed by the kick capacitor through rppd (see the design review). Four candidates failed on the way, each in a hand-written netlist of a scratch copy:

* The diode mirror with its rppd alone gave a 0.91 mA peak and a rise of 37.2 ns at ss_cold. Only about 0.3 V (vdd less the diode's 0.75 V) stood across the resistor, and the diode's slow tail delivered its charge late.
* A linear rppd across the diode gave a charge spread of 2.3 over the corners and an envelope peak of 1.80 at ff_hot (rise 18.1 ns at ss_cold), because the resistor takes a current in proportion to the diode voltage, which is largest at ss.
* A smaller kick capacitor with that resistor brought the ff_hot peak to 1.41 but the ss_cold rise to 52.8 ns.
* A PMOS diode as a floor on the differentiator node had no effect, because the 0.1 ns kick edge pushes about 14 mA through it.

The kept circuit adds an always-on PMOS (0.5 um / 0.5 um, gate on vss) across the diode, which ends the pulse earlier at ff than at ss, and a 370 Ohm rppd in series with the boost device, which leaves it too little drain voltage above about 2.5 mA.

Envelope peak over 1.5 at ff_hot once every cell was extracted
--------------------------------------------------------------

With every drawn cell extracted, the edges bench gave an envelope peak of 1.530 times steady at ff_hot on band 0, against the overshoot row's 1.5 (1.445 with only the boost and tail mirror extracted). The leak across the boost diode sets how early the pulse ends at ff, so it was made stronger. Trials with the boost on its schematic and the other cells extracted gave, as ff_hot peak and ss_cold rise: 1.508 and 19.5 ns with the leak at 0.5 um / 0.5 um, 1.396 and 28.4 ns at 0.8 um / 0.5 um, 1.470 and 21.4 ns at 0.6 um / 0.5 um, 1.451 and 22.6 ns at 0.65 um / 0.5 um, and 1.458 and 21.5 ns at 0.5 um / 0.4 um. A 470 Ohm drain resistor in place of 370 Ohm was tried first and gave 23.2 ns at ss_cold for little gain at ff. The 0.5 um / 0.4 um leak was kept, which in CI gives 1.480 at ff_hot and a rise of 19.9 ns at ss_cold, extracted.

Carrier spread over its row
---------------------------

The carrier_spread row (four-cycle groups over the ones of PRBS7, from 15 ns after each rising edge) reads 3.47 MHz at tt, 6.93 MHz at ss_cold and 5.67 MHz at ff_hot in the CI run at commit da3464c, against 3 MHz. The frequency follows the envelope as it settles after each rising edge, so the boost redesign took it from 10.3 MHz at tt, and at ss_cold long ones drift by a further 2.6 MHz while the varactor gates recover behind their 150 kOhm bias. No further fix is in place. A smaller bias resistor would shorten the recovery but add loss across the tank.

Two more attempts were made on the varactor's schematic in a scratch branch, against a baseline of the same benches on the unchanged schematics (``signoff sim`` with ``--schematic`` and ``--samples 0``, 2026-12-24), where the row read 3.07, 6.60 and 6.17 MHz at tt, ss_cold and ff_hot. Scratch decks that also saved the varactor gates, vtune and the tank common mode split the baseline first. At ss_cold about 4.3 MHz is the slow drift: each rising edge lifts the tank common mode from 0 to about 0.28 V, the coupling capacitors carry it onto the varactor gates, and the 150 kOhm bias brings them back over about 1 us, so the first one after the idle starts at 399.5 MHz and later ones at 395.3 MHz. Inside each one the carrier moves by a further 1.7 MHz as the common mode settles and as vtune, which the varactor's channels kick to 0.92 V on every rising edge, returns through its 10 kOhm source. At ff_hot there is no drift, and every one climbs by about 4.2 MHz while the envelope falls from its overshoot to steady. Scratch runs with a linear varactor, ideal bank switches or an ideal tank switch kept that figure (4.3 to 5.1 MHz), so it lies in the core pair's own capacitance, which was not isolated.

* An 80 kOhm rppd from each tank pin to its varactor gate, beside the 150 kOhm to vss, rests the gate at 0.65 of the tank common mode, about where the coupling puts it on a rising edge, so the gate no longer recovers slowly. It gave 3.76, 1.68 and 4.95 MHz. ss_cold was met, but tt grew because the rest point is too high there.
* A 22 pF cap_cmim behind 500 Ohm from vtune to vss inside the cell, on top of the gate bias, takes the kick off vtune (its peak after the first edge fell from 0.98 to 0.78 V at tt). Placed straight on vtune it also loaded the common mode at twice the carrier and lowered the band 0 amplitude at ff_hot from 559 to 525 mV, hence the resistor. It gave 3.08, 1.07 and 4.38 MHz, with every other row that was run still met on the schematic, but added about 14400 um2 of MIM and raised the ff_hot overshoot on the schematic from 1.398 to 1.418, where the extracted baseline already reads 1.480 against the 1.5 limit.

The same work found a fault in the measurement. The zero-phase band-pass before the zero crossings spreads the tank's collapse after each data fall back in time, and the last four-cycle group of each one read 1.14 MHz low to 1.72 MHz high, depending on the carrier's phase at the edge. A synthetic steady 416 MHz tone that collapses in the same way read up to 2.1 MHz of spread. The groups now end 5 ns before each data fall, which leaves that tone under 0.15 MHz, and a test holds it (tests of the carrier measurement). Neither varactor attempt was kept, since neither meets the row at every corner and both need the varactor redrawn. The row stays open in signoff/pending with three recorded attempts.

Carrier spread at the tuned setting (release 4)
-----------------------------------------------

From release 4 the prbs bench first tunes the carrier to 416 MHz at its own corner and judges the row there (outrun-tank architecture, Tank common mode). The figures below are the row's, from ``signoff sim signoff/outrun_tank.toml prbs --corner C`` runs of 2026-12-24 with ``--samples 0 -j 1``, on the schematics (``--schematic``) unless they say extracted. The circuit of release 3 read 2.73, 6.20 and 4.35 MHz at band 7 and vtune at vdd/2 (CI run at 5d1d254). Its ss_cold figure was the varactor gates' slow recovery after each lift of the tank common mode, and its ff_hot figure the carrier's climb while the envelope settles from the boost's overshoot.

#. Kept: a rppd from each tank pin to its own varactor gate (Rtp, Rtn, 0.5 um by 124 um, about 64 kOhm), beside the 150 kOhm to vss, so that the gate rests at 0.70 of its pin, inside the range that the coupling capacitors put it at on a rising edge at every corner, and a common-mode step leaves little for the bias to recover. Extracted, at the tuned setting, the row reads 2.77 MHz at tt (band 5, vtune 0.614 V), 2.29 MHz at ss_cold (band 3, 0.599 V) and 3.99 MHz at ff_hot (band 8, 0.501 V). The ss_cold drift is gone; ff_hot still misses by 0.99 MHz, and there the carrier moves inside each one, not from one to the next.
#. A weaker divider, to rest the gate lower: Rtp and Rtn at 240 um (about 124 kOhm, rest 0.55) gave 2.12, 1.69 and 4.17 MHz at tt, ss_cold and ff_hot, and at 289.8 um (about 150 kOhm, rest 0.5) 2.04 MHz at tt and 4.09 MHz at ff_hot (ss_cold not run). The rest point does not move the ff_hot figure, so it is not the varactor's.
#. A smaller boost, to cut the overshoot that the ff_hot carrier follows, with Rtp and Rtn at 289.8 um: the boost's drain resistor RLIMIT at 8 um in place of 5.5 um gave 3.16 MHz at ff_hot, but a first rise of 31.41 ns at ss_cold on band 15 against the 35 ns row (21.23 ns with the same divider and the boost unchanged, edges bench); at 11 um the rise was 46.0 ns and the edge rate 15.5 Mb/s at ss_cold, both missed.
#. Rtp and Rtn at 289.8 um with a stronger leak across the boost diode (MLEAK 0.7 um in place of 0.5 um) and a 28-finger tail gave 2.92 MHz at ff_hot, met, but a first rise of 34.39 ns at ss_cold, 0.61 ns inside its row on the schematic, and 21.72 pJ a bit at ff_hot. It was not kept, because the rise has no margin left for extraction.

The common mode itself is the same in all of these: on the first edge after the idle at ss_cold it overshoots its running value by 174 to 183 mV and settles within 20 mV in about 20 ns (edges bench on the schematic, band 0). What the ff_hot carrier follows is the core's capacitance as the envelope falls from its overshoot, which scratch runs of release 3 with a linear varactor, ideal bank switches and an ideal tank switch had already pointed to. A boost that overshoots less at ff_hot costs rise at ss_cold, where the 35 ns row binds; none of the four attempts found a point that meets both.

Amplitude over mismatch
-----------------------

The amplitude_mismatch row (release 4) runs the amplitude bench at ss_cold, band 15 and vtune at vdd - 0.1 V over 20 fixed-seed mismatch samples. With Rtp and Rtn in the varactor and a 26-finger tail (13 times the reference) the extracted cells gave a nominal 325.9 mV and samples from 291.9 to 363.4 mV (sigma 17.6 mV), missed in sample 8 (``signoff sim`` at commit f3c57ee, 2026-12-24); on the schematics the same bench gave 314.4 to 368.2 mV (sigma 13.7 mV, at commit cae896e). The spread is about 5.4% of the nominal, about what the mirror's 2 um by 0.3 um reference gives through its threshold mismatch, and it scales with the tail current, so the nominal has to rise to about 345 mV (the specification's target, three standard deviations) to hold the row.

#. Kept: the tail at 28 fingers, 14 times the reference (about 280 uA at tt in place of 260 uA), with the layout's row parameterised on the finger count so that the tail splits evenly, 14 fingers a side, about the reference pair. Extracted, the nominal is 356.65 mV and the 20 samples span 320.04 to 396.29 mV (sigma 18.8 mV, lowest in sample 8), met (``signoff sim`` of the amplitude bench at ss_cold, 2026-12-24, branch of the tail change on cae896e). The tail reaches 90% in 4.10 ns at ss_cold against 3.98 ns before (tail_mirror configuration, extracted), inside its 4.5 ns row, and the drawn tail_mirror is clean in DRC and LVS.

Boost device leakage
--------------------

With the boost device at l = 0.13 um the boost cell leaked 0.24 uA at ff_hot in standby, over its 0.2 uA share of the standby budget. The device was lengthened to 0.18 um, which gives 0.11 uA (boost block bench, schematic).

Tank switch too weak at ss_cold
-------------------------------

The 40 um switch of release 1 read 214 Ohm at ss_cold on its new block bench (gate at vdd, tank at 0.45 V), against the 100 Ohm that the fall time budget asks for. At ss and 0 C, with its source 0.45 V above its body, about 0.63 V of gate drive is barely above threshold. The switch was widened to 105 um in 21 fingers (odd, so antp and antn see the same diffusion), which gives 81.6 Ohm at ss_cold, extracted. Its driver was kept, because its edge is still 110 ps at ss_cold with the larger gate (a driver deck in a scratch copy, on the schematic).

Core loop gain under its budget
-------------------------------

The core's block bench gives a small-signal negative conductance of 2.42 mS at ss_cold, 2.62 mS at tt and 2.48 mS at ff_hot (extracted), against the 3.5 mS that a loop gain of 3.5 across a 1.0 kOhm tank needs. The tail delivers only 208 uA at ss_cold with 0.19 V of headroom, and the NMOS pair already runs in weak inversion (gm/Id about 29), so no resizing of the pair alone reaches the figure. A trial in a scratch copy with an 18-finger tail and both pairs widened gave 3.61 mS at ss_cold but 801 mV at ff_hot, a tuning top of 432.4 MHz at ss_cold and a slower rise, so it was not kept.

Two more attempts were made on the schematics in a scratch branch, each against a baseline run of the same benches on the unchanged schematics (``signoff sim`` with ``--schematic`` and ``--samples 0``, 2026-12-24). The bench's conductance equals (gm_n + gm_p - gds_n - gds_p) / 2 from the operating points within 0.1%, so the figure is set by the pairs' gm and nothing else. At 85 C even a very wide pair stays below a gm/Id of about 22 (NMOS) and 19 (PMOS), so 3.5 mS at ff_hot needs about 370 to 390 uA of tail, 16 or 17 fingers in place of 13. A shorter NMOS pair does not help in this kit, because its threshold rises as the gate gets shorter (0.426 V at 0.2 um and 0.492 V at 0.13 um, ss_cold) and takes tail headroom.

* A 16-finger tail (16 to 1) with the PMOS pair at 400 um / 0.13 um, sized for gm, and the NMOS pair at 300 um / 0.2 um gave 3.65, 3.81 and 3.51 mS at ss_cold, tt and ff_hot, against 2.42, 2.61 and 2.48 mS in the baseline. Every other row that was run held, but only just: the tuning top at ss_cold fell from 444.4 to 428.35 MHz (0.35 MHz over its limit) because the core's capacitance doubled from 421 to 859 fF, the tail took 4.30 ns to 90% at ss_cold against the 4.5 ns row, and the energy per bit at tt rose from 17.1 to 19.6 pJ. In the baseline the step from schematic to extracted cost 6.4 MHz of tuning top and 0.45 ns of tail time, so the drawn cells would very likely miss both rows. The carrier spread at tt grew from 3.07 to 4.26 MHz.
* A 17-finger tail with smaller pairs (PMOS 240 um / 0.13 um, NMOS 240 um / 0.2 um), to spend current in place of capacitance, gave 3.54, 3.78 and 3.53 mS and kept 8.2 MHz of tuning top at ss_cold, but the energy per bit at tt rose to 20.24 pJ, over its 20 pJ, the amplitude at ff_hot to 751 mV, the rise at ss_cold to 24.2 ns and the carrier spread at tt to 5.77 MHz.

Neither was kept. The row needs more tail current than the energy per bit allows at tt, or more pair capacitance than the tuning range allows at ss_cold, with only a narrow point between them (about 16.5 fingers with 280 um pairs, predicted from a block sweep and not run on the macro). It stays open in signoff/pending with three recorded attempts, and the rise, which the loop gain budget serves, is met at every corner.

Extracted netlists too slow for CI
----------------------------------

Magic extracts every finger as a device of its own (128 devices for the core in place of 4). With only the core and the switch extracted, the stress bench took 147 s of CPU at ff_hot against 42 s on the schematic, and the extracted varactor (72 RF fingers) made the tuning bench 5.5 times slower. The models configuration therefore simulates the project's own extraction, in which ``layout/merge_fingers.py`` merges the drawn fingers back into the schematic's devices and keeps Magic's wiring capacitors. The bank was still 2.3 times slower with it (32 s against 14 s for two tuning settings at tt), because capacitors of a few tenths of a fF on the nodes between its rppd bars set time constants of a few ps. Wiring capacitors under 1 fF (25 fF of the bank's 1243 fF) are now left out, which gives 15 s, and moved the frequency at band 15 at ss_cold by 0.03 MHz and the amplitude by 0.3 mV.

CI over its CPU budget
----------------------

The whole CI run at commit d23e038 took 21.5 minutes on eight cores and 115.7 core-minutes (``/usr/bin/time`` around ``.ci/run`` in a clean clone on 2026-12-24), against the 90 core-minutes of the architecture (outrun-tank architecture, Simulation). The run at aaa46b6 had taken 89.0 with the same circuits and decks. Each bench took 1.2 to 1.45 times as long as in the earlier runs (edges 1.4, prbs 1.3, tuning 1.2), and the edges bench alone at tt, with nothing beside it, took 131 s against 85 to 90 s a corner in the run at da3464c, so most of the rise comes from the machine and not from the project.

#. The model's tank deck spent 198 s of CPU at ss_cold, where the operating point of each of its 75 points stalled on singular internal nodes of the bank's extracted rppd. A teraohm from every node to ground (``.option rshunt``) takes it to 32 s, and the model bench printed the same figures at all three corners. The CI run at 5d1d254 still took 115.5 core-minutes, because the other benches ran up to 10% slower than in the d23e038 run.
#. A step pacer holds the time step at 55 ps only where the tank runs or collapses, with a 1 ns ceiling in the idle (design review, Step rule and integration bias). The standby, stress and model drive decks take it and save about 2 core-minutes with every figure within the step rule's bound at every corner (``signoff sim`` runs of 2026-12-24). On the edges bench it halves the time of each of the 23 runs, about 19 core-minutes, but moves the fall of the first edge after the 400 ns one past the bound at tt and ff_hot, as a 59 ps or 58 ps ceiling does too, so that bench keeps its 60 ps ceiling. No CI run has been made with the pacer.

Nothing else was cut. The edges bench, run for three corners and 20 mismatch samples, is about 40% of the CPU time, and its 2 us of idle before the first edge is that of the design review and the architecture. ngspice's KLU solver was tried on 300 ns of the edges deck and stopped with a time step too small within the first picosecond, at the data driver. ci_core_minutes stays on signoff/pending.

The CI run of release 4 at e3808d8 (2026-12-25, clean clone, empty HOME) is the first with the pacer in the standby and stress benches. It took 21.8 minutes and 111.6 core-minutes. The pacer took the standby bench from 111 to 16 s and the stress bench from 98 to 32 s, but the prbs search and the model's start deck of release 4 added about 10 core-minutes, so the run is still over the 20 minutes and 90 core-minutes (README, Simulation time). The 20 mismatch samples of the edges bench, 40 core-minutes, cannot take the paced deck on their own: the specification's mismatch row, copied from the lock, judges edges.rise_ns, so the samples run the deck that the corner rows need, whose first fall the pacer moves. ci_core_minutes stays on signoff/pending.

Release 5 moved the 20 mismatch samples to their own deck, edges_mismatch, with the step paced through the idle, whose rises agree with the edges bench within 0.47% at tt; it took 113 s a sample against 211 s for the 60 ps deck in the same run. The FSK bench and the converged carrier reading added more: the first clean-clone CI run of release 5 (commit b49386c, 2026-12-25) took 40.8 minutes and 184.6 core-minutes. The run showed that signoff starts the runs in the order of the rows, the locked rows first, so the fsk bench, whose rows come last, started about 11 minutes in and its PRBS5 deck set the end of the rows, and that the cells' configurations, run one after another before and after it, took about 8 minutes in all. Listing the fsk bench first in the configuration did not move it, and running the cells' configurations beside the models configuration gave 37.2 minutes and 196.1 core-minutes (commit b973acb), every figure the same. ci_core_minutes stays on signoff/pending.

Release 6 ran the fsk bench's PRBS5 deck beside its converged tones runs and the model bench's block decks four at a time, which shortened the fsk bench's wall time from 723 to 779 s to 509 to 633 s and the model bench's from 265 to 368 s to 182 to 302 s over the two CI runs below. Pacing the PRBS5 deck's idle was tried and not kept (PRBS5 deck paced through its idle). The CI run at commit 5135008 (2026-12-25, clean clone, empty HOME) took 35.8 minutes and 222.7 core-minutes, and the run at b50b271, one commit of documents later with the same value in every row, 31.4 minutes and 196.5 core-minutes: the same decks took 8 to 17% more CPU in the first run, so the machine varies by about that much from run to run. In the second run the cores were busy for 78% of the time; at full use its 196.5 core-minutes would take 24.6 minutes. The idle lies at the end of the rows: signoff starts the runs in the order of the rows, the locked rows first, so the fsk bench, whose rows come last, starts 957 s in, and its three PRBS5 decks run alone for its last 317 s. The planted faults add 331 s after the rows. ci_core_minutes stays on signoff/pending.

Tuning bench stopped at tt
--------------------------

The first clean-clone CI run of release 4 (commit c6b285b, 2026-12-25) ended the tuning bench at tt with an error: two of its 48 settings, band 1 and band 8 at vtune 0.1 V, each run right after the previous band at vtune high, stopped on their first picoseconds with 'timestep too small' at the thermal node of an rppd in the extracted bank, so the amplitude, tuning_low and tuning_high rows had no figure at tt. Both settings ran to the end when run alone, so the stall depends on the state that the bench's sequence of alterparam and reset leaves. As in the model's tank deck (CI over its CPU budget), a teraohm from every node to ground (``.option rshunt=1e12``) was added to the tuning deck. ``signoff sim signoff/outrun_tank.toml tuning --corner tt --samples 0 -j 1`` then ran all 48 settings in 4.2 minutes of CPU (371.16 to 451.21 MHz, amplitudes 423.1 to 589.75 mV). A teraohm draws a picoampere a volt and moves no figure that the bench prints by a digit; the figures of the other corners were not rerun beside the old deck, and the CI run that follows gives them.

Envelope model rise against the transistors
-------------------------------------------

The model bench compares the envelope model's rise with a transient of the whole macro on the first edge after 2 us of idle at band 15. Each attempt below changed the model's equations and the block simulations behind them, never a fitted number. The figures are from ``signoff sim signoff/outrun_tank.toml model`` runs on 2026-12-24 with the drawn cells extracted, where the transistors rise in 10.76 ns at tt.

#. The plan's form, with the limit at 4/pi of the tail current, the boost's 2/pi share added to the drive from the start and one G_neg from the AC run of the core, gave 5.54 ns at tt (48% short). The envelope grew in a straight line from zero, while the transistors show a kick of about 50 mV and then exponential growth.
#. The boost edge was made a kick into the resonant mode (the dI_b/dt term), the 2/pi share was added only to the limit, and G_neg was read from an AC table over the tail current and an extra current through the NMOS pair. This gave 7.06 ns (34% short). The kick matched the transistors, and G_neg rose from 2.5 mS to 8.5 mS while the boost flowed, but the model settled at 353 mV against 399 mV.
#. The limit was taken from the pair's describing function, the in-phase fundamental that a sine across the running core draws (1.15 times 4/pi of the tail current at 0.4 V), which gave 8.37 ns (22% short).
#. A common-mode state was added, with the tank nodes' capacitance to ground (17 pF at band 15, most of it the bank's capacitors through their pull-downs) and the NMOS pair's sink current from a ramp of the tank cells, and G_neg followed the NMOS current. The common mode rose to 0.4 V in 3.5 ns as in the transistors, but the rise came out at 15.9 to 17.6 ns (48 to 64% long). The DC sink current at the mean common mode understates the pair's current while it swings, so the growth stalled for too long. The state was removed again.
#. The describing function was measured over the boost current as well (0 to 3 mA into antp), without the common-mode state. This was the model of release 3. It gives 8.99 ns at tt (16.5% short), 14.33 ns against 19.89 ns at ss_cold (28.0% short) and 5.49 ns against 6.55 ns at ff_hot (16.2% short).

#. Release 4: the model takes its start from a block simulation of the tank cells (``benches/model/start.spice``, the seven cells with the antenna, tail and boost driven by the drawn data driver as in the macro) after one zero, six zeros and 2 us of idle. It reads the share of the tail and boost current that the NMOS pair carries after each rising edge, and the loop gain of the describing function follows that share, interpolated in the length of the zero before the edge, while the common mode charges. No figure is fitted. With the drawn cells extracted at commit cae896e (``signoff sim signoff/outrun_tank.toml model --corner C --samples 0 -j 1``, 2026-12-24) the rise after the idle is 10.90 against 10.36 ns at tt (5.18%), 20.45 against 20.35 ns at ss_cold (0.47%) and 6.28 against 6.38 ns at ff_hot (1.52%), and on an edge after a single zero 6.99%, 12.12% and 2.60%. The row is met at every corner; the 5% target is missed at tt, and the single-zero edge at ss_cold, where the model runs 1.75 ns long, is the weakest case.

After the fifth attempt, between 7 and 20 ns after the edge at tt, the in-phase drive that the transistors' envelope needs (2C dA/dt + A/R_tank) lies within 3 to 8% of the describing function at the same amplitude and boost current. The remaining error is in the first 5 ns, while the boost and tail currents charge the common-mode capacitance before the NMOS pair conducts, and it is largest at ss_cold, where that takes longest. model_rise_agreement stood on signoff/pending with the figures of the fifth attempt until the sixth.

Envelope model after a single zero
----------------------------------

The model bench also compares the rise on an edge that follows a single zero (not a row). In the CI run of release 4 (commit e3808d8) it read 6.26, 16.38 and 2.93% at tt, ss_cold and ff_hot, and at ss_cold the model rose late, in 17.89 ns against 15.37 ns on the transistors. The same bench was rerun at ss_cold on the circuit of release 4 (``signoff sim signoff/outrun_tank.toml model --corner ss_cold --samples 0``, 2026-12-25) with the same figures, and its records were read with a script outside the project. The model follows the transistors' envelope within about 0.02 of the steady amplitude for the first 10 ns after that edge. After it the transistors overshoot to 1.16 times steady while the model levels off at 1.02, so the 90% crossing comes 2.5 ns later in the model.

The boost is the part of the drive that the model takes least faithfully. The model reads the boost current from its drive deck, where the boost fires into a pair held at 0.35 V, and there it peaks at 1.26 mA with 13.9 pC at ss_cold. In the start deck, where the boost fires into the tank as in the macro, it peaks at 1.88 mA (15.4 pC) after the idle, 1.55 mA (14.5 pC) after one zero and 1.75 mA (15.0 pC) after six zeros. After one zero the common mode is still charged, so the NMOS pair conducts at once and steers all of that larger current as drive. Two changes were tried on those records with the model's code, and neither was kept:

#. Scaling the drive deck's boost by its peak after each zero length, against the peak after the idle, made the single-zero rise 34.99 ns (127.7%), since it takes boost away from the edge that already has too little.
#. Taking the boost waveform of the start deck for each zero length gave 16.50 ns after a single zero (7.4%) but 17.06 ns against 21.89 ns on the first edge after the idle (22.1% short), where the locked row holds 15%. After the idle the transistors spend much of the boost charging the tank common mode, while the model's kick term passes the whole boost edge to the tank.

The single-zero figure is therefore explained and not mended. Taking the boost from the tank for every edge would need the kick term to follow the NMOS pair's share as the limit does, which release 5 did not attempt. The locked model_rise_agreement row stays on the first edge after the idle.

Step pacer at the converged steps
---------------------------------

The converged carrier reading runs the extremes pattern at 15 and 30 ps with the step pacer through the 2 us idle. With the pacer's period left at 1.2 ns both runs kept the circuit's own step, 32 ps on average over the active part, and wrote 31765 and 31701 points (``signoff sim`` of the carrier check at tt, 2026-12-25). The pacer's swing grows as the cube of its period over the requested step, so at 15 ps its nodes carried so much charge that the error control measured them against reltol and no longer followed them. The period is now scaled with the step (1.2 ns at 55 ps), which keeps the swing of the fitted case. On 80 ns of the same deck the steps were then 15.00 ps and 30.01 ps at the median, against 31.3 ps for both before.

Search deck stopped at tt with the drawn data_driver
----------------------------------------------------

Once data_driver with the mode pin was drawn and extracted, the first run of the prbs search at tt (band 7, vtune 0.600 V) stopped 0.6 ps into the transient with 'timestep too small' at the thermal node of an rppd in the extracted bank (carrier check of ``budget/run.sh converged_check``, 2026-12-25). The same deck had run with data_driver on its schematic. As in the tuning and model tank decks (Tuning bench stopped at tt), the fixture now puts a teraohm from every node to ground (``.option rshunt=1e12``), and the same deck then ran to its end. The shunt draws about a picoampere a node; the benches were not rerun beside the old fixture to compare figures, and the CI run of release 5 is the first with it.

fsk_unit sized on the schematic
-------------------------------

The unit's first cut held its off plates through 400 kOhm rppd, twice the bank's, because on the schematic the lumped rppd model put 200 kOhm's loss across the tank at a unit Q of about 45. Extracted, the bars behave as an RC line at 416 MHz whose ends show about 15 uS to vss whatever their length, so the longer bar changed neither the loss nor the plate load and only slowed the plates' return. The hold went back to the bank's 200 kOhm cell. With 10 um cap_cmim the schematic gave a step of 52 fF at ff_hot against the row's 56.3 fF, because the switch's junctions and the rppd's own capacitance load the off plate, and the plates were enlarged to 11.2 um (69.0, 77.8 and 60.2 fF extracted at tt, ss_cold and ff_hot). The schematic itself reads the step 8 to 9 fF high, since its lumped rppd hides about 12 fF of plate wiring, and would miss the row's 84.4 fF at ss_cold (85.5 fF), so the unit is judged on its extraction only (``signoff sim`` of the fsk_unit configuration, 2026-12-25).

fsk edge against an estimated load
----------------------------------

data_driver's fsk stage was first sized into 50 fF that stood for fsk_unit's gate before the unit was drawn. With 12 um stacked pull-ups fsk rose in 125.5 ps at ss_cold, extracted, and a probe on the schematic gave 154 ps into 70 fF, so a larger unit would have missed the 150 ps row. The pull-ups were widened to 14 um each, and the driver's block bench now loads fsk with the drawn unit: 122.0 ps at ss_cold in the CI run of release 5.

FSK bench records and the tones after the start
-----------------------------------------------

The first fsk bench runs at tt and ss_cold stopped with 'record ends at 8850.0 ns, before the last bit ends', because the end of the last bit, computed as 1100 times 1e-9 plus 31 bit periods, rounded past the record's end. The demodulator now allows 1 ps there, and a test holds it. The same runs showed that at tt the tones read up to 0.3 MHz low for about 600 ns after mode rises and then climb to their steady value, while at ss_cold they do not. The tones deck therefore leads its first data edge by 600 ns after mode rises, and the search aims 1.7 MHz under 416 MHz, the bias that those runs measured between the 40-point search and the converged reading (1.56 to 1.83 MHz). The cause of the climb was not checked; the varactor gates settling through Rtp and Rtn (64 kOhm against about 2.2 pF, about 140 ns) is the likely one.

tank_switch's gate out of reach of the macro
--------------------------------------------

The switch's gate bar was 0.16 um of Metal1 inside the generator's substrate ring, so no wire of the level above could reach swb without crossing vss. The ring's top side is now drawn without contacts, the bar rises over it to a Via1 and a Metal2 pad that the macro wires, and the vss pin moves to the bottom side of the ring. The cell's own DRC and LVS pass, and its on resistance at ss_cold reads 81.57 Ohm against 81.6 Ohm before (``signoff sim signoff/tank_switch.toml tank_switch_ron --corner ss_cold``, 2026-12-25).

The macro's configuration with its area as its one row
------------------------------------------------------

signoff refused the macro's configuration of kind analog with "no binding row is measured by a bench", since the area is read from the layout. The configuration gained the specification's standby row on Magic's own extraction of the whole macro, with the kit buffers extracted as well: 0.66 uA at ff_hot, as in the models configuration, in 2.9 minutes of one core against about half a minute for the merged netlist (``signoff sim signoff/ook_tx.toml standby --corner ff_hot``). The area stays a row beside it.

Model decks with the old loop wiring
------------------------------------

When the fixture's trunk resistors took the whole loop wiring of the drawn macro (39.6 mOhm a side against 13.7 mOhm for the pad trunk alone), the model's tank, start, FSK tank and noise decks kept the old value, so the model would have run a lighter tank loss than the transistors. They now carry the same 39.6 mOhm, which moved the model's rise error at tt from 6.11 to 4.75% (``signoff sim signoff/outrun_tank.toml model --corner tt``, 2026-12-25). The value stands in the fixture and in those four decks.

PRBS5 deck paced through its idle
---------------------------------

The step pacer through the 1 us idle before mode rises saved 6.6% of the PRBS5 deck's points and 7.7 s of CPU at tt, against about 50 s estimated, and it moved the tones' amplitude step from 0.4265 to 0.4788%, 12% of its value, against the step rule's 1%. The pacer itself moves nothing: a deck with a 55 ps ceiling throughout reads 0.4762%, the paced deck at 60 ps 0.4676%. The amplitude step is therefore not converged at 40 points a cycle, and it depends on the step's exact value. The deck keeps its 60 ps ceiling throughout (``signoff sim`` of the fsk bench at tt with each deck, 2026-12-25). The PRBS5 run now starts beside the converged tones runs instead, which takes 92 to 181 s off the fsk bench's wall time at the three corners with every figure the same.

Amplitude over mismatch at the high sheet resistance of the loop wiring
-----------------------------------------------------------------------

The fixture carries the loop wiring at the kit's typical sheet and via resistances, 39.6 mOhm a side, at every corner, because the kit's wcs and bcs corners move the resistors and not the metals. At the high sheet and via resistances of the kit's Magic extraction rules the same count gives 54.9 mOhm a side (0.110 Ohm for the loop), and the 20 mismatch samples at ss_cold, band 15 and vtune high then span 296.8 to 365.4 mV, the lowest under the 300 mV row (``signoff sim signoff/outrun_tank.toml amplitude --corner ss_cold --samples 20`` on a copy of commit c92b9ce with the fixture's trunks at 54.9 mOhm, 2026-12-25). At the typical sheets the lowest sample is 302.2 mV. Every 10 mOhm of loop costs about 1.8 mV there. Keeping the lowest sample at 300 mV at the high sheets needs about 33 mOhm a side at typical, so the macro's buses and via fields (25.9 mOhm a side of the 39.6) would have to lose about a quarter of their resistance. This was not drawn in release 6 and stands in signoff/pending (crossings).

FSK search that never ended at the ss crossing
----------------------------------------------

At ss, 85 C and 1.08 V with wcs passives the fsk bench's search read band 2 2.7 MHz above its aim and band 3 2.8 MHz below it. The band step rounds each of those to one band, so the search stepped from one band to the other on runs that it had already made, made no new run and so never reached its run limit, and the bench ran for 15 minutes on one core before it was stopped (``budget/run.sh crossing_ss``, 2026-12-25). The prbs bench's search has the same band loop. Both searches now leave the band loop when the next band has already been run and go on with vtune, and their vtune loops count their passes as well as their runs. Tests with the two bands of the crossing hang on the old searches and pass on the new.

Magic's netlist writer stalled on one via
-----------------------------------------

With one trial position of a vdd via of the macro, Magic's netlist writer inside signoff's extraction ran for over 11 minutes and was stopped. The cause was not found. Moving the via cleared it, and the extraction of the drawn macro takes about 6 s.

Layout faults met while drawing
-------------------------------

Each of these was found by the kit's DRC or by LVS in ``signoff run signoff/CELL.toml`` and fixed in the cell's script:

* Via1 tiles of 0.19 um gave no cuts in Magic's GDS, which needs 0.2 um, and LVS found 32 boost fingers unconnected.
* Gate bars of single-finger devices fell under the Metal1 area rule and were widened.
* The MOS generator with ``full_metal 1`` closes a Metal1 ring that shorted the varactor gates to vtune, so the varactor uses ``full_metal 0``.
* A one-sided gate contact broke pSD.i because the generator puts the ring 0.25 um from the gate, so the varactor's ring is moved out to 0.32 um.
* Via stacks painted with metals the size of their cuts broke the endcap and TopVia1 enclosure rules, so every metal of a stack is 0.1 um larger (0.5 um on TopMetal1).
* The rppd generator's own Metal2 pads broke M2.d, so the resistors are drawn without them.
* An rppd drawn with its guard ring broke Rppd.c, because ``layout/extblock.py`` covers every pSD shape of an rppd cell with EXTBlock and Magic's GDS merges the ring's pSD with the heads'. A narrower EXTBlock then broke EXTB.b between the close-packed bars, so every rppd is drawn without a guard ring and with its own substrate tie.
* A folded rppd came back from GDS as a short resistor with its ends shorted, so the long resistors are straight bars joined by Metal1.
* A local Tcl procedure named ``port`` hid Magic's own command, which the kit's generators call, and left MIM and rppd cells half drawn.
* The bank's pull-down sources reached vss only through the substrate, which LVS reports as open, so they have Metal1 rails tied by Metal4.
* A TopVia2 region painted over TopVia1 replaced it, and a 1.5 um region gave no cuts, so the bank's pin bands use separate rows and 2.2 um regions.
* Crossing straps on the fixed capacitors left a TopMetal1 notch (TM1.b), and straps wider than 30 um needed slots (Slt.c), so the fixed capacitors straddle the axis with split straps.
* The 2 um reference finger of the tail mirror could not share the tail's diffusion, so the reference is two 1 um fingers in the middle of the tail row.

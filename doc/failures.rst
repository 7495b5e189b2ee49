Design failures
===============

Each entry is a failure met in simulation while the first whole circuit was built, with its cause and the fix that was kept. Figures are from the schematic, from ``signoff sim signoff/outrun_tank.toml BENCH --corner CORNER`` runs made on 2026-12-24.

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

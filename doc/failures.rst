Design failures
===============

Each entry is a failure met in simulation while the first whole circuit was built, with its cause and the fix that was kept. Figures are from the schematic, from ``signoff sim signoff/outrun_tank.toml BENCH --corner CORNER`` runs made on 2026-12-24.

Slow rise at ss_cold, band 15
-----------------------------

With a 40 um NMOS pair in ``osc_core``, the edges bench gave a rise of 56 ns at ss_cold on band 15 after 2 us of idle, against the 35 ns limit (27.7 ns on band 0). The boost current sinks through the NMOS pair, and with narrow devices it lifted the tank common mode from about 0.35 V to 0.54 V within 4 ns. The tail node then sat within 0.1 V of vdd, the PMOS pair could not carry the tail current, and the tail mirror delivered only 0.13 to 0.2 mA for the first 15 ns. The boost current had decayed before the amplitude was large enough for the NMOS pair to commutate it, so it added almost no drive.

The NMOS pair was widened to 200 um (l = 0.2 um, 40 fingers), which keeps the common mode low while the boost fires. The same bench then gave 23.4 ns, 20.0 ns once the tail was cut to 16 fingers, and 14.0 ns at the 13 fingers that were kept. A stronger boost (72 um) or a doubled gate resistor also closed the limit in trial runs, but raised the boost charge at ff_hot and the overshoot.

Amplitude near its upper limit at ff_hot
----------------------------------------

With the tail mirror at 18 fingers (360 uA), the tuning bench gave 859 mV at ff_hot, 41 mV under the 900 mV limit, and the edges bench 880 mV on band 0. The tail was cut to 16 fingers (320 uA), which gave 783 mV at most at ff_hot, and then to 13 fingers (260 uA) to bring the energy per bit at tt under its stretch limit as well. The amplitude now spans 356 mV (ss_cold) to 643 mV (ff_hot) over every band and tuning end.

Varactor gate oxide near 1.65 V
-------------------------------

The stress bench at ff_hot, with vtune at vdd - 0.1 V and band 0 after a long idle, gave 1.584 V from the varactor gate to its source, drain and well, with the 3.75 pF coupling capacitor. The gate sits at 0 V through its bias resistor and swings with about 2/3 of the pin voltage, while the well is at 1.22 V. The coupling capacitor was reduced to 2.6 pF (42 um square), which lowers the gate swing and gives 1.537 V. The tuning range still covers 404 to 428 MHz at every corner with margin.

Boost charge over its budget
----------------------------

The boost block bench gave 28.9 pC per edge at tt and 48.9 pC at ff_hot, against the 15 pC budget, for 2.7 mA of peak current at ss_cold. The boost current scales with the PMOS overdrive, which grows with vdd and falls with the threshold, so the charge at ff_hot is about 3.4 times that at ss_cold. With the tail at 16 fingers this put the energy per bit at tt at 21.9 pJ, over the 20 pJ stretch limit. Three changes were tried on the prbs bench at tt and the edges bench at ss_cold: a 30 um boost PMOS gave 20.7 pJ but a rise of 33.4 ns at ss_cold, a 14-finger tail 20.4 pJ and 15.2 ns, and a 13-finger tail 19.7 pJ and 13.4 ns. The 13-finger tail was kept. The 15 pC budget itself is still missed and is recorded in the design review.

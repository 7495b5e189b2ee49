* prbs extremes: the carrier over the ones that bound it, for the converged reading at the tuned setting
.include spice/ook_tx.spice
.include benches/fixture.spice

* 2 us low, the longest one of PRBS7 (seven bits), a single zero and one, six zeros and a single one
vdata data_pwl 0 pwl(0 0 2000n 0 2000.1n {vdd} 2437.5n {vdd} 2437.6n 0
+ 2500n 0 2500.1n {vdd} 2562.5n {vdd} 2562.6n 0
+ 2937.5n 0 2937.6n {vdd} 3000n {vdd} 3000.1n 0)

* step paced at the reading's own step from 3 ns before the first rise, 1 ns ceiling in the idle
.param pace_step={step}
vpace_window pace_window 0 pwl(0 0 1997n 0 1998n 1)
.include benches/pacer.spice
* the pacer's swing grows as the cube of its period over its step, and at 15 and 30 ps its nodes'
* charge grew so large that the steps stayed at the circuit's own 31 ps, so the period is scaled
* with the step
.param pace_period={step*1.2n/55p}

.save v(antp) v(antn) v(data) v(vdd)
.tran {step} 3020n 0 1n

.control
set filetype=binary
run
write prbs_extremes.raw v(antp) v(antn) v(data) v(vdd)
.endc
.end

* stress: largest gate-oxide voltage over data edges after a long idle
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=0 vtune_v={vdd-0.1}

* 2 us idle, a 150 ns one, a single zero and a single one
vdata data_pwl 0 pwl(0 0 2000n 0 2000.1n {vdd} 2150n {vdd} 2150.1n 0
+ 2212.5n 0 2212.6n {vdd} 2275n {vdd} 2275.1n 0)

.save all
* step paced from 3 ns before the first rise, 1 ns ceiling in the idle
.param pace_step=55p
vpace_window pace_window 0 pwl(0 0 1997n 0 1998n 1)
.include benches/pacer.spice
.tran 60p 2400n 1950n 1n

.control
set filetype=binary
run
write stress_band0.raw all
alterparam band=15
reset
run
write stress_band15.raw all
.endc
.end

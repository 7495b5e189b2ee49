* edges mismatch: the edges stimulus for the mismatch samples, with the step paced through the idle
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=0 vtune_v={vdd/2}

* 2 us idle, a 400 ns one, then 0 1 0 1 0 at 62.5 ns
vdata data_pwl 0 pwl(0 0 2000n 0 2000.1n {vdd} 2400n {vdd} 2400.1n 0
+ 2462.5n 0 2462.6n {vdd} 2525n {vdd} 2525.1n 0
+ 2587.5n 0 2587.6n {vdd} 2650n {vdd} 2650.1n 0)

* 1 ns ceiling in the idle, paced at 55 ps from 3 ns before the first rise, so the steps where
* the tank runs stay within the 60 ps of the corners' deck
.param pace_step=55p
vpace_window pace_window 0 pwl(0 0 1997n 0 1998n 1)
.include benches/pacer.spice

.save v(antp) v(antn) v(data) v(vdd) i(vsupply)
.tran 60p 2710n 0 1n

.control
set filetype=binary
run
write edges_band0.raw v(antp) v(antn) v(data) v(vdd) i(vsupply)
alterparam band=15
reset
run
write edges_band15.raw v(antp) v(antn) v(data) v(vdd) i(vsupply)
.endc
.end

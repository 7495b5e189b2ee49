* fsk prbs: 1 us with mode low, then one PRBS5 period at 4 Mb/s from 1.1 us in FSK mode
.include spice/ook_tx.spice
.include benches/fixture.spice
.include benches/prbs5_data.spice
.param mode_ns=1000

* step paced from 3 ns before mode rises, 1 ns ceiling in the idle; the tank then runs to the end
.param pace_step=55p
vpace_window pace_window 0 pwl(0 0 997n 0 998n 1)
.include benches/pacer.spice

.save v(antp) v(antn) v(data) v(mode) v(vdd) i(vsupply)
.tran 60p 8850n 0 1n

.control
set filetype=binary
run
write fsk_prbs.raw v(antp) v(antn) v(data) v(mode) v(vdd) i(vsupply)
.endc
.end

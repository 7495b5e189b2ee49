* fsk prbs: 1 us with mode low, then one PRBS5 period at 4 Mb/s from 1.1 us in FSK mode
.include spice/ook_tx.spice
.include benches/fixture.spice
.include benches/prbs5_data.spice
.param mode_ns=1000

.save v(antp) v(antn) v(data) v(mode) v(vdd) i(vsupply)
.tran 60p 8850n 0 60p

.control
set filetype=binary
run
write fsk_prbs.raw v(antp) v(antn) v(data) v(mode) v(vdd) i(vsupply)
.endc
.end

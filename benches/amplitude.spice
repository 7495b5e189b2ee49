* amplitude: steady antenna amplitude at band 15 with vtune high, for the mismatch run
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=15 vtune_v={vdd-0.1}

* data rises at 10 ns and stays high
vdata data_pwl 0 pwl(0 0 10n 0 10.1n {vdd})

.save v(antp) v(antn)
.tran 60p 160n 0 60p

.control
set filetype=binary
run
write amplitude.raw v(antp) v(antn)
.endc
.end

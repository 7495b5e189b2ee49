* prbs: one PRBS7 period at 16 Mb/s at the band and vtune that the search chose
.include spice/ook_tx.spice
.include benches/fixture.spice
.include benches/prbs7_data.spice

.save v(antp) v(antn) v(data) v(vdd) i(vsupply)
.tran 60p 9000n 0 60p

.control
set filetype=binary
run
write prbs.raw v(antp) v(antn) v(data) v(vdd) i(vsupply)
.endc
.end

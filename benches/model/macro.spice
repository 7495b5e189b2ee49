* model macro: the whole transmitter on the first edge after a long idle and on one after a single zero, band 15
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=15 vtune_v={vdd/2}

* 2 us idle, a 400 ns one, a single zero, a 250 ns one, then low
vdata data_pwl 0 pwl(0 0 2000n 0 2000.1n {vdd} 2400n {vdd} 2400.1n 0
+ 2462.5n 0 2462.6n {vdd} 2712.5n {vdd} 2712.6n 0)

.save v(antp) v(antn) v(data) v(vdd)
.tran 60p 2770n 0 60p

.control
set filetype=binary
run
write macro.raw v(antp) v(antn) v(data) v(vdd)
.endc
.end

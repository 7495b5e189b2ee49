* edges: rise and fall of the antenna envelope at band 0 and band 15
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=0 vtune_v={vdd/2}

* 2 us idle, a 400 ns one, then 0 1 0 1 0 at 62.5 ns
vdata data_pwl 0 pwl(0 0 2000n 0 2000.1n {vdd} 2400n {vdd} 2400.1n 0
+ 2462.5n 0 2462.6n {vdd} 2525n {vdd} 2525.1n 0
+ 2587.5n 0 2587.6n {vdd} 2650n {vdd} 2650.1n 0)

.save v(antp) v(antn) v(data) v(vdd) i(vsupply)
.tran 60p 2710n 0 60p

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

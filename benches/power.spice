* power: average supply power for 1010 at 16 Mb/s
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=7 vtune_v={vdd/2}

* 500 ns low, then 1010 for 12 periods of 125 ns, measured over the last 8
vdata data_pwl 0 pulse(0 {vdd} 500n 100p 100p 62.4n 125n 12)

.save v(vdd) i(vsupply)
.tran 60p 2000n 0 60p

.control
run
let supply_uw = -v(vdd) * i(vsupply) * 1e6
meas tran average_uw avg supply_uw from=1000n to=2000n
.endc
.end

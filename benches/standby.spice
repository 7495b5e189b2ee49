* standby: supply current with data held low after a one
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=15 vtune_v={vdd-0.1}

* a 100 ns one, then 3 us low; the current is read over the last 500 ns
vdata data_pwl 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)

.save i(vsupply)
.tran 60p 3300n 0 60p

.control
run
meas tran supply_current avg i(vsupply) from=2800n to=3300n
let current_ua = -supply_current * 1e6
print current_ua
.endc
.end

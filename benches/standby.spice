* standby: current from every supplied pin with data held low after a one
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=0 vtune_v={vdd-0.1}

* a 100 ns one, then 3 us low; the currents are read over the last 500 ns
vdata data_pwl 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)

.save i(vsupply) i(vtune_source) i(vband0) i(vband1) i(vband2) i(vband3)
* step paced from 3 ns before the rise to 20 ns after the fall, 1 ns ceiling elsewhere
.param pace_step=55p
vpace_window pace_window 0 pwl(0 0 197n 0 198n 1 320n 1 321n 0)
.include benches/pacer.spice
.tran 60p 3300n 0 1n

* each source counts by its magnitude, so a band pin that sinks current into its source adds to the figure
.control
let pass = 0
while pass < 2
  run
  meas tran supply avg i(vsupply) from=2800n to=3300n
  meas tran tune avg i(vtune_source) from=2800n to=3300n
  meas tran band0 avg i(vband0) from=2800n to=3300n
  meas tran band1 avg i(vband1) from=2800n to=3300n
  meas tran band2 avg i(vband2) from=2800n to=3300n
  meas tran band3 avg i(vband3) from=2800n to=3300n
  let current_ua = (abs(supply) + abs(tune) + abs(band0) + abs(band1) + abs(band2) + abs(band3)) * 1e6
  print current_ua
  alterparam band=15
  reset
  let pass = pass + 1
end
.endc
.end

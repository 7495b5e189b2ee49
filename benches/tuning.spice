* tuning: frequency and amplitude of every band at both vtune ends and the midpoint
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=0 vtune_point=0
.param vtune_v={0.1+vtune_point*(vdd-0.2)/2}
* a teraohm from every node to ground, because after a run at the high vtune end the next
* band's first time point at tt found the thermal node of the bank's extracted rppd singular
* and stopped with 'timestep too small' (design failures, Tuning bench stopped at tt)
.option rshunt=1e12

* data rises at 10 ns and stays high
vdata data_pwl 0 pwl(0 0 10n 0 10.1n {vdd})

.save v(antp) v(antn) v(data) v(vdd) i(vsupply)
.tran 60p 160n 0 60p

.control
set filetype=binary
let band_index = 0
while band_index < 16
  let point_index = 0
  while point_index < 3
    alterparam band = $&band_index
    alterparam vtune_point = $&point_index
    reset
    run
    set record = tuning_band{$&band_index}_vt{$&point_index}.raw
    write $record v(antp) v(antn) v(data) v(vdd) i(vsupply)
    destroy all
    let point_index = point_index + 1
  end
  let band_index = band_index + 1
end
.endc
.end

* carrier: frequency, amplitude and supply power with data held high, band 7 and mid vtune unless set
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=7 vtune_v={vdd/2}

vdata data_pwl 0 pwl(0 0 10n 0 10.1n {vdd})

.save v(antp) v(antn) v(vdd) i(vsupply)
.tran 60p 160n 0 60p

.control
run
let differential = v(antp) - v(antn)
meas tran first_crossing when differential=0 rise=1 from=95n
meas tran last_crossing when differential=0 rise=21 from=95n
let f_mhz = 20 / (last_crossing - first_crossing) / 1e6
let supply_uw = -v(vdd) * i(vsupply) * 1e6
meas tran on_uw avg supply_uw from=95n to=160n
meas tran amplitude_v max differential from=140n to=160n
let amplitude_mv = amplitude_v * 1e3
print f_mhz amplitude_mv
.endc
.end

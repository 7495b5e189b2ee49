* boost: peak current and charge per edge into antp held at the running common mode

xdriver vdd 0 data en enb swb kick hold data_driver
xboost vdd 0 kick hold antp boost
vsupply vdd 0 {vdd}
vcore vcore 0 {vdd}
vantp antp 0 0.4

* three rising edges 500 ns apart
vdata data_pwl 0 pulse(0 {vdd} 100n 100p 100p 250n 500n 3)
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2

.save i(vantp) v(data) v(vcore)
.tran 20p 1500n 0 20p

.control
run
let boost = i(vantp)
meas tran peak_a max boost from=1100n to=1300n
meas tran charge_c integ boost from=1100n to=1350n
let half = 0.5 * mean(v(vcore))
meas tran start_s when v(data)=$&half rise=3
* twice the 260 uA tail current
let above = 520e-6
meas tran end_s when boost=$&above fall=1 td=1100n
let boost_peak_ma = peak_a * 1e3
let boost_charge_pc = charge_c * 1e12
let boost_above_ns = (end_s - start_s) * 1e9
print boost_peak_ma boost_charge_pc boost_above_ns
.endc
.end

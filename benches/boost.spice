* boost: peak current, charge per edge and time above twice the tail current
.include build/merged/data_driver.spice

xdriver vdd 0 data 0 en enb swb kick hold fsk data_driver
xboost vboost 0 kick hold antp boost
vsupply vdd 0 {vdd}
vboost_supply vboost 0 {vdd}
vcore vcore 0 {vdd}

* tank node as the core presents it: both NMOS pair devices, the tail and the pads
vsense antp tank 0
xpair tank tank 0 0 sg13_lv_nmos w=400u l=0.2u ng=80
itail vdd tank 260u
cpad tank 0 0.3p

* three ones of 250 ns, 500 ns apart; the third is measured
vdata data_pwl 0 pulse(0 {vdd} 100n 100p 100p 250n 500n 3)
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2

.save i(vsense) i(vboost_supply) v(data) v(vcore)
.tran 20p 1500n 0 20p

.control
run
let boost = i(vsense)
let half = 0.5 * mean(v(vcore))
meas tran start_s when v(data)=$&half rise=3
meas tran peak_a max boost from=1100n to=1300n
meas tran charge_c integ boost from=1100n to=1350n
meas tran late_a find boost at=1340n
meas tran idle_a find i(vboost_supply) at=1490n

* twice the 260 uA tail
let above = 520e-6
meas tran end_s when boost=$&above fall=1 td=1100n

let peak_ma = peak_a * 1e3
let charge_pc = charge_c * 1e12
let above_ns = (end_s - start_s) * 1e9
let late_ua = late_a * 1e6
let idle_ua = -idle_a * 1e6
print peak_ma charge_pc above_ns late_ua idle_ua
.endc
.end

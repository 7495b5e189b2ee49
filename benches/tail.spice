* tail: tail current and its turn-on time after a rising data edge
.include build/merged/data_driver.spice
.include build/xschem/osc_core.spice

xdriver vdd 0 data 0 en enb swb kick hold fsk data_driver
xtail vdd 0 ibias en enb tail tail_mirror
vsupply vdd 0 {vdd}
vcore vcore 0 {vdd}

* core pair on the tail, tank nodes held at the running common mode
vsense tail core_tail 0
xcore core_tail 0 antp antn osc_core
vcommon antp 0 0.35
rtank antp antn 1

* bias source of the chip, as in the fixture
ireference vcore bias_ref 20u
xmbias_ref bias_ref bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias_out ibias bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1

vdata data_pwl 0 pwl(0 0 500n 0 500.1n {vdd} 800n {vdd} 800.1n 0)
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2

.save i(vsense) v(data) v(vcore)
.tran 20p 1000n 0 20p

.control
run
let tail_current = i(vsense)
meas tran on_a find tail_current at=790n
meas tran off_a find tail_current at=990n
let target = 0.9 * on_a
let half = 0.5 * mean(v(vcore))
meas tran start_s when v(data)=$&half rise=1
meas tran ready_s when tail_current=$&target rise=1
let tail_ua = on_a * 1e6
let tail_off_ua = off_a * 1e6
let ready_ns = (ready_s - start_s) * 1e9
print tail_ua tail_off_ua ready_ns
.endc
.end

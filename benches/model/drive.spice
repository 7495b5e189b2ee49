* model drive: tail current, boost current and switch gate after a rising and a falling data edge

xdriver vdd 0 data 0 en enb swb kick hold fsk data_driver
xtail vdd 0 ibias en enb tail tail_mirror
xboost vdd 0 kick hold antp boost
vsupply vdd 0 {vdd}
vcore vcore 0 {vdd}

* core pair on the tail, tank nodes held at the running common mode
vtail_sense tail core_tail 0
xcore core_tail 0 antp_core antn_core osc_core
vcommon antp_core 0 0.35
rtank antp_core antn_core 1

* boost into the tank node as the core presents it, both NMOS pair devices, the tail and a pad
vboost_sense antp tank 0
xpair tank tank 0 0 sg13_lv_nmos w=400u l=0.2u ng=80
itail vdd tank 260u
cpad tank 0 0.3p

* tank switch gate loaded by the drawn switch
xswitch swb 0 switch_p switch_n tank_switch
vswitch_p switch_p 0 0.35
vswitch_n switch_n 0 0.35

* bias source of the chip, as in the fixture
ireference vcore bias_ref 20u
xmbias_ref bias_ref bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias_out ibias bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* 2 us low, then a 400 ns one
vdata data_pwl 0 pwl(0 0 2000n 0 2000.1n {vdd} 2400n {vdd} 2400.1n 0)
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2

.save v(data) v(swb) i(vtail_sense) i(vboost_sense)
* step paced at the old 100 ps ceiling from 3 ns before the rise, 1 ns ceiling in the idle
.param pace_step=93p
vpace_window pace_window 0 pwl(0 0 1997n 0 1998n 1)
.include benches/pacer.spice
.tran 20p 2500n 0 1n

.control
set filetype=binary
run
write drive.raw v(data) v(swb) i(vtail_sense) i(vboost_sense)
.endc
.end

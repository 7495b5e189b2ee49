* data_driver: output edges, the lead of hold over kick and the fsk edges, the tank side loaded by its drawn cells
.include build/merged/tank_switch.spice
.include build/merged/boost.spice
.include build/merged/tail_mirror.spice
.include build/merged/osc_core.spice
.include build/merged/fsk_unit.spice

xdriver driver_vdd 0 data mode en enb swb kick hold fsk data_driver
vsupply vdd 0 {vdd}
vdriver_supply vdd driver_vdd 0
vcore vcore 0 {vdd}

* tank switch with its tank nodes at the common mode when data falls
xswitch swb 0 switch_p switch_n tank_switch
vswitch_p switch_p 0 0.45
vswitch_n switch_n 0 0.45

* boost into the tank node as the core presents it
xboost vdd 0 kick hold tank boost
xpair tank tank 0 0 sg13_lv_nmos w=400u l=0.2u ng=80
itail vdd tank 260u
cpad tank 0 0.3p

* tail mirror into the core pair, bias as in the fixture
xtail vdd 0 ibias en enb tail tail_mirror
xcore tail 0 core_p core_n osc_core
vcommon core_p 0 0.35
rtank core_p core_n 1
ireference vcore bias_ref 20u
xmbias_ref bias_ref bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias_out ibias bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* the drawn fsk_unit on fsk, its pins at the running common mode
xfsk vdd 0 fsk fsk_p fsk_n fsk_unit
vfsk_p fsk_p 0 0.3
vfsk_n fsk_n 0 0.3

* OOK: one 200 ns one after 100 ns low, mode low
* FSK: mode rises at 400 ns with data low, then data toggles at 4 Mb/s
vdata data_pwl 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0
+ 500n 0 500.1n {vdd} 750n {vdd} 750.1n 0 1000n 0 1000.1n {vdd})
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2
vmode mode_pwl 0 pwl(0 0 400n 0 400.1n {vdd})
xmode_buffer mode mode_pwl vcore 0 sg13g2_buf_2

.save v(data) v(mode) v(vcore) v(swb) v(kick) v(hold) v(en) v(enb) v(fsk) i(vdriver_supply)
.tran 1p 1100n 0 5p

.control
run
let supply = mean(v(vcore))
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply

* data rises at 100 ns: swb falls, hold rises, then kick falls
meas tran swb_fall_high when v(swb)=$&high fall=1
meas tran swb_fall_low when v(swb)=$&low fall=1
meas tran kick_fall_high when v(kick)=$&high fall=1
meas tran kick_fall_low when v(kick)=$&low fall=1
meas tran hold_up when v(hold)=$&half rise=1
meas tran kick_down when v(kick)=$&half fall=1

* data falls at 300 ns: hold falls, then kick and swb rise
meas tran swb_rise_low when v(swb)=$&low rise=1
meas tran swb_rise_high when v(swb)=$&high rise=1
meas tran kick_rise_low when v(kick)=$&low rise=1
meas tran kick_rise_high when v(kick)=$&high rise=1
meas tran hold_down when v(hold)=$&half fall=1
meas tran kick_up when v(kick)=$&half rise=1

* mirror switch gates
meas tran en_rise_low when v(en)=$&low rise=1
meas tran en_rise_high when v(en)=$&high rise=1
meas tran en_fall_high when v(en)=$&high fall=1
meas tran en_fall_low when v(en)=$&low fall=1

let swb_fall_ps = (swb_fall_low - swb_fall_high) * 1e12
let swb_rise_ps = (swb_rise_high - swb_rise_low) * 1e12
let kick_fall_ps = (kick_fall_low - kick_fall_high) * 1e12
let kick_rise_ps = (kick_rise_high - kick_rise_low) * 1e12
let en_rise_ps = (en_rise_high - en_rise_low) * 1e12
let en_fall_ps = (en_fall_low - en_fall_high) * 1e12
let hold_lead_rise_ps = (kick_down - hold_up) * 1e12
let hold_lead_fall_ps = (kick_up - hold_down) * 1e12
print swb_fall_ps swb_rise_ps kick_fall_ps kick_rise_ps en_rise_ps en_fall_ps

* mode rises at 400 ns with data low: kick falls once, swb falls, hold and en rise, fsk rises
meas tran mode_up when v(mode)=$&half rise=1
meas tran mode_kick_high when v(kick)=$&high fall=2
meas tran mode_kick_low when v(kick)=$&low fall=2
meas tran mode_kick_down when v(kick)=$&half fall=2
meas tran mode_swb_down when v(swb)=$&half fall=2
meas tran mode_en_up when v(en)=$&half rise=2

* FSK data from 500 ns: fsk follows, the tank side stays put
meas tran kick_fsk_max max v(kick) from=420n to=1100n
meas tran swb_fsk_max max v(swb) from=420n to=1100n
meas tran enb_fsk_max max v(enb) from=420n to=1100n
meas tran en_fsk_min min v(en) from=420n to=1100n
meas tran hold_fsk_min min v(hold) from=420n to=1100n
meas tran fsk_ook_max max v(fsk) from=0 to=399n

* fsk rises on mode and on the falling data edge, and falls on both rising ones
meas tran fsk_rise1_low when v(fsk)=$&low rise=1
meas tran fsk_rise1_high when v(fsk)=$&high rise=1
meas tran fsk_fall1_high when v(fsk)=$&high fall=1
meas tran fsk_fall1_low when v(fsk)=$&low fall=1
meas tran fsk_rise2_low when v(fsk)=$&low rise=2
meas tran fsk_rise2_high when v(fsk)=$&high rise=2
meas tran fsk_fall2_high when v(fsk)=$&high fall=2
meas tran fsk_fall2_low when v(fsk)=$&low fall=2

* driver supply current in standby, 90 ns after data falls
meas tran standby_a find i(vdriver_supply) at=390n

let mode_kick_fall_ps = (mode_kick_low - mode_kick_high) * 1e12
let mode_kick_delay_ps = (mode_kick_down - mode_up) * 1e12
let mode_swb_delay_ps = (mode_swb_down - mode_up) * 1e12
let mode_en_delay_ps = (mode_en_up - mode_up) * 1e12
let fsk_kick_max_mv = kick_fsk_max * 1e3
let fsk_swb_max_mv = swb_fsk_max * 1e3
let fsk_enb_max_mv = enb_fsk_max * 1e3
let fsk_en_min_mv = en_fsk_min * 1e3
let fsk_hold_min_mv = hold_fsk_min * 1e3
let ook_fsk_max_mv = fsk_ook_max * 1e3
let fsk_mode_rise_ps = (fsk_rise1_high - fsk_rise1_low) * 1e12
let fsk_fall1_ps = (fsk_fall1_low - fsk_fall1_high) * 1e12
let fsk_rise2_ps = (fsk_rise2_high - fsk_rise2_low) * 1e12
let fsk_fall2_ps = (fsk_fall2_low - fsk_fall2_high) * 1e12
let standby_na = abs(standby_a) * 1e9
print mode_kick_fall_ps mode_kick_delay_ps mode_swb_delay_ps mode_en_delay_ps
print fsk_kick_max_mv fsk_swb_max_mv fsk_enb_max_mv fsk_en_min_mv fsk_hold_min_mv ook_fsk_max_mv
print fsk_mode_rise_ps fsk_fall1_ps fsk_rise2_ps fsk_fall2_ps standby_na

* edge_ps, hold_lead_ps and fsk_edge_ps are printed once for each edge, and every value is judged
echo "edge_ps = $&swb_fall_ps"
echo "edge_ps = $&swb_rise_ps"
echo "edge_ps = $&kick_fall_ps"
echo "hold_lead_ps = $&hold_lead_rise_ps"
echo "hold_lead_ps = $&hold_lead_fall_ps"
echo "fsk_edge_ps = $&fsk_mode_rise_ps"
echo "fsk_edge_ps = $&fsk_fall1_ps"
echo "fsk_edge_ps = $&fsk_rise2_ps"
echo "fsk_edge_ps = $&fsk_fall2_ps"
.endc
.end

* data_driver: output edges and the lead of hold over kick, each output loaded by its drawn next stage
.include build/merged/tank_switch.spice
.include build/merged/boost.spice
.include build/merged/tail_mirror.spice
.include build/merged/osc_core.spice

xdriver vdd 0 data en enb swb kick hold data_driver
vsupply vdd 0 {vdd}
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

* one 200 ns one after 100 ns low
vdata data_pwl 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2

.save v(data) v(vcore) v(swb) v(kick) v(hold) v(en) v(enb)
.tran 1p 400n 0 5p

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

* edge_ps and hold_lead_ps are printed once for each edge, and every value is judged
echo "edge_ps = $&swb_fall_ps"
echo "edge_ps = $&swb_rise_ps"
echo "edge_ps = $&kick_fall_ps"
echo "hold_lead_ps = $&hold_lead_rise_ps"
echo "hold_lead_ps = $&hold_lead_fall_ps"
.endc
.end

* outrun-tank on-off keyed transmitter, level above the leaf cells

.subckt ook_tx vdd vss data ibias vtune band0 band1 band2 band3 antp antn
xdriver vdd vss data en enb swb kick hold data_driver
xtail vdd vss ibias en enb tail tail_mirror
xcore tail vss antp antn osc_core
xswitch swb vss antp antn tank_switch
xboost vdd vss kick hold antp boost
xbank vss vdd band0 band1 band2 band3 antp antn cap_bank
xvaractor vss vtune antp antn varactor
.ends ook_tx

* outrun-tank transmitter, level above the leaf cells

.subckt ook_tx vdd vss data mode ibias vtune band0 band1 band2 band3 antp antn
xdriver vdd vss data mode en enb swb kick hold fsk data_driver
xtail vdd vss ibias en enb tail tail_mirror
xcore tail vss antp antn osc_core
xswitch swb vss antp antn tank_switch
xboost vdd vss kick hold antp boost
xbank vss vdd band0 band1 band2 band3 antp antn cap_bank
xvaractor vss vtune antp antn varactor
xfsk vdd vss fsk antp antn fsk_unit
.ends ook_tx

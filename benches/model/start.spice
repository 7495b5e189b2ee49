* model start: the NMOS pair's share of the tail and boost current after one zero, six zeros and a long idle, band 15
.param band=15 vtune_v={vdd/2}
.param fcarrier=416e6 lantenna=20n qantenna=30
.param rantenna={2*3.14159265*fcarrier*lantenna/qantenna}
* each side's loop wiring, as the bench fixture carries it
.param rtrunk=39.6m
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
vsupply vdd 0 {vdd}
vcore vcore 0 {vdd}

* tank cells, with the tail and boost driven as in the macro and their currents sensed
xdriver vdd 0 data 0 en enb swb kick hold fsk data_driver
xtail vdd 0 ibias en enb tail_out tail_mirror
vtail_sense tail_out tail 0
xcore tail pair_vss antp antn osc_core
vpair_sense pair_vss 0 0
xswitch swb 0 antp antn tank_switch
xboost vdd 0 kick hold boost_out boost
vboost_sense boost_out antp 0
xbank 0 vdd band0 band1 band2 band3 antp antn cap_bank
xvaractor 0 vtune antp antn varactor

* antenna, pads and trunks, bias, tuning and band sources as in the bench fixture
lantenna padp antenna_mid {lantenna}
rantenna antenna_mid padn {rantenna}
cpadp padp 0 0.3p
cpadn padn 0 0.3p
rtrunkp padp antp {rtrunk}
rtrunkn padn antn {rtrunk}
ireference vcore bias_ref 20u
xmbias_ref bias_ref bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias_out ibias bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
vtune_source vtune_src 0 {vtune_v}
rtune vtune_src vtune 10k
vband0 band0_src 0 {bit0*vdd}
vband1 band1_src 0 {bit1*vdd}
vband2 band2_src 0 {bit2*vdd}
vband3 band3_src 0 {bit3*vdd}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2

* 2 us low, a 150 ns one, one zero, a 150 ns one, six zeros, a 150 ns one
vdata data_pwl 0 pwl(0 0 2000n 0 2000.1n {vdd} 2150n {vdd} 2150.1n 0
+ 2212.5n 0 2212.6n {vdd} 2362.5n {vdd} 2362.6n 0
+ 2737.5n 0 2737.6n {vdd} 2887.5n {vdd} 2887.6n 0)

.save v(data) v(antp) v(antn) i(vpair_sense) i(vtail_sense) i(vboost_sense)
.tran 60p 2900n 0 60p

.control
set filetype=binary
run
write start.raw v(data) v(antp) v(antn) i(vpair_sense) i(vtail_sense) i(vboost_sense)
.endc
.end

* common bench fixture: antenna, pads, bias, tuning and band sources

* a teraohm from every node to ground, because the extracted bank's rppd thermal nodes can stall
* the first picoseconds of a run with 'timestep too small' (the prbs search deck at tt, band 7)
.option rshunt=1e12

.param fcarrier=416e6 lantenna=20n qantenna=30
.param rantenna={2*3.14159265*fcarrier*lantenna/qantenna}
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}

* macro under test
xdut vdd 0 data mode ibias vtune band0 band1 band2 band3 antp antn ook_tx

* macro supply and the digital core's own
vsupply vdd 0 {vdd}
vcore vcore 0 {vdd}

* antenna loop, pads and pad trunks
* each trunk is 2 squares of TopMetal2 over TopMetal1 (11 and 18 mOhm/sq), which a capacitance-only extraction leaves out
.param rtrunk={2/(1/0.011+1/0.018)}
lantenna padp antenna_mid {lantenna}
rantenna antenna_mid padn {rantenna}
cpadp padp 0 0.3p
cpadn padn 0 0.3p
rtrunkp padp antp {rtrunk}
rtrunkn padn antn {rtrunk}

* bias source of the chip: 20 uA mirrored out of the ibias pin
ireference vcore bias_ref 20u
xmbias_ref bias_ref bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias_out ibias bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* tuning voltage through 10 kOhm, band bits from the rails through 1 kOhm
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

* data and mode from standard cells of the digital core
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2
xmode_buffer mode mode_pwl vcore 0 sg13g2_buf_2

* mode stays low (OOK) unless a deck sets mode_ns after this file, since the last .param holds
.param mode_ns=1e6
vmode mode_pwl 0 pwl(0 0 {mode_ns*1n} 0 {mode_ns*1n+0.1n} {vdd})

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
* each trunk resistor carries its side's wiring in series with the tank, which a capacitance-only
* extraction leaves out: the pad trunk, 2 squares of TopMetal2 over TopMetal1 (13.7 mOhm), the
* macro's TopMetal2 strips and the bank's band from the pin to each load (19.0 mOhm), and the via
* fields, TopMetal1 covers and metal5 straps down to the fixed capacitors and bank units (6.9 mOhm,
* 252 and 224 TopVia2 cuts and 184 TopVia1 cuts at the fixed capacitors). Each part is weighted by
* the square of the share of the tank current that it carries at band 15. Sheets of 11, 18 and
* 88 mOhm/sq and cuts of 1.1 Ohm (TopVia2) and 2.2 Ohm (TopVia1) are those of the kit's Magic
* extraction rules, whose high corner gives 54.9 mOhm a side
.param rtrunkp=39.6m rtrunkn=39.6m
lantenna padp antenna_mid {lantenna}
rantenna antenna_mid padn {rantenna}
cpadp padp 0 0.3p
cpadn padn 0 0.3p
rtrunkp padp antp {rtrunkp}
rtrunkn padn antn {rtrunkn}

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

* model fsk tank: the running tank's frequency against the fsk_unit's gate
.param band=7 vtune_v={vdd/2} fsk_v=0
.option rshunt=1e12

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

* running tank at band 7 as in the tank deck, with the unit's gate held at fsk_v
xcore tail 0 antp antn osc_core
xtail vdd 0 ibias vdd 0 tail tail_mirror
xswitch 0 0 antp antn tank_switch
xboost vdd 0 0 vdd antp boost
xbank 0 vdd band0 band1 band2 band3 antp antn cap_bank
xvaractor 0 vtune antp antn varactor
xfsk vdd 0 fsk_held antp antn fsk_unit
vfsk_held fsk_held 0 {fsk_v}
ireference vdd bias_ref 20u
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
lantenna padp antenna_mid {lantenna}
rantenna antenna_mid padn {rantenna}
cpadp padp 0 0.3p
cpadn padn 0 0.3p
rtrunkp padp antp {rtrunk}
rtrunkn padn antn {rtrunk}
itest antn antp dc 0 ac 1

.control
foreach gate_value 0 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.32
  alterparam fsk_v = $gate_value
  reset
  op
  ac lin 501 300e6 550e6
  let susceptance = imag(1 / (v(antp) - v(antn)))
  meas ac f0_hz when susceptance=0 rise=1
  echo "figure $gate_value f0_hz $&f0_hz"
  destroy all
end
.endc
.end

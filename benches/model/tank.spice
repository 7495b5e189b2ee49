* model tank: capacitance, loss and core negative conductance at the carrier for bands 0, 7 and 15
.param band=15 vtune_v={vdd/2} tail_scale=1 boost_current=0
* a teraohm from every node to ground, because at ss_cold the operating point finds the
* internal nodes of the bank's extracted rppd singular and spends minutes on the retries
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

* running tank: core on the tail mirror, switch open, boost at rest with data high
xcore tail 0 antp antn osc_core
xtail vdd 0 ibias vdd 0 tail_sense tail_mirror
vtail_sense tail_sense tail 0
xswitch 0 0 antp antn tank_switch
xboost vdd 0 0 vdd antp boost
xbank 0 vdd band0 band1 band2 band3 antp antn cap_bank
xvaractor 0 vtune antp antn varactor
ireference vdd bias_ref {20u*tail_scale}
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

* the boost's current as the NMOS pair carries it while the pulse lasts
iboost vdd antp {boost_current}

* the same tank without the core, held at the running common mode
xswitch_p 0 0 antp_p antn_p tank_switch
xboost_p vdd 0 0 vdd antp_p boost
xbank_p 0 vdd band0_p band1_p band2_p band3_p antp_p antn_p cap_bank
xvaractor_p 0 vtune_p antp_p antn_p varactor
vtune_source_p vtune_src_p 0 {vtune_v}
rtune_p vtune_src_p vtune_p 10k
vband0_p band0_src_p 0 {bit0*vdd}
vband1_p band1_src_p 0 {bit1*vdd}
vband2_p band2_src_p 0 {bit2*vdd}
vband3_p band3_src_p 0 {bit3*vdd}
rband0_p band0_src_p band0_p 1k
rband1_p band1_src_p band1_p 1k
rband2_p band2_src_p band2_p 1k
rband3_p band3_src_p band3_p 1k
lantenna_p padp_p antenna_mid_p {lantenna}
rantenna_p antenna_mid_p padn_p {rantenna}
cpadp_p padp_p 0 0.3p
cpadn_p padn_p 0 0.3p
rtrunkp_p padp_p antp_p {rtrunk}
rtrunkn_p padn_p antn_p {rtrunk}
ecommon common_p 0 antp 0 1
rcommon common_p antp_p 1meg
itest_p antn_p antp_p dc 0 ac 1

.control
foreach band_value 0 7 15
  foreach scale_value 0 0.25 0.5 0.75 1
    foreach boost_value 0 0.5e-3 1e-3 2e-3 3e-3
      alterparam band = $band_value
      alterparam tail_scale = $scale_value
      alterparam boost_current = $boost_value
      reset
      op
      let tail_a = i(vtail_sense)
      let common_mode_v = v(antp)
      set point = "$band_value $scale_value $boost_value"
      echo "figure $point tail_a $&tail_a"
      echo "figure $point common_mode_v $&common_mode_v"
      ac lin 501 300e6 550e6
      let running = 1 / (v(antp) - v(antn))
      let passive = 1 / (v(antp_p) - v(antn_p))
      let susceptance = imag(running)
      let slope = real(deriv(susceptance))
      let loss = real(passive)
      let core = real(running - passive)
      meas ac f0_hz when susceptance=0 rise=1
      meas ac slope_s find slope at=f0_hz
      meas ac g_tank_s find loss at=f0_hz
      meas ac g_core_s find core at=f0_hz
      echo "figure $point f0_hz $&f0_hz"
      echo "figure $point slope_s_per_hz $&slope_s"
      echo "figure $point g_tank_s $&g_tank_s"
      echo "figure $point g_core_s $&g_core_s"
      destroy all
    end
  end
end
.endc
.end

* model pair: in-phase fundamental current of the running core against the differential amplitude and the boost current
.param amplitude=0.1 fcarrier=416e6 boost_current=0
vsupply vdd 0 {vdd}
xcore tail 0 antp antn osc_core
xtail vdd 0 ibias vdd 0 tail_sense tail_mirror
vtail_sense tail_sense tail 0
ireference vdd bias_ref 20u
xmbias_ref bias_ref bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias_out ibias bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1

* sine across the pair about a common mode that the pair sets itself
vdrive_p antp common sin(0 {amplitude/2} {fcarrier})
vdrive_n antn common sin(0 {-amplitude/2} {fcarrier})
ccommon common 0 20p
.ic v(common)=0.3

* the boost's current as the NMOS pair carries it while the pulse lasts
iboost vdd antp {boost_current}

.tran 20p 90n 0 20p

* the window holds exactly 20 carrier periods after 40 ns of settling
.control
foreach boost_value 0 0.5e-3 1e-3 2e-3 3e-3
  foreach amplitude_value 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0
    alterparam amplitude = $amplitude_value
    alterparam boost_current = $boost_value
    reset
    run
    let in_phase = (i(vdrive_n) - i(vdrive_p)) / 2 * sin(2 * pi * 416e6 * time)
    meas tran product integ in_phase from=40n to=88.0769231n
    meas tran tail_a avg i(vtail_sense) from=40n to=88.0769231n
    let current_a = -2 * product / 48.0769231e-9
    echo "figure $boost_value $amplitude_value current_a $&current_a"
    echo "figure $boost_value $amplitude_value tail_a $&tail_a"
    destroy all
  end
end
.endc
.end

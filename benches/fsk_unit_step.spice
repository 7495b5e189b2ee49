fsk_unit: capacitance step, off-node low and settling at 416 MHz, from the lowest steady swing to the overshoot

.param fcarrier=416e6 vcommon=0.25
.param small_diff=0.3 steady_diff=0.75 large_diff=1.125
.param rtrunk={2/(1/0.011+1/0.018)}

xsmall vdd 0 fsk antp_small antn_small fsk_unit
xsteady vdd 0 fsk antp_steady antn_steady fsk_unit
xlarge vdd 0 fsk antp_large antn_large fsk_unit

vsupply vdd 0 {vdd}

* fsk from a standard cell of the digital core: low, high from 100 to 250 ns, low again
xfsk_buffer fsk fsk_pwl vdd 0 sg13g2_buf_2
vfsk fsk_pwl 0 pwl(0 0 100n 0 100.1n {vdd} 250n {vdd} 250.1n 0)

* tank pins at the running common mode, pads and trunks, current sensed at the unit
vsmall_p src_p_small 0 sin({vcommon} {small_diff/2} {fcarrier})
vsmall_n src_n_small 0 sin({vcommon} {-small_diff/2} {fcarrier})
rtrunk_p_small src_p_small pad_p_small {rtrunk}
rtrunk_n_small src_n_small pad_n_small {rtrunk}
cpad_p_small pad_p_small 0 0.3p
cpad_n_small pad_n_small 0 0.3p
vsense_p_small pad_p_small antp_small 0
vsense_n_small pad_n_small antn_small 0

vsteady_p src_p_steady 0 sin({vcommon} {steady_diff/2} {fcarrier})
vsteady_n src_n_steady 0 sin({vcommon} {-steady_diff/2} {fcarrier})
rtrunk_p_steady src_p_steady pad_p_steady {rtrunk}
rtrunk_n_steady src_n_steady pad_n_steady {rtrunk}
cpad_p_steady pad_p_steady 0 0.3p
cpad_n_steady pad_n_steady 0 0.3p
vsense_p_steady pad_p_steady antp_steady 0
vsense_n_steady pad_n_steady antn_steady 0

vlarge_p src_p_large 0 sin({vcommon} {large_diff/2} {fcarrier})
vlarge_n src_n_large 0 sin({vcommon} {-large_diff/2} {fcarrier})
rtrunk_p_large src_p_large pad_p_large {rtrunk}
rtrunk_n_large src_n_large pad_n_large {rtrunk}
cpad_p_large pad_p_large 0 0.3p
cpad_n_large pad_n_large 0 0.3p
vsense_p_large pad_p_large antp_large 0
vsense_n_large pad_n_large antn_large 0

.save v(vdd) v(fsk)
.save v(antp_small) v(antn_small) v(antp_steady) v(antn_steady) v(antp_large) v(antn_large)
.save i(vsense_p_small) i(vsense_n_small) i(vsense_p_steady) i(vsense_n_steady)
.save i(vsense_p_large) i(vsense_n_large)
.save v(xlarge.platep) v(xlarge.platen)

.control
* 64 points a carrier cycle after linearize, so that every window of 64 points is one whole cycle
tran 37.560096p 420n 0 10p
let half = 0.5 * mean(v(vdd))
meas tran rise_edge when v(fsk)=$&half rise=1
meas tran fall_edge when v(fsk)=$&half fall=1
set rise_at = $&rise_edge
set fall_at = $&fall_edge
linearize

* lowest plate of the off unit on the overshoot swing, 50 to 100 ns and after fsk falls
let floor_off = vecmin(v(xlarge.platep)[1332,2660])
let floor_off_n = vecmin(v(xlarge.platen)[1332,2660])
if floor_off_n < floor_off
  let floor_off = floor_off_n
end
let floor_return = vecmin(v(xlarge.platep)[6660,11180])
let floor_return_n = vecmin(v(xlarge.platen)[6660,11180])
if floor_return_n < floor_return
  let floor_return = floor_return_n
end

let omega = 2 * pi * 416e6
let period = 1 / 416e6
let cosine = cos(omega * time)
let sine = sin(omega * time)
let windows = floor((length(time) - 64) / 8)
let rise_edge = $rise_at
let fall_edge = $fall_at

* admittance of each one-cycle window, stepped by an eighth of a cycle
foreach swing small steady large
  let vdiff = v(antp_$swing) - v(antn_$swing)
  let idiff = (i(vsense_p_$swing) - i(vsense_n_$swing)) / 2
  let cap = vector(windows)
  let loss = vector(windows)
  let k = 0
  while k < windows
    let lo = k * 8
    let hi = lo + 63
    let vre = 2 * mean(vdiff[lo,hi] * cosine[lo,hi])
    let vim = -2 * mean(vdiff[lo,hi] * sine[lo,hi])
    let ire = 2 * mean(idiff[lo,hi] * cosine[lo,hi])
    let iim = -2 * mean(idiff[lo,hi] * sine[lo,hi])
    let mag = vre * vre + vim * vim
    let cap[k] = (iim * vre - ire * vim) / mag / omega
    let loss[k] = (ire * vre + iim * vim) / mag
    let k = k + 1
  end

  * settled references: off from 50 to 100 ns, on from 200 to 250 ns
  let start = vector(windows) * period / 8
  let finish = start + period
  let c_off = 0
  let g_off = 0
  let n_off = 0
  let c_on = 0
  let g_on = 0
  let n_on = 0
  let k = 0
  while k < windows
    if start[k] >= 50n
      if finish[k] <= 100n
        let c_off = c_off + cap[k]
        let g_off = g_off + loss[k]
        let n_off = n_off + 1
      end
    end
    if start[k] >= 200n
      if finish[k] <= 250n
        let c_on = c_on + cap[k]
        let g_on = g_on + loss[k]
        let n_on = n_on + 1
      end
    end
    let k = k + 1
  end
  let c_off = c_off / n_off
  let g_off = g_off / n_off
  let c_on = c_on / n_on
  let g_on = g_on / n_on
  let step = c_on - c_off
  let band = 0.1 * abs(step)

  * settling: the last window outside 10% of the step, counted to its end
  let settle_rise = 0
  let settle_fall = 0
  let k = 0
  while k < windows
    if finish[k] > rise_edge
      if finish[k] <= fall_edge
        if abs(cap[k] - c_on) > band
          let settle_rise = finish[k] - rise_edge
        end
      end
    end
    if finish[k] > fall_edge
      if abs(cap[k] - c_off) > band
        let settle_fall = finish[k] - fall_edge
      end
    end
    let k = k + 1
  end

  let swing_mv = 1000 * (vecmax(vdiff) - vecmin(vdiff)) / 2
  let cap_step_ff = step * 1e15
  let off_ff = c_off * 1e15
  let on_q = omega * c_on / g_on
  let on_loss_us = g_on * 1e6
  let off_loss_us = g_off * 1e6
  let settle_rise_ns = settle_rise * 1e9
  let settle_fall_ns = settle_fall * 1e9
  print swing_mv cap_step_ff off_ff on_q on_loss_us off_loss_us settle_rise_ns settle_fall_ns
end

let off_low_v = floor_off
let return_low_v = floor_return
print off_low_v return_low_v
.endc
.end

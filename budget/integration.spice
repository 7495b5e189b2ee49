* integration: steady carrier at band 7 and mid vtune, at 40 and at 160 points a carrier cycle
.include spice/ook_tx.spice
.include benches/fixture.spice
.param band=7 vtune_v={vdd/2}

* data rises at 10 ns and stays high, as in the tuning bench
vdata data_pwl 0 pwl(0 0 10n 0 10.1n {vdd})

.save v(antp) v(antn)

* frequency over 29 periods and amplitude over the last 40 ns of each run
.control
foreach step 60p 15p
  tran $step 160n 0 $step
  let differential = v(antp) - v(antn)
  meas tran first_crossing when differential=0 rise=1 from=70n
  meas tran last_crossing when differential=0 rise=30 from=70n
  meas tran highest max differential from=120n to=160n
  meas tran lowest min differential from=120n to=160n
  let frequency_mhz = 29 / (last_crossing - first_crossing) / 1e6
  let amplitude_mv = (highest - lowest) / 2 * 1e3
  if $step eq 60p
    set frequency_coarse = "$&frequency_mhz"
    set amplitude_coarse = "$&amplitude_mv"
  else
    set frequency_fine = "$&frequency_mhz"
    set amplitude_fine = "$&amplitude_mv"
  end
  destroy all
end
let frequency_shift_mhz = $frequency_coarse - $frequency_fine
let frequency_shift_pct = 100 * frequency_shift_mhz / $frequency_fine
let amplitude_shift_mv = $amplitude_coarse - $amplitude_fine
let amplitude_shift_pct = 100 * amplitude_shift_mv / $amplitude_fine
echo "f_60p_mhz = $frequency_coarse"
echo "f_15p_mhz = $frequency_fine"
echo "amplitude_60p_mv = $amplitude_coarse"
echo "amplitude_15p_mv = $amplitude_fine"
print frequency_shift_mhz frequency_shift_pct amplitude_shift_mv amplitude_shift_pct
.endc
.end

* model noise: noise floor of the tank with its devices, released and shorted, an estimate from .noise

* ngspice has no periodic noise analysis, so the devices are linearised at the idle operating point
* and the figures below are an estimate of the floor, not of the noise of the running oscillator

* tank cells as ook_tx connects them
xcore tail 0 antp antn osc_core
xswitch swb 0 antp antn tank_switch
xboost vdd 0 kick hold antp boost
xbank 0 vdd band0 band1 band2 band3 antp antn cap_bank
xvaractor 0 vtune antp antn varactor

* supply, boost inputs and switch gate
vsupply vdd 0 {vdd}
vkick kick 0 {vdd}
vhold hold 0 {vdd}
vswitch swb 0 0

* tail mirror off, tail held at vss
rtail tail 0 100meg

* antenna loop, pads and pad trunks as in the bench fixture
.param fcarrier=416e6 lantenna=20n qantenna=30
.param rantenna={2*3.14159265*fcarrier*lantenna/qantenna}
.param rtrunk=39.6m
lantenna padp antenna_mid {lantenna}
rantenna antenna_mid padn {rantenna}
cpadp padp 0 0.3p
cpadn padn 0 0.3p
rtrunkp padp antp {rtrunk}
rtrunkn padn antn {rtrunk}

* band 15 and vtune at mid-supply
vband0 band0_src 0 {vdd}
vband1 band1_src 0 {vdd}
vband2 band2_src 0 {vdd}
vband3 band3_src 0 {vdd}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k
vtune_source vtune_src 0 {vdd/2}
rtune vtune_src vtune 10k

* zero-current reference source across the tank, it only names the input of .noise
ireference antn antp dc 0 ac 1

* ngspice 45 stops .noise under KLU, so Sparse 1.3 is set here in case the header or .spiceinit selects KLU
.options sparse

.control
set num_threads=1
set fstart=300e6
set fstop=550e6
set points=2501
let supply_v = @vsupply[dc]
set supply=$&supply_v

* spot frequency on the sweep grid
let spot = (416e6 - $fstart) / ($fstop - $fstart) * ($points - 1)
set spot=$&spot

* onoise_total is not used, because ngspice's power-law fit between points loses much of a narrow
* resonance (14.6 uV against 23.4 uV for a plain 20 nH and 7.3 pF tank), so the spectrum is integrated by the trapezoid rule

* released: switch open, core not yet running
noise v(antp,antn) ireference lin $points $fstart $fstop 1
setplot previous
let power = onoise_spectrum * onoise_spectrum
let total_uv = sqrt(mean(power) * length(power) - (power[0] + power[length(power) - 1]) / 2) * sqrt(($fstop - $fstart) / ($points - 1)) * 1e6
let density_nv = onoise_spectrum[$spot] * 1e9
let antenna_nv = onoise_rantenna[$spot] * 1e9
let spot_mhz = frequency[$spot] / 1e6
echo "noise_released_uv = $&total_uv"
echo "noise_released_density_nv = $&density_nv"
echo "noise_released_antenna_density_nv = $&antenna_nv"
echo "noise_spot_mhz = $&spot_mhz"

* shorted: data low, switch gate at the supply
alter vswitch dc = $supply
noise v(antp,antn) ireference lin $points $fstart $fstop 1
setplot previous
let power = onoise_spectrum * onoise_spectrum
let total_uv = sqrt(mean(power) * length(power) - (power[0] + power[length(power) - 1]) / 2) * sqrt(($fstop - $fstart) / ($points - 1)) * 1e6
let density_nv = onoise_spectrum[$spot] * 1e9
let antenna_nv = onoise_rantenna[$spot] * 1e9
echo "noise_shorted_uv = $&total_uv"
echo "noise_shorted_density_nv = $&density_nv"
echo "noise_shorted_antenna_density_nv = $&antenna_nv"
.endc

.end

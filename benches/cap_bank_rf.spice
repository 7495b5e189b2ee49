* cap_bank: the MSB unit at 416 MHz with its switches in three descriptions
.param rfswitch=0

* the MSB unit alone, switches as one instance each
.subckt msb_unit_single vss band antp antn rf=0
xca a antp cap_cmim w=23u l=23u m=4
xcb b antn cap_cmim w=23u l=23u m=4
xms a band b vss sg13_lv_nmos w=320u l=0.13u ng=64 m=1 rfmode={rf}
xmpa a band vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 rfmode={rf}
xmpb b band vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1 rfmode={rf}
xrka antp a vss rppd w=0.5u l=390u m=1 b=0
xrkb b antn vss rppd w=0.5u l=390u m=1 b=0
.ends

* the same unit finger by finger, as an extracted layout is simulated
.subckt msb_unit_fingers vss band antp antn
xca a antp cap_cmim w=23u l=23u m=4
xcb b antn cap_cmim w=23u l=23u m=4
xms a band b vss sg13_lv_nmos w=5u l=0.13u ng=1 m=64 rfmode=1 pre_layout=0
xmpa a band vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=8 rfmode=1 pre_layout=0
xmpb b band vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=8 rfmode=1 pre_layout=0
xrka antp a vss rppd w=0.5u l=390u m=1 b=0
xrkb b antn vss rppd w=0.5u l=390u m=1 b=0
.ends

vsupply vdd 0 {vdd}
ron band_on_src vdd 1k
roff band_off_src 0 1k
vband_on band_on band_on_src 0
vband_off band_off band_off_src 0

* the bank as drawn with only the MSB on, then with every unit off
xdrawn_on 0 vdd band_off band_off band_off band_on p7 n7 cap_bank
xdrawn_off 0 vdd band_off band_off band_off band_off p8 n8 cap_bank
vp7 p7 0 dc 0.45 ac 0.5
vn7 n7 0 dc 0.45 ac 0.5 180
vp8 p8 0 dc 0.45 ac 0.5
vn8 n8 0 dc 0.45 ac 0.5 180

* each description on and off, pins driven differentially at 0.45 V
xquasi_on 0 band_on p1 n1 msb_unit_single rf=0
xquasi_off 0 band_off p2 n2 msb_unit_single rf=0
xsingle_on 0 band_on p3 n3 msb_unit_single rf=1
xsingle_off 0 band_off p4 n4 msb_unit_single rf=1
xfingers_on 0 band_on p5 n5 msb_unit_fingers
xfingers_off 0 band_off p6 n6 msb_unit_fingers
vp1 p1 0 dc 0.45 ac 0.5
vn1 n1 0 dc 0.45 ac 0.5 180
vp2 p2 0 dc 0.45 ac 0.5
vn2 n2 0 dc 0.45 ac 0.5 180
vp3 p3 0 dc 0.45 ac 0.5
vn3 n3 0 dc 0.45 ac 0.5 180
vp4 p4 0 dc 0.45 ac 0.5
vn4 n4 0 dc 0.45 ac 0.5 180
vp5 p5 0 dc 0.45 ac 0.5
vn5 n5 0 dc 0.45 ac 0.5 180
vp6 p6 0 dc 0.45 ac 0.5
vn6 n6 0 dc 0.45 ac 0.5 180

.control
ac lin 1 416meg 416meg
let omega = 2 * pi * 416e6
let index = 1
foreach name quasistatic single fingers drawn
  let on = -i(vp$&index)
  let index = index + 1
  let off = -i(vp$&index)
  let index = index + 1
  let step = on - off
  let q_{$name} = real(imag(step) / real(step))
  let on_loss_{$name}_us = real(on) * 1e6
  let off_loss_{$name}_us = real(off) * 1e6
  let step_{$name}_pf = imag(step) / omega * 1e12
  print q_{$name} on_loss_{$name}_us off_loss_{$name}_us step_{$name}_pf
end
.endc
.end

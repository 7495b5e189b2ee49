* varactor: loss and capacitance at 416 MHz in four descriptions of the same devices
.param wtotal=180u lgate=0.8u fingers=36

* the kit's default model, one instance a side
.subckt varactor_quasistatic vss vtune antp antn
xcp gate_p antp cap_cmim w=21u l=21u m=4
xcn gate_n antn cap_cmim w=21u l=21u m=4
xmp vtune gate_p vtune vtune sg13_lv_pmos w={wtotal} l={lgate} ng={fingers} m=1 rfmode=0
xmn vtune gate_n vtune vtune sg13_lv_pmos w={wtotal} l={lgate} ng={fingers} m=1 rfmode=0
xrp gate_p vss vss rppd w=0.5u l=289.8u m=1 b=0
xrn gate_n vss vss rppd w=0.5u l=289.8u m=1 b=0
.ends

* the RF model, one instance of all fingers a side
.subckt varactor_single vss vtune antp antn
xcp gate_p antp cap_cmim w=21u l=21u m=4
xcn gate_n antn cap_cmim w=21u l=21u m=4
xmp vtune gate_p vtune vtune sg13_lv_pmos w={wtotal} l={lgate} ng={fingers} m=1 rfmode=1
xmn vtune gate_n vtune vtune sg13_lv_pmos w={wtotal} l={lgate} ng={fingers} m=1 rfmode=1
xrp gate_p vss vss rppd w=0.5u l=289.8u m=1 b=0
xrn gate_n vss vss rppd w=0.5u l=289.8u m=1 b=0
.ends

* the RF model finger by finger, as an extracted layout is simulated
.subckt varactor_fingers vss vtune antp antn
xcp gate_p antp cap_cmim w=21u l=21u m=4
xcn gate_n antn cap_cmim w=21u l=21u m=4
xmp vtune gate_p vtune vtune sg13_lv_pmos w={wtotal / fingers} l={lgate} ng=1 m={fingers} rfmode=1 pre_layout=0
xmn vtune gate_n vtune vtune sg13_lv_pmos w={wtotal / fingers} l={lgate} ng=1 m={fingers} rfmode=1 pre_layout=0
xrp gate_p vss vss rppd w=0.5u l=289.8u m=1 b=0
xrn gate_n vss vss rppd w=0.5u l=289.8u m=1 b=0
.ends

* vtune at both ends and the midpoint of its range through 10 kOhm
vtune_low_source vtune_low_src 0 0.1
vtune_mid_source vtune_mid_src 0 {vdd / 2}
vtune_high_source vtune_high_src 0 {vdd - 0.1}
rtune_low vtune_low_src vtune_low 10k
rtune_mid vtune_mid_src vtune_mid 10k
rtune_high vtune_high_src vtune_high 10k

* every description at every vtune point, pins driven differentially at 0.45 V
xdrawn_low 0 vtune_low p1 n1 varactor
xdrawn_mid 0 vtune_mid p2 n2 varactor
xdrawn_high 0 vtune_high p3 n3 varactor
xquasi_low 0 vtune_low p4 n4 varactor_quasistatic
xquasi_mid 0 vtune_mid p5 n5 varactor_quasistatic
xquasi_high 0 vtune_high p6 n6 varactor_quasistatic
xsingle_low 0 vtune_low p7 n7 varactor_single
xsingle_mid 0 vtune_mid p8 n8 varactor_single
xsingle_high 0 vtune_high p9 n9 varactor_single
xfingers_low 0 vtune_low p10 n10 varactor_fingers
xfingers_mid 0 vtune_mid p11 n11 varactor_fingers
xfingers_high 0 vtune_high p12 n12 varactor_fingers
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
vp7 p7 0 dc 0.45 ac 0.5
vn7 n7 0 dc 0.45 ac 0.5 180
vp8 p8 0 dc 0.45 ac 0.5
vn8 n8 0 dc 0.45 ac 0.5 180
vp9 p9 0 dc 0.45 ac 0.5
vn9 n9 0 dc 0.45 ac 0.5 180
vp10 p10 0 dc 0.45 ac 0.5
vn10 n10 0 dc 0.45 ac 0.5 180
vp11 p11 0 dc 0.45 ac 0.5
vn11 n11 0 dc 0.45 ac 0.5 180
vp12 p12 0 dc 0.45 ac 0.5
vn12 n12 0 dc 0.45 ac 0.5 180

.control
ac lin 1 416meg 416meg
let omega = 2 * pi * 416e6
let index = 1
foreach name drawn_low drawn_mid drawn_high quasistatic_low quasistatic_mid quasistatic_high single_low single_mid single_high fingers_low fingers_mid fingers_high
  let current = -i(vp$&index)
  let loss_{$name}_us = real(current) * 1e6
  let cap_{$name}_ff = imag(current) / omega * 1e15
  print loss_{$name}_us cap_{$name}_ff
  let index = index + 1
end
.endc
.end

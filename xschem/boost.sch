v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -320 0 1 {name=p0 lab=vdd}
C {iopin.sym} -360 140 0 1 {name=p1 lab=vss}
C {ipin.sym} -60 100 0 0 {name=p2 lab=kick}
C {ipin.sym} -320 -90 0 0 {name=p3 lab=hold}
C {iopin.sym} 220 -60 1 0 {name=p4 lab=antp}
N -360 -320 640 -320 {lab=vdd}
N -360 140 -300 140 {lab=vss}
C {lab_pin.sym} -300 140 2 0 {name=l0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 1 {name=MDIODE l=0.18u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -270 -20 -320 {lab=vdd}
N -20 -240 -50 -240 {lab=vdd}
N -50 -240 -50 -320 {lab=vdd}
N -20 -210 -20 -180 {lab=mirror}
N -20 -180 -20 -150 {lab=mirror}
N 20 -240 60 -240 {lab=mirror}
N 60 -240 60 -180 {lab=mirror}
N -20 -180 60 -180 {lab=mirror}
T {diode, one finger of the boost device;
l = 0.18u to cut the boost
device's leakage at ff_hot} -10 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MBOOST l=0.18u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 60 -240 180 -240 {lab=mirror}
N 220 -270 220 -320 {lab=vdd}
N 220 -240 250 -240 {lab=vdd}
N 250 -240 250 -320 {lab=vdd}
N 220 -210 220 -180 {lab=drive}
T {24 diode fingers, about 1.4 mA
peak at ss_cold into antp} 270 -250 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 220 -150 0 0 {name=RLIMIT w=4u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 -120 220 -60 {lab=antp}
T {about 400 Ohm, pushes the boost device
into triode above about 2.5 mA, so the
peak at ff_hot stays near twice that
at ss_cold} 240 -170 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -240 0 1 {name=MLEAK l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -160 -270 -160 -320 {lab=vdd}
N -160 -240 -190 -240 {lab=vdd}
N -190 -240 -190 -320 {lab=vdd}
N -160 -210 -160 -150 {lab=mirror}
N -160 -150 -20 -150 {lab=mirror}
N -120 -240 -90 -240 {lab=vss}
C {lab_pin.sym} -90 -240 2 0 {name=l1 lab=vss}
T {always on; shunts the diode below
about 20 uA so the pulse ends, and
more so at ff where the pulse is larger} -300 -200 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -20 -110 0 0 {name=RDIFF w=0.5u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N -20 -150 -20 -140 {lab=mirror}
N -20 -80 -20 -60 {lab=diff}
N -20 -60 -20 -40 {lab=diff}
T {about 1.6 kOhm; with the kick
capacitor, about 10 ns above
0.52 mA at ss_cold} 0 -130 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} -20 -10 0 0 {name=CKICK model=cap_cmim w=27u l=27u m=2 spiceprefix=X}
N -20 20 -20 100 {lab=kick}
N -60 100 -20 100 {lab=kick}
T {2 x 1.1 pF, the largest MIM is 30 um;
charge per edge is about
24 times this times vdd less the
diode's threshold} 0 -30 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -90 0 0 {name=MCLAMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -320 -90 -270 -90 {lab=hold}
N -230 -120 -230 -320 {lab=vdd}
N -230 -90 -205 -90 {lab=vdd}
N -205 -90 -205 -120 {lab=vdd}
N -205 -120 -230 -120 {lab=vdd}
N -230 -60 -20 -60 {lab=diff}
T {holds the differentiator at vdd while
data is low, so kick's rise cannot lift it} -300 -30 0 0 0.16 0.16 {}

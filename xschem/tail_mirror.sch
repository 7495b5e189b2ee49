v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -320 0 1 {name=p0 lab=vdd}
C {iopin.sym} -360 60 0 1 {name=p1 lab=vss}
C {iopin.sym} -20 20 1 0 {name=p2 lab=ibias}
C {ipin.sym} -360 -240 0 0 {name=p3 lab=en}
C {ipin.sym} 220 -100 0 1 {name=p4 lab=enb}
C {iopin.sym} 340 -120 1 0 {name=p5 lab=tail}
N -360 -320 420 -320 {lab=vdd}
N -360 60 -300 60 {lab=vss}
C {lab_pin.sym} -300 60 2 0 {name=l0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 1 {name=MREF l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -270 -20 -320 {lab=vdd}
N -20 -240 -50 -240 {lab=vdd}
N -50 -240 -50 -320 {lab=vdd}
N -20 -210 -20 -180 {lab=gate}
N 20 -240 60 -240 {lab=gate}
N 60 -240 60 -180 {lab=gate}
N -20 -180 60 -180 {lab=gate}
T {reference diode, two 1u fingers
in the middle of the tail row} -10 -300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -240 0 0 {name=MTAIL l=0.3u w=28u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
N 60 -240 120 -240 {lab=gate}
N 120 -240 160 -240 {lab=gate}
N 120 -240 120 -180 {lab=gate}
N 120 -180 280 -180 {lab=gate}
N 280 -180 280 -240 {lab=gate}
N 280 -240 300 -240 {lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=MDUMMY l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 200 -270 200 -320 {lab=vdd}
N 200 -240 230 -240 {lab=vdd}
N 200 -210 230 -210 {lab=vdd}
N 230 -210 230 -240 {lab=vdd}
N 230 -240 230 -320 {lab=vdd}
T {end fingers of the row, shorted;
their gates share the gate bar} 130 -170 0 0 0.16 0.16 {}
N 340 -270 340 -320 {lab=vdd}
N 340 -240 370 -240 {lab=vdd}
N 370 -240 370 -320 {lab=vdd}
N 340 -210 340 -120 {lab=tail}
T {14 times the reference, 280 uA;
sets the amplitude at every corner} 380 -200 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -240 0 1 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -160 -270 -160 -320 {lab=vdd}
N -160 -240 -190 -240 {lab=vdd}
N -190 -240 -190 -320 {lab=vdd}
N -160 -210 -160 -180 {lab=gate}
N -160 -180 -20 -180 {lab=gate}
N -120 -240 -100 -240 {lab=en}
C {lab_pin.sym} -100 -240 2 0 {name=l1 lab=en}
N -360 -240 -340 -240 {lab=en}
C {lab_pin.sym} -340 -240 2 0 {name=l2 lab=en}
T {pulls the gate to vdd while data is low;
small, to keep the gate node near 100 fF} -330 -170 0 0 0.16 0.16 {}
N -20 -180 -20 -150 {lab=gate}
N -120 -150 -20 -150 {lab=gate}
N -20 -150 120 -150 {lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -100 0 0 {name=MCUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 -150 -120 -130 {lab=gate}
N -120 -70 -120 -50 {lab=ibias}
N -120 -100 -100 -100 {lab=vss}
C {lab_pin.sym} -100 -100 2 1 {name=l3 lab=vss}
N -160 -100 -180 -100 {lab=en}
C {lab_pin.sym} -180 -100 2 1 {name=l4 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 1 {name=MCUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -150 120 -130 {lab=gate}
N 120 -70 120 -50 {lab=ibias}
N 120 -100 100 -100 {lab=vdd}
C {lab_pin.sym} 100 -100 2 0 {name=l5 lab=vdd}
N 160 -100 220 -100 {lab=enb}
N -120 -50 -20 -50 {lab=ibias}
N -20 -50 120 -50 {lab=ibias}
N -20 -50 -20 20 {lab=ibias}
T {transmission gate; opens the reference
branch while data is low, small drop at ss_cold} -330 0 0 0 0.16 0.16 {}

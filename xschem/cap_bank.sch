v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -260 0 -230 {lab=antp}
N -100 -260 0 -260 {lab=antp}
N -100 -260 -100 -230 {lab=antp}
N 0 -170 0 -130 {lab=#net1}
N 0 -130 0 -100 {lab=#net1}
N -100 -170 -100 -130 {lab=#net1}
N -100 -130 0 -130 {lab=#net1}
N 0 -130 120 -130 {lab=#net1}
N 0 -40 0 0 {lab=#net2}
N 0 0 0 30 {lab=#net2}
N -100 0 0 0 {lab=#net2}
N -100 0 -100 30 {lab=#net2}
N 0 0 120 0 {lab=#net2}
N 0 90 0 120 {lab=antn}
N -100 90 -100 120 {lab=antn}
N -100 120 0 120 {lab=antn}
N 500 -260 500 -230 {lab=antp}
N 400 -260 500 -260 {lab=antp}
N 400 -260 400 -230 {lab=antp}
N 500 -170 500 -130 {lab=#net3}
N 500 -130 500 -100 {lab=#net3}
N 400 -170 400 -130 {lab=#net3}
N 400 -130 500 -130 {lab=#net3}
N 500 -130 620 -130 {lab=#net3}
N 500 -40 500 0 {lab=#net4}
N 500 0 500 30 {lab=#net4}
N 400 0 500 0 {lab=#net4}
N 400 0 400 30 {lab=#net4}
N 500 0 620 0 {lab=#net4}
N 500 90 500 120 {lab=antn}
N 400 90 400 120 {lab=antn}
N 400 120 500 120 {lab=antn}
N 1000 -260 1000 -230 {lab=antp}
N 900 -260 1000 -260 {lab=antp}
N 900 -260 900 -230 {lab=antp}
N 1000 -170 1000 -130 {lab=#net5}
N 1000 -130 1000 -100 {lab=#net5}
N 900 -170 900 -130 {lab=#net5}
N 900 -130 1000 -130 {lab=#net5}
N 1000 -130 1120 -130 {lab=#net5}
N 1000 -40 1000 0 {lab=#net6}
N 1000 0 1000 30 {lab=#net6}
N 900 0 1000 0 {lab=#net6}
N 900 0 900 30 {lab=#net6}
N 1000 0 1120 0 {lab=#net6}
N 1000 90 1000 120 {lab=antn}
N 900 90 900 120 {lab=antn}
N 900 120 1000 120 {lab=antn}
N 1500 -260 1500 -230 {lab=antp}
N 1400 -260 1500 -260 {lab=antp}
N 1400 -260 1400 -230 {lab=antp}
N 1500 -170 1500 -130 {lab=#net7}
N 1500 -130 1500 -100 {lab=#net7}
N 1400 -170 1400 -130 {lab=#net7}
N 1400 -130 1500 -130 {lab=#net7}
N 1500 -130 1620 -130 {lab=#net7}
N 1500 -40 1500 0 {lab=#net8}
N 1500 0 1500 30 {lab=#net8}
N 1400 0 1500 0 {lab=#net8}
N 1400 0 1400 30 {lab=#net8}
N 1500 0 1620 0 {lab=#net8}
N 1500 90 1500 120 {lab=antn}
N 1400 90 1400 120 {lab=antn}
N 1400 120 1500 120 {lab=antn}
N 1900 -260 1900 -230 {lab=antp}
N 1900 -170 1900 -140 {lab=antn}
N 2100 -260 2100 -230 {lab=antn}
N 2100 -170 2100 -140 {lab=antp}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vdd}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=band0}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=band1}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 -90 0 0 {name=p6 lab=band3}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=antp}
C {iopin.sym} -400 -10 0 0 {name=p8 lab=antn}
C {lab_pin.sym} 0 -260 1 0 {name=l1 lab=antp}
C {sg13g2_pr/cap_cmim.sym} 0 -200 2 0 {name=Ca3 model=cap_cmim w=23u l=23u m=4 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=Rka3 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -70 0 0 {name=Ms3 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -70 0 0 {name=l2 lab=band3}
C {lab_pin.sym} 0 -70 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=Mpa3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=band3}
C {lab_pin.sym} 120 -100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 -70 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 30 0 0 {name=Mpb3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=band3}
C {lab_pin.sym} 120 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=Cb3 model=cap_cmim w=23u l=23u m=4 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 60 0 0 {name=Rkb3 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 3 0 {name=l10 lab=antn}
T {MSB: 3.2 pF a side, 1.44 pF step;
2.8 Ohm at ss_cold, unit Q near 90} -120 -330 0 0 0.2 0.2 {}
T {holds the off node
on vss through its pin} 150 -130 0 0 0.15 0.15 {}
T {200 kOhm, the off node
follows its pin} -300 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -260 1 0 {name=l11 lab=antp}
C {sg13g2_pr/cap_cmim.sym} 500 -200 2 0 {name=Ca2 model=cap_cmim w=23u l=23u m=2 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=Rka2 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -70 0 0 {name=Ms2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -70 0 0 {name=l12 lab=band2}
C {lab_pin.sym} 500 -70 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Mpa2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=band2}
C {lab_pin.sym} 620 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -70 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 30 0 0 {name=Mpb2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l17 lab=band2}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=Cb2 model=cap_cmim w=23u l=23u m=2 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 400 60 0 0 {name=Rkb2 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 120 3 0 {name=l20 lab=antn}
T {1.6 pF a side, 0.72 pF step; 5.5 Ohm} 380 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -260 1 0 {name=l21 lab=antp}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 2 0 {name=Ca1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=Rka1 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -70 0 0 {name=Ms1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -70 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 1000 -70 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=Mpa1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l24 lab=band1}
C {lab_pin.sym} 1120 -100 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1120 -70 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 30 0 0 {name=Mpb1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 30 0 0 {name=l27 lab=band1}
C {lab_pin.sym} 1120 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1120 60 0 1 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 60 0 0 {name=Cb1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=Rkb1 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 120 3 0 {name=l30 lab=antn}
T {0.8 pF a side, 0.36 pF step; 11 Ohm} 880 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -260 1 0 {name=l31 lab=antp}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 2 0 {name=Ca0 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=Rka0 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -70 0 0 {name=Ms0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -70 0 0 {name=l32 lab=band0}
C {lab_pin.sym} 1500 -70 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=Mpa0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l34 lab=band0}
C {lab_pin.sym} 1620 -100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1620 -70 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 30 0 0 {name=Mpb0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l37 lab=band0}
C {lab_pin.sym} 1620 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1620 60 0 1 {name=l39 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 60 0 0 {name=Cb0 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 60 0 0 {name=Rkb0 w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 120 3 0 {name=l40 lab=antn}
T {LSB: 0.4 pF a side, 0.18 pF step; 22 Ohm} 1380 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -200 0 0 {name=Cfp model=cap_cmim w=20u l=20u m=4 spiceprefix=X}
C {lab_pin.sym} 1900 -260 1 0 {name=l41 lab=antp}
C {lab_pin.sym} 1900 -140 3 0 {name=l42 lab=antn}
C {sg13g2_pr/cap_cmim.sym} 2100 -200 0 0 {name=Cfn model=cap_cmim w=20u l=20u m=4 spiceprefix=X}
C {lab_pin.sym} 2100 -260 1 0 {name=l43 lab=antn}
C {lab_pin.sym} 2100 -140 3 0 {name=l44 lab=antp}
T {fixed 4.8 pF, set for 404 to 428 MHz
between ff_hot and ss_cold; one bottom
plate on each pin} 1840 -330 0 0 0.2 0.2 {}

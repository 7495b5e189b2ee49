v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data_driver} -100 -400 0 0 0.4 0.4 {}
T {swb path: data, data_b, data_d, swb} 500 -380 0 0 0.2 0.2 {}
T {boost path: data_b, hold, kick} 500 420 0 0 0.2 0.2 {}
T {mirror path: hold, enb, en} 500 1220 0 0 0.2 0.2 {}
T {MP1 first stage, about 15 fF on data} 880 -170 0 0 0.2 0.2 {}
T {MN1 half the pull-up, equal edges} 880 -140 0 0 0.2 0.2 {}
T {MP2 swb predriver, keeps swb ahead of kick} 880 -110 0 0 0.2 0.2 {}
T {MN2 half the pull-up, equal edges} 880 -80 0 0 0.2 0.2 {}
T {MPSWB 150 fF switch gate, 150 ps at ss_cold} 880 -50 0 0 0.2 0.2 {}
T {MNSWB1, MNSWB2 stacked because swb is high in standby} 880 -20 0 0 0.2 0.2 {}
T {MPHOLD1, MPHOLD2 clamp gate and kick stage, stacked because hold is low in standby} 880 630 0 0 0.2 0.2 {}
T {MNHOLD hold falls first on a falling data edge} 880 660 0 0 0.2 0.2 {}
T {MPKICK weak pull-up, slow kick rise limits the boost gate overshoot} 880 690 0 0 0.2 0.2 {}
T {MNKICK1, MNKICK2 stacked pull-down that fires the boost, 150 ps into the kick capacitor at ss_cold} 880 720 0 0 0.2 0.2 {}
T {MPENB 20 fF mirror switch gate} 880 1430 0 0 0.2 0.2 {}
T {MNENB1, MNENB2 stacked because enb is high in standby} 880 1460 0 0 0.2 0.2 {}
T {MPEN1, MPEN2 20 fF mirror switch gate, follows enb, stacked because en is low in standby} 880 1490 0 0 0.2 0.2 {}
T {MNEN small, en is low in standby} 880 1520 0 0 0.2 0.2 {}
C {iopin.sym} -100 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 800 1900 0 0 {name=p2 lab=vss}
C {ipin.sym} -60 0 0 0 {name=p3 lab=data}
C {opin.sym} 760 1600 0 0 {name=p4 lab=en}
C {opin.sym} 500 1400 3 0 {name=p5 lab=enb}
C {opin.sym} 560 0 0 0 {name=p6 lab=swb}
C {opin.sym} 560 800 0 0 {name=p7 lab=kick}
C {opin.sym} 400 1200 0 0 {name=p8 lab=hold}
C {lab_wire.sym} 100 0 0 0 {name=l1 lab=data_b}
C {lab_wire.sym} 300 0 0 0 {name=l2 lab=data_d}
C {lab_wire.sym} 420 150 0 0 {name=l3 lab=swb_n}
C {lab_wire.sym} 220 650 0 0 {name=l4 lab=hold_p}
C {lab_wire.sym} 420 950 0 0 {name=l5 lab=kick_n}
C {lab_wire.sym} 420 1750 0 0 {name=l6 lab=enb_n}
C {lab_wire.sym} 620 1450 0 0 {name=l7 lab=en_p}
N -100 -300 20 -300 {lab=vdd}
N 20 -300 60 -300 {lab=vdd}
N 60 -300 220 -300 {lab=vdd}
N 220 -300 260 -300 {lab=vdd}
N 260 -300 420 -300 {lab=vdd}
N 420 -300 460 -300 {lab=vdd}
N -100 -300 -100 500 {lab=vdd}
N -100 500 -100 1300 {lab=vdd}
N -100 500 220 500 {lab=vdd}
N 220 500 260 500 {lab=vdd}
N 260 500 420 500 {lab=vdd}
N 420 500 460 500 {lab=vdd}
N -100 1300 420 1300 {lab=vdd}
N 420 1300 460 1300 {lab=vdd}
N 460 1300 620 1300 {lab=vdd}
N 620 1300 660 1300 {lab=vdd}
N 20 300 60 300 {lab=vss}
N 60 300 220 300 {lab=vss}
N 220 300 260 300 {lab=vss}
N 260 300 420 300 {lab=vss}
N 420 300 460 300 {lab=vss}
N 460 300 520 300 {lab=vss}
N 520 300 800 300 {lab=vss}
N 800 300 800 1100 {lab=vss}
N 800 1100 800 1900 {lab=vss}
N 220 1100 260 1100 {lab=vss}
N 260 1100 340 1100 {lab=vss}
N 340 1100 420 1100 {lab=vss}
N 420 1100 460 1100 {lab=vss}
N 460 1100 520 1100 {lab=vss}
N 520 1100 800 1100 {lab=vss}
N 420 1900 460 1900 {lab=vss}
N 460 1900 500 1900 {lab=vss}
N 500 1900 620 1900 {lab=vss}
N 620 1900 660 1900 {lab=vss}
N 660 1900 720 1900 {lab=vss}
N 720 1900 800 1900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -60 0 -20 0 {lab=data}
N -20 -150 -20 0 {lab=data}
N -20 0 -20 150 {lab=data}
N 20 -180 20 -300 {lab=vdd}
N 20 -150 60 -150 {lab=vdd}
N 60 -150 60 -300 {lab=vdd}
N 20 -120 20 0 {lab=data_b}
N 20 0 20 120 {lab=data_b}
N 20 180 20 300 {lab=vss}
N 20 150 60 150 {lab=vss}
N 60 150 60 300 {lab=vss}
N 20 0 100 0 {lab=data_b}
N 100 0 180 0 {lab=data_b}
N 100 0 100 800 {lab=data_b}
N 100 800 180 800 {lab=data_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MP2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -150 180 0 {lab=data_b}
N 180 0 180 150 {lab=data_b}
N 220 -180 220 -300 {lab=vdd}
N 220 -150 260 -150 {lab=vdd}
N 260 -150 260 -300 {lab=vdd}
N 220 -120 220 0 {lab=data_d}
N 220 0 220 120 {lab=data_d}
N 220 180 220 300 {lab=vss}
N 220 150 260 150 {lab=vss}
N 260 150 260 300 {lab=vss}
N 220 0 300 0 {lab=data_d}
N 300 0 380 0 {lab=data_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MPSWB l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNSWB1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNSWB2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -150 380 0 {lab=data_d}
N 380 0 380 100 {lab=data_d}
N 380 100 380 200 {lab=data_d}
N 420 -180 420 -300 {lab=vdd}
N 420 -150 460 -150 {lab=vdd}
N 460 -150 460 -300 {lab=vdd}
N 420 -120 420 0 {lab=swb}
N 420 0 420 70 {lab=swb}
N 420 130 420 150 {lab=swb_n}
N 420 150 420 170 {lab=swb_n}
N 420 230 420 300 {lab=vss}
N 420 100 460 100 {lab=vss}
N 420 200 460 200 {lab=vss}
N 460 100 460 200 {lab=vss}
N 460 200 460 300 {lab=vss}
N 420 0 520 0 {lab=swb}
N 520 0 560 0 {lab=swb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPHOLD1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPHOLD2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 950 0 0 {name=MNHOLD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 600 180 700 {lab=data_b}
N 180 700 180 800 {lab=data_b}
N 180 800 180 950 {lab=data_b}
N 220 570 220 500 {lab=vdd}
N 220 630 220 650 {lab=hold_p}
N 220 650 220 670 {lab=hold_p}
N 220 600 260 600 {lab=vdd}
N 220 700 260 700 {lab=vdd}
N 260 700 260 600 {lab=vdd}
N 260 600 260 500 {lab=vdd}
N 220 730 220 800 {lab=hold}
N 220 800 220 920 {lab=hold}
N 220 980 220 1100 {lab=vss}
N 220 950 260 950 {lab=vss}
N 260 950 260 1100 {lab=vss}
N 220 800 300 800 {lab=hold}
N 300 800 380 800 {lab=hold}
N 300 800 300 1200 {lab=hold}
N 300 1200 300 1600 {lab=hold}
N 300 1200 340 1200 {lab=hold}
N 340 1200 400 1200 {lab=hold}
N 300 1600 380 1600 {lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=MPKICK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNKICK1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNKICK2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 650 380 800 {lab=hold}
N 380 800 380 900 {lab=hold}
N 380 900 380 1000 {lab=hold}
N 420 620 420 500 {lab=vdd}
N 420 650 460 650 {lab=vdd}
N 460 650 460 500 {lab=vdd}
N 420 680 420 800 {lab=kick}
N 420 800 420 870 {lab=kick}
N 420 930 420 950 {lab=kick_n}
N 420 950 420 970 {lab=kick_n}
N 420 1030 420 1100 {lab=vss}
N 420 900 460 900 {lab=vss}
N 420 1000 460 1000 {lab=vss}
N 460 900 460 1000 {lab=vss}
N 460 1000 460 1100 {lab=vss}
N 420 800 520 800 {lab=kick}
N 520 800 560 800 {lab=kick}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1450 0 0 {name=MPENB l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MNENB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNENB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 1450 380 1600 {lab=hold}
N 380 1600 380 1700 {lab=hold}
N 380 1700 380 1800 {lab=hold}
N 420 1420 420 1300 {lab=vdd}
N 420 1450 460 1450 {lab=vdd}
N 460 1450 460 1300 {lab=vdd}
N 420 1480 420 1600 {lab=enb}
N 420 1600 420 1670 {lab=enb}
N 420 1730 420 1750 {lab=enb_n}
N 420 1750 420 1770 {lab=enb_n}
N 420 1830 420 1900 {lab=vss}
N 420 1700 460 1700 {lab=vss}
N 420 1800 460 1800 {lab=vss}
N 460 1700 460 1800 {lab=vss}
N 460 1800 460 1900 {lab=vss}
N 420 1600 500 1600 {lab=enb}
N 500 1600 580 1600 {lab=enb}
N 500 1600 500 1400 {lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPEN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPEN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1750 0 0 {name=MNEN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 1400 580 1500 {lab=enb}
N 580 1500 580 1600 {lab=enb}
N 580 1600 580 1750 {lab=enb}
N 620 1370 620 1300 {lab=vdd}
N 620 1430 620 1450 {lab=en_p}
N 620 1450 620 1470 {lab=en_p}
N 620 1400 660 1400 {lab=vdd}
N 620 1500 660 1500 {lab=vdd}
N 660 1500 660 1400 {lab=vdd}
N 660 1400 660 1300 {lab=vdd}
N 620 1530 620 1600 {lab=en}
N 620 1600 620 1720 {lab=en}
N 620 1780 620 1900 {lab=vss}
N 620 1750 660 1750 {lab=vss}
N 660 1750 660 1900 {lab=vss}
N 620 1600 720 1600 {lab=en}
N 720 1600 760 1600 {lab=en}

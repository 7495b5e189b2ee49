v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data_driver} -240 -1300 0 0 0.4 0.4 {}
T {fsk path: data, data_low, fsk_b, fsk} 300 -1180 0 0 0.2 0.2 {}
T {swb path: data and mode, data_b, data_d, swb} 300 -380 0 0 0.2 0.2 {}
T {boost path: data_b, hold, kick} 300 420 0 0 0.2 0.2 {}
T {mirror path: hold, enb, en} -100 1220 0 0 0.2 0.2 {}
T {MPF1, MNF1 small, adds about 5 fF on data} 1100 -1000 0 0 0.2 0.2 {}
T {MPF2D, MPF2M NAND pull-ups, 4u drives the output stage's 32 um of gate at a fan-out of 4} 1100 -970 0 0 0.2 0.2 {}
T {MNF2D, MNF2M stacked NAND pull-down, as wide as the pull-ups for about equal edges} 1100 -940 0 0 0.2 0.2 {}
T {MPFSK1, MPFSK2 stacked because fsk is low in standby, 14u each, 140 ps into 70 fF at ss_cold} 1100 -910 0 0 0.2 0.2 {}
T {fsk drives the drawn fsk_unit (35 um switch, two 5 um pull-downs), 122 ps at ss_cold extracted} 1100 -880 0 0 0.2 0.2 {}
T {MNFSK holds fsk low whenever mode is low, 4u, about 105 ps into 70 fF at ss_cold} 1100 -850 0 0 0.2 0.2 {}
T {MP1D, MP1M series pair of the NOR, 12u each, as strong as one 6u pull-up, about 25 fF on data with MN1D} 1100 -200 0 0 0.2 0.2 {}
T {MN1D half the pull-up, equal edges} 1100 -170 0 0 0.2 0.2 {}
T {MN1M as MN1D, so mode fires kick as a data edge does} 1100 -140 0 0 0.2 0.2 {}
T {MP2 swb predriver, keeps swb ahead of kick} 1100 -110 0 0 0.2 0.2 {}
T {MN2 half the pull-up, equal edges} 1100 -80 0 0 0.2 0.2 {}
T {MPSWB 150 fF switch gate, 150 ps at ss_cold} 1100 -50 0 0 0.2 0.2 {}
T {MNSWB1, MNSWB2 stacked because swb is high in standby} 1100 -20 0 0 0.2 0.2 {}
T {MPHOLD1, MPHOLD2 clamp gate and kick stage, stacked because hold is low in standby} 1100 630 0 0 0.2 0.2 {}
T {MNHOLD hold falls first on a falling data edge} 1100 660 0 0 0.2 0.2 {}
T {MPKICK weak pull-up, slow kick rise limits the boost gate overshoot} 1100 690 0 0 0.2 0.2 {}
T {MNKICK1, MNKICK2 stacked pull-down that fires the boost, 150 ps into the kick capacitor at ss_cold} 1100 720 0 0 0.2 0.2 {}
T {MPENB 20 fF mirror switch gate} 1100 1430 0 0 0.2 0.2 {}
T {MNENB1, MNENB2 stacked because enb is high in standby} 1100 1460 0 0 0.2 0.2 {}
T {MPEN1, MPEN2 20 fF mirror switch gate, follows enb, stacked because en is low in standby} 1100 1490 0 0 0.2 0.2 {}
T {MNEN small, en is low in standby} 1100 1520 0 0 0.2 0.2 {}
C {iopin.sym} -240 -1100 0 1 {name=p1 lab=vdd}
C {iopin.sym} 1000 1900 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p3 lab=data}
C {ipin.sym} -160 -400 0 0 {name=p4 lab=mode}
C {opin.sym} 960 1600 0 0 {name=p5 lab=en}
C {opin.sym} 700 1400 3 0 {name=p6 lab=enb}
C {opin.sym} 760 0 0 0 {name=p7 lab=swb}
C {opin.sym} 760 800 0 0 {name=p8 lab=kick}
C {opin.sym} 600 1200 0 0 {name=p9 lab=hold}
C {opin.sym} 760 -800 0 0 {name=p10 lab=fsk}
C {lab_wire.sym} 260 0 0 0 {name=l1 lab=data_b}
C {lab_wire.sym} 500 0 0 0 {name=l2 lab=data_d}
C {lab_wire.sym} 620 150 0 0 {name=l3 lab=swb_n}
C {lab_wire.sym} 420 650 0 0 {name=l4 lab=hold_p}
C {lab_wire.sym} 620 950 0 0 {name=l5 lab=kick_n}
C {lab_wire.sym} 620 1750 0 0 {name=l6 lab=enb_n}
C {lab_wire.sym} 820 1450 0 0 {name=l7 lab=en_p}
C {lab_wire.sym} 20 -150 0 0 {name=l8 lab=data_b_p}
C {lab_wire.sym} 80 -800 0 0 {name=l9 lab=data_low}
C {lab_wire.sym} 220 -650 0 0 {name=l10 lab=fsk_b_n}
C {lab_wire.sym} 480 -800 0 0 {name=l11 lab=fsk_b}
C {lab_wire.sym} 620 -950 0 0 {name=l12 lab=fsk_p}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=mode}
C {lab_pin.sym} 140 150 0 0 {name=l14 lab=mode}
C {lab_pin.sym} 180 -700 0 0 {name=l15 lab=mode}
C {lab_pin.sym} 340 -950 0 0 {name=l16 lab=mode}
N -240 -1100 -240 -300 {lab=vdd}
N -240 -300 -240 500 {lab=vdd}
N -240 500 -240 1300 {lab=vdd}
N 1000 -500 1000 300 {lab=vss}
N 1000 300 1000 1100 {lab=vss}
N 1000 1100 1000 1900 {lab=vss}
N -160 0 -100 0 {lab=data}
N -100 0 -100 -200 {lab=data}
N -100 -200 -100 -800 {lab=data}
N -100 0 -100 150 {lab=data}
N -240 -1100 20 -1100 {lab=vdd}
N 20 -1100 60 -1100 {lab=vdd}
N 60 -1100 220 -1100 {lab=vdd}
N 220 -1100 260 -1100 {lab=vdd}
N 260 -1100 380 -1100 {lab=vdd}
N 380 -1100 420 -1100 {lab=vdd}
N 420 -1100 620 -1100 {lab=vdd}
N 620 -1100 660 -1100 {lab=vdd}
N 20 -500 60 -500 {lab=vss}
N 60 -500 220 -500 {lab=vss}
N 220 -500 260 -500 {lab=vss}
N 260 -500 620 -500 {lab=vss}
N 620 -500 660 -500 {lab=vss}
N 660 -500 1000 -500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -950 0 0 {name=MPF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MNF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 -800 -20 -800 {lab=data}
N -20 -950 -20 -800 {lab=data}
N -20 -800 -20 -650 {lab=data}
N 20 -980 20 -1100 {lab=vdd}
N 20 -950 60 -950 {lab=vdd}
N 60 -950 60 -1100 {lab=vdd}
N 20 -920 20 -800 {lab=data_low}
N 20 -800 20 -680 {lab=data_low}
N 20 -620 20 -500 {lab=vss}
N 20 -650 60 -650 {lab=vss}
N 60 -650 60 -500 {lab=vss}
N 20 -800 80 -800 {lab=data_low}
N 80 -800 140 -800 {lab=data_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -950 0 0 {name=MPF2D l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -950 0 0 {name=MPF2M l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MNF2M l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MNF2D l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 -950 140 -800 {lab=data_low}
N 140 -800 140 -600 {lab=data_low}
N 140 -950 180 -950 {lab=data_low}
N 140 -600 180 -600 {lab=data_low}
N 220 -980 220 -1100 {lab=vdd}
N 220 -950 260 -950 {lab=vdd}
N 260 -950 260 -1100 {lab=vdd}
N 380 -980 380 -1100 {lab=vdd}
N 380 -950 420 -950 {lab=vdd}
N 420 -950 420 -1100 {lab=vdd}
N 220 -920 220 -800 {lab=fsk_b}
N 220 -800 220 -730 {lab=fsk_b}
N 380 -920 380 -800 {lab=fsk_b}
N 220 -800 380 -800 {lab=fsk_b}
N 220 -670 220 -650 {lab=fsk_b_n}
N 220 -650 220 -630 {lab=fsk_b_n}
N 220 -570 220 -500 {lab=vss}
N 220 -700 260 -700 {lab=vss}
N 220 -600 260 -600 {lab=vss}
N 260 -700 260 -600 {lab=vss}
N 260 -600 260 -500 {lab=vss}
N 380 -800 480 -800 {lab=fsk_b}
N 480 -800 580 -800 {lab=fsk_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1000 0 0 {name=MPFSK1 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MPFSK2 l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -650 0 0 {name=MNFSK l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -1000 580 -900 {lab=fsk_b}
N 580 -900 580 -800 {lab=fsk_b}
N 580 -800 580 -650 {lab=fsk_b}
N 620 -1030 620 -1100 {lab=vdd}
N 620 -1000 660 -1000 {lab=vdd}
N 620 -900 660 -900 {lab=vdd}
N 660 -900 660 -1000 {lab=vdd}
N 660 -1000 660 -1100 {lab=vdd}
N 620 -970 620 -950 {lab=fsk_p}
N 620 -950 620 -930 {lab=fsk_p}
N 620 -870 620 -800 {lab=fsk}
N 620 -800 620 -680 {lab=fsk}
N 620 -620 620 -500 {lab=vss}
N 620 -650 660 -650 {lab=vss}
N 660 -650 660 -500 {lab=vss}
N 620 -800 760 -800 {lab=fsk}
N -240 -300 20 -300 {lab=vdd}
N 20 -300 60 -300 {lab=vdd}
N 60 -300 420 -300 {lab=vdd}
N 420 -300 460 -300 {lab=vdd}
N 460 -300 620 -300 {lab=vdd}
N 620 -300 660 -300 {lab=vdd}
N 20 300 60 300 {lab=vss}
N 60 300 180 300 {lab=vss}
N 180 300 220 300 {lab=vss}
N 220 300 420 300 {lab=vss}
N 420 300 460 300 {lab=vss}
N 460 300 620 300 {lab=vss}
N 620 300 660 300 {lab=vss}
N 660 300 1000 300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1D l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1M l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1D l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 150 0 0 {name=MN1M l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 -200 -20 -200 {lab=data}
N -100 150 -20 150 {lab=data}
N 20 -230 20 -300 {lab=vdd}
N 20 -200 60 -200 {lab=vdd}
N 20 -100 60 -100 {lab=vdd}
N 60 -100 60 -200 {lab=vdd}
N 60 -200 60 -300 {lab=vdd}
N 20 -170 20 -150 {lab=data_b_p}
N 20 -150 20 -130 {lab=data_b_p}
N 20 -70 20 0 {lab=data_b}
N 20 0 20 120 {lab=data_b}
N 20 180 20 300 {lab=vss}
N 20 150 60 150 {lab=vss}
N 60 150 60 300 {lab=vss}
N 20 0 180 0 {lab=data_b}
N 180 0 180 120 {lab=data_b}
N 180 180 180 300 {lab=vss}
N 180 150 220 150 {lab=vss}
N 220 150 220 300 {lab=vss}
N 180 0 260 0 {lab=data_b}
N 260 0 380 0 {lab=data_b}
N 260 0 260 800 {lab=data_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -150 380 0 {lab=data_b}
N 380 0 380 150 {lab=data_b}
N 420 -180 420 -300 {lab=vdd}
N 420 -150 460 -150 {lab=vdd}
N 460 -150 460 -300 {lab=vdd}
N 420 -120 420 0 {lab=data_d}
N 420 0 420 120 {lab=data_d}
N 420 180 420 300 {lab=vss}
N 420 150 460 150 {lab=vss}
N 460 150 460 300 {lab=vss}
N 420 0 500 0 {lab=data_d}
N 500 0 580 0 {lab=data_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPSWB l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNSWB1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNSWB2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -150 580 0 {lab=data_d}
N 580 0 580 100 {lab=data_d}
N 580 100 580 200 {lab=data_d}
N 620 -180 620 -300 {lab=vdd}
N 620 -150 660 -150 {lab=vdd}
N 660 -150 660 -300 {lab=vdd}
N 620 -120 620 0 {lab=swb}
N 620 0 620 70 {lab=swb}
N 620 130 620 150 {lab=swb_n}
N 620 150 620 170 {lab=swb_n}
N 620 230 620 300 {lab=vss}
N 620 100 660 100 {lab=vss}
N 620 200 660 200 {lab=vss}
N 660 100 660 200 {lab=vss}
N 660 200 660 300 {lab=vss}
N 620 0 760 0 {lab=swb}
N -240 500 420 500 {lab=vdd}
N 420 500 460 500 {lab=vdd}
N 460 500 620 500 {lab=vdd}
N 620 500 660 500 {lab=vdd}
N 420 1100 460 1100 {lab=vss}
N 460 1100 620 1100 {lab=vss}
N 620 1100 660 1100 {lab=vss}
N 660 1100 1000 1100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPHOLD1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MPHOLD2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 950 0 0 {name=MNHOLD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 800 380 800 {lab=data_b}
N 380 600 380 700 {lab=data_b}
N 380 700 380 800 {lab=data_b}
N 380 800 380 950 {lab=data_b}
N 420 570 420 500 {lab=vdd}
N 420 630 420 650 {lab=hold_p}
N 420 650 420 670 {lab=hold_p}
N 420 600 460 600 {lab=vdd}
N 420 700 460 700 {lab=vdd}
N 460 700 460 600 {lab=vdd}
N 460 600 460 500 {lab=vdd}
N 420 730 420 800 {lab=hold}
N 420 800 420 920 {lab=hold}
N 420 980 420 1100 {lab=vss}
N 420 950 460 950 {lab=vss}
N 460 950 460 1100 {lab=vss}
N 420 800 500 800 {lab=hold}
N 500 800 580 800 {lab=hold}
N 500 800 500 1200 {lab=hold}
N 500 1200 500 1600 {lab=hold}
N 500 1200 600 1200 {lab=hold}
N 500 1600 580 1600 {lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=MPKICK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNKICK1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNKICK2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 650 580 800 {lab=hold}
N 580 800 580 900 {lab=hold}
N 580 900 580 1000 {lab=hold}
N 620 620 620 500 {lab=vdd}
N 620 650 660 650 {lab=vdd}
N 660 650 660 500 {lab=vdd}
N 620 680 620 800 {lab=kick}
N 620 800 620 870 {lab=kick}
N 620 930 620 950 {lab=kick_n}
N 620 950 620 970 {lab=kick_n}
N 620 1030 620 1100 {lab=vss}
N 620 900 660 900 {lab=vss}
N 620 1000 660 1000 {lab=vss}
N 660 900 660 1000 {lab=vss}
N 660 1000 660 1100 {lab=vss}
N 620 800 760 800 {lab=kick}
N -240 1300 620 1300 {lab=vdd}
N 620 1300 660 1300 {lab=vdd}
N 660 1300 820 1300 {lab=vdd}
N 820 1300 860 1300 {lab=vdd}
N 620 1900 660 1900 {lab=vss}
N 660 1900 820 1900 {lab=vss}
N 820 1900 860 1900 {lab=vss}
N 860 1900 1000 1900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1450 0 0 {name=MPENB l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=MNENB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNENB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 1450 580 1600 {lab=hold}
N 580 1600 580 1700 {lab=hold}
N 580 1700 580 1800 {lab=hold}
N 620 1420 620 1300 {lab=vdd}
N 620 1450 660 1450 {lab=vdd}
N 660 1450 660 1300 {lab=vdd}
N 620 1480 620 1600 {lab=enb}
N 620 1600 620 1670 {lab=enb}
N 620 1730 620 1750 {lab=enb_n}
N 620 1750 620 1770 {lab=enb_n}
N 620 1830 620 1900 {lab=vss}
N 620 1700 660 1700 {lab=vss}
N 620 1800 660 1800 {lab=vss}
N 660 1700 660 1800 {lab=vss}
N 660 1800 660 1900 {lab=vss}
N 620 1600 700 1600 {lab=enb}
N 700 1600 780 1600 {lab=enb}
N 700 1600 700 1400 {lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPEN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPEN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=MNEN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1400 780 1500 {lab=enb}
N 780 1500 780 1600 {lab=enb}
N 780 1600 780 1750 {lab=enb}
N 820 1370 820 1300 {lab=vdd}
N 820 1430 820 1450 {lab=en_p}
N 820 1450 820 1470 {lab=en_p}
N 820 1400 860 1400 {lab=vdd}
N 820 1500 860 1500 {lab=vdd}
N 860 1500 860 1400 {lab=vdd}
N 860 1400 860 1300 {lab=vdd}
N 820 1530 820 1600 {lab=en}
N 820 1600 820 1720 {lab=en}
N 820 1780 820 1900 {lab=vss}
N 820 1750 860 1750 {lab=vss}
N 860 1750 860 1900 {lab=vss}
N 820 1600 920 1600 {lab=en}
N 920 1600 960 1600 {lab=en}

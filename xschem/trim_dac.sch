v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cells/trim_dac.cir: edit the source, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IREF}
C {iopin.sym} -300 40 0 0 {name=p2 lab=CODE4}
C {iopin.sym} -300 80 0 0 {name=p3 lab=CODE3}
C {iopin.sym} -300 120 0 0 {name=p4 lab=CODE2}
C {iopin.sym} -300 160 0 0 {name=p5 lab=CODE1}
C {iopin.sym} -300 200 0 0 {name=p6 lab=CODE0}
C {iopin.sym} -300 240 0 0 {name=p7 lab=CAL}
C {iopin.sym} -300 280 0 0 {name=p8 lab=FOLDA}
C {iopin.sym} -300 320 0 0 {name=p9 lab=FOLDB}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
T {VBN unit, takes the 0.5 uA reference} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MH0 model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 440 -30 0 1 {name=l1_D lab=H0}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=IREF}
C {lab_pin.sym} 440 30 0 1 {name=l1_S lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VSSA}
T {lower half of a two-unit stack, 0.25 uA} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MH1 model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=PG}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=IREF}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=H0}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSSA}
T {upper half of the stack} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 1280 30 0 1 {name=l3_D lab=PG}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=PG}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_S lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VDDA}
T {one of three diode units, 83 nA each} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 1700 30 0 1 {name=l4_D lab=PG}
C {lab_pin.sym} 1660 0 0 0 {name=l4_G lab=PG}
C {lab_pin.sym} 1700 -30 0 1 {name=l4_S lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l4_B lab=VDDA}
T {matched diode unit} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 2120 30 0 1 {name=l5_D lab=PG}
C {lab_pin.sym} 2080 0 0 0 {name=l5_G lab=PG}
C {lab_pin.sym} 2120 -30 0 1 {name=l5_S lab=VDDA}
C {lab_pin.sym} 2120 0 0 1 {name=l5_B lab=VDDA}
T {matched diode unit} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPO model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 20 230 0 1 {name=l6_D lab=NG}
C {lab_pin.sym} -20 200 0 0 {name=l6_G lab=PG}
C {lab_pin.sym} 20 170 0 1 {name=l6_S lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l6_B lab=VDDA}
T {one unit, a third of the stack current} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 440 170 0 1 {name=l7_D lab=NG}
C {lab_pin.sym} 400 200 0 0 {name=l7_G lab=NG}
C {lab_pin.sym} 440 230 0 1 {name=l7_S lab=VSSA}
C {lab_pin.sym} 440 200 0 1 {name=l7_B lab=VSSA}
T {one of six diode units, 14 nA each} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 860 170 0 1 {name=l8_D lab=NG}
C {lab_pin.sym} 820 200 0 0 {name=l8_G lab=NG}
C {lab_pin.sym} 860 230 0 1 {name=l8_S lab=VSSA}
C {lab_pin.sym} 860 200 0 1 {name=l8_B lab=VSSA}
T {matched diode unit} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1280 170 0 1 {name=l9_D lab=NG}
C {lab_pin.sym} 1240 200 0 0 {name=l9_G lab=NG}
C {lab_pin.sym} 1280 230 0 1 {name=l9_S lab=VSSA}
C {lab_pin.sym} 1280 200 0 1 {name=l9_B lab=VSSA}
T {matched diode unit} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1700 170 0 1 {name=l10_D lab=NG}
C {lab_pin.sym} 1660 200 0 0 {name=l10_G lab=NG}
C {lab_pin.sym} 1700 230 0 1 {name=l10_S lab=VSSA}
C {lab_pin.sym} 1700 200 0 1 {name=l10_B lab=VSSA}
T {matched diode unit} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 2120 170 0 1 {name=l11_D lab=NG}
C {lab_pin.sym} 2080 200 0 0 {name=l11_G lab=NG}
C {lab_pin.sym} 2120 230 0 1 {name=l11_S lab=VSSA}
C {lab_pin.sym} 2120 200 0 1 {name=l11_B lab=VSSA}
T {matched diode unit} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN5 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 20 370 0 1 {name=l12_D lab=NG}
C {lab_pin.sym} -20 400 0 0 {name=l12_G lab=NG}
C {lab_pin.sym} 20 430 0 1 {name=l12_S lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l12_B lab=VSSA}
T {matched diode unit} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=IN4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 440 370 0 1 {name=l13_D lab=CODE4B}
C {lab_pin.sym} 400 400 0 0 {name=l13_G lab=CODE4}
C {lab_pin.sym} 440 430 0 1 {name=l13_S lab=VSSA}
C {lab_pin.sym} 440 400 0 1 {name=l13_B lab=VSSA}
T {minimum inverter, static load} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=IP4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 860 430 0 1 {name=l14_D lab=CODE4B}
C {lab_pin.sym} 820 400 0 0 {name=l14_G lab=CODE4}
C {lab_pin.sym} 860 370 0 1 {name=l14_S lab=VDDA}
C {lab_pin.sym} 860 400 0 1 {name=l14_B lab=VDDA}
T {twice the NMOS} 900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=IN3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1280 370 0 1 {name=l15_D lab=CODE3B}
C {lab_pin.sym} 1240 400 0 0 {name=l15_G lab=CODE3}
C {lab_pin.sym} 1280 430 0 1 {name=l15_S lab=VSSA}
C {lab_pin.sym} 1280 400 0 1 {name=l15_B lab=VSSA}
T {minimum inverter, static load} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=IP3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 1700 430 0 1 {name=l16_D lab=CODE3B}
C {lab_pin.sym} 1660 400 0 0 {name=l16_G lab=CODE3}
C {lab_pin.sym} 1700 370 0 1 {name=l16_S lab=VDDA}
C {lab_pin.sym} 1700 400 0 1 {name=l16_B lab=VDDA}
T {twice the NMOS} 1740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=IN2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2120 370 0 1 {name=l17_D lab=CODE2B}
C {lab_pin.sym} 2080 400 0 0 {name=l17_G lab=CODE2}
C {lab_pin.sym} 2120 430 0 1 {name=l17_S lab=VSSA}
C {lab_pin.sym} 2120 400 0 1 {name=l17_B lab=VSSA}
T {minimum inverter, static load} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=IP2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 20 630 0 1 {name=l18_D lab=CODE2B}
C {lab_pin.sym} -20 600 0 0 {name=l18_G lab=CODE2}
C {lab_pin.sym} 20 570 0 1 {name=l18_S lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l18_B lab=VDDA}
T {twice the NMOS} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=IN1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 440 570 0 1 {name=l19_D lab=CODE1B}
C {lab_pin.sym} 400 600 0 0 {name=l19_G lab=CODE1}
C {lab_pin.sym} 440 630 0 1 {name=l19_S lab=VSSA}
C {lab_pin.sym} 440 600 0 1 {name=l19_B lab=VSSA}
T {minimum inverter, static load} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=IP1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 860 630 0 1 {name=l20_D lab=CODE1B}
C {lab_pin.sym} 820 600 0 0 {name=l20_G lab=CODE1}
C {lab_pin.sym} 860 570 0 1 {name=l20_S lab=VDDA}
C {lab_pin.sym} 860 600 0 1 {name=l20_B lab=VDDA}
T {twice the NMOS} 900 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=IN0 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1280 570 0 1 {name=l21_D lab=CODE0B}
C {lab_pin.sym} 1240 600 0 0 {name=l21_G lab=CODE0}
C {lab_pin.sym} 1280 630 0 1 {name=l21_S lab=VSSA}
C {lab_pin.sym} 1280 600 0 1 {name=l21_B lab=VSSA}
T {minimum inverter, static load} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=IP0 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 1700 630 0 1 {name=l22_D lab=CODE0B}
C {lab_pin.sym} 1660 600 0 0 {name=l22_G lab=CODE0}
C {lab_pin.sym} 1700 570 0 1 {name=l22_S lab=VDDA}
C {lab_pin.sym} 1700 600 0 1 {name=l22_B lab=VDDA}
T {twice the NMOS} 1740 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=U4_0 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 2120 570 0 1 {name=l23_D lab=D4}
C {lab_pin.sym} 2080 600 0 0 {name=l23_G lab=NG}
C {lab_pin.sym} 2120 630 0 1 {name=l23_S lab=VSSA}
C {lab_pin.sym} 2120 600 0 1 {name=l23_B lab=VSSA}
T {copy of a diode unit, 16 um2 keeps the MSB step within 0.3 LSB sigma} 2160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=U4_1 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 20 770 0 1 {name=l24_D lab=D4}
C {lab_pin.sym} -20 800 0 0 {name=l24_G lab=NG}
C {lab_pin.sym} 20 830 0 1 {name=l24_S lab=VSSA}
C {lab_pin.sym} 20 800 0 1 {name=l24_B lab=VSSA}
T {matched unit} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=U4_2 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 440 770 0 1 {name=l25_D lab=D4}
C {lab_pin.sym} 400 800 0 0 {name=l25_G lab=NG}
C {lab_pin.sym} 440 830 0 1 {name=l25_S lab=VSSA}
C {lab_pin.sym} 440 800 0 1 {name=l25_B lab=VSSA}
T {matched unit} 480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=U4_3 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 860 770 0 1 {name=l26_D lab=D4}
C {lab_pin.sym} 820 800 0 0 {name=l26_G lab=NG}
C {lab_pin.sym} 860 830 0 1 {name=l26_S lab=VSSA}
C {lab_pin.sym} 860 800 0 1 {name=l26_B lab=VSSA}
T {matched unit} 900 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=U4_4 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1280 770 0 1 {name=l27_D lab=D4}
C {lab_pin.sym} 1240 800 0 0 {name=l27_G lab=NG}
C {lab_pin.sym} 1280 830 0 1 {name=l27_S lab=VSSA}
C {lab_pin.sym} 1280 800 0 1 {name=l27_B lab=VSSA}
T {matched unit} 1320 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=U4_5 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1700 770 0 1 {name=l28_D lab=D4}
C {lab_pin.sym} 1660 800 0 0 {name=l28_G lab=NG}
C {lab_pin.sym} 1700 830 0 1 {name=l28_S lab=VSSA}
C {lab_pin.sym} 1700 800 0 1 {name=l28_B lab=VSSA}
T {matched unit} 1740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=U4_6 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 2120 770 0 1 {name=l29_D lab=D4}
C {lab_pin.sym} 2080 800 0 0 {name=l29_G lab=NG}
C {lab_pin.sym} 2120 830 0 1 {name=l29_S lab=VSSA}
C {lab_pin.sym} 2120 800 0 1 {name=l29_B lab=VSSA}
T {matched unit} 2160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=U4_7 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 20 970 0 1 {name=l30_D lab=D4}
C {lab_pin.sym} -20 1000 0 0 {name=l30_G lab=NG}
C {lab_pin.sym} 20 1030 0 1 {name=l30_S lab=VSSA}
C {lab_pin.sym} 20 1000 0 1 {name=l30_B lab=VSSA}
T {matched unit} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=U4_8 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 440 970 0 1 {name=l31_D lab=D4}
C {lab_pin.sym} 400 1000 0 0 {name=l31_G lab=NG}
C {lab_pin.sym} 440 1030 0 1 {name=l31_S lab=VSSA}
C {lab_pin.sym} 440 1000 0 1 {name=l31_B lab=VSSA}
T {matched unit} 480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=U4_9 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 860 970 0 1 {name=l32_D lab=D4}
C {lab_pin.sym} 820 1000 0 0 {name=l32_G lab=NG}
C {lab_pin.sym} 860 1030 0 1 {name=l32_S lab=VSSA}
C {lab_pin.sym} 860 1000 0 1 {name=l32_B lab=VSSA}
T {matched unit} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=U4_10 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1280 970 0 1 {name=l33_D lab=D4}
C {lab_pin.sym} 1240 1000 0 0 {name=l33_G lab=NG}
C {lab_pin.sym} 1280 1030 0 1 {name=l33_S lab=VSSA}
C {lab_pin.sym} 1280 1000 0 1 {name=l33_B lab=VSSA}
T {matched unit} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=U4_11 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1700 970 0 1 {name=l34_D lab=D4}
C {lab_pin.sym} 1660 1000 0 0 {name=l34_G lab=NG}
C {lab_pin.sym} 1700 1030 0 1 {name=l34_S lab=VSSA}
C {lab_pin.sym} 1700 1000 0 1 {name=l34_B lab=VSSA}
T {matched unit} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=U4_12 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 2120 970 0 1 {name=l35_D lab=D4}
C {lab_pin.sym} 2080 1000 0 0 {name=l35_G lab=NG}
C {lab_pin.sym} 2120 1030 0 1 {name=l35_S lab=VSSA}
C {lab_pin.sym} 2120 1000 0 1 {name=l35_B lab=VSSA}
T {matched unit} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=U4_13 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 20 1170 0 1 {name=l36_D lab=D4}
C {lab_pin.sym} -20 1200 0 0 {name=l36_G lab=NG}
C {lab_pin.sym} 20 1230 0 1 {name=l36_S lab=VSSA}
C {lab_pin.sym} 20 1200 0 1 {name=l36_B lab=VSSA}
T {matched unit} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=U4_14 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 440 1170 0 1 {name=l37_D lab=D4}
C {lab_pin.sym} 400 1200 0 0 {name=l37_G lab=NG}
C {lab_pin.sym} 440 1230 0 1 {name=l37_S lab=VSSA}
C {lab_pin.sym} 440 1200 0 1 {name=l37_B lab=VSSA}
T {matched unit} 480 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=U4_15 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 860 1170 0 1 {name=l38_D lab=D4}
C {lab_pin.sym} 820 1200 0 0 {name=l38_G lab=NG}
C {lab_pin.sym} 860 1230 0 1 {name=l38_S lab=VSSA}
C {lab_pin.sym} 860 1200 0 1 {name=l38_B lab=VSSA}
T {matched unit} 900 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=U3_0 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1280 1170 0 1 {name=l39_D lab=D3}
C {lab_pin.sym} 1240 1200 0 0 {name=l39_G lab=NG}
C {lab_pin.sym} 1280 1230 0 1 {name=l39_S lab=VSSA}
C {lab_pin.sym} 1280 1200 0 1 {name=l39_B lab=VSSA}
T {matched unit} 1320 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=U3_1 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1700 1170 0 1 {name=l40_D lab=D3}
C {lab_pin.sym} 1660 1200 0 0 {name=l40_G lab=NG}
C {lab_pin.sym} 1700 1230 0 1 {name=l40_S lab=VSSA}
C {lab_pin.sym} 1700 1200 0 1 {name=l40_B lab=VSSA}
T {matched unit} 1740 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=U3_2 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 2120 1170 0 1 {name=l41_D lab=D3}
C {lab_pin.sym} 2080 1200 0 0 {name=l41_G lab=NG}
C {lab_pin.sym} 2120 1230 0 1 {name=l41_S lab=VSSA}
C {lab_pin.sym} 2120 1200 0 1 {name=l41_B lab=VSSA}
T {matched unit} 2160 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=U3_3 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 20 1370 0 1 {name=l42_D lab=D3}
C {lab_pin.sym} -20 1400 0 0 {name=l42_G lab=NG}
C {lab_pin.sym} 20 1430 0 1 {name=l42_S lab=VSSA}
C {lab_pin.sym} 20 1400 0 1 {name=l42_B lab=VSSA}
T {matched unit} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1400 0 0 {name=U3_4 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 440 1370 0 1 {name=l43_D lab=D3}
C {lab_pin.sym} 400 1400 0 0 {name=l43_G lab=NG}
C {lab_pin.sym} 440 1430 0 1 {name=l43_S lab=VSSA}
C {lab_pin.sym} 440 1400 0 1 {name=l43_B lab=VSSA}
T {matched unit} 480 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=U3_5 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 860 1370 0 1 {name=l44_D lab=D3}
C {lab_pin.sym} 820 1400 0 0 {name=l44_G lab=NG}
C {lab_pin.sym} 860 1430 0 1 {name=l44_S lab=VSSA}
C {lab_pin.sym} 860 1400 0 1 {name=l44_B lab=VSSA}
T {matched unit} 900 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=U3_6 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1280 1370 0 1 {name=l45_D lab=D3}
C {lab_pin.sym} 1240 1400 0 0 {name=l45_G lab=NG}
C {lab_pin.sym} 1280 1430 0 1 {name=l45_S lab=VSSA}
C {lab_pin.sym} 1280 1400 0 1 {name=l45_B lab=VSSA}
T {matched unit} 1320 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=U3_7 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1700 1370 0 1 {name=l46_D lab=D3}
C {lab_pin.sym} 1660 1400 0 0 {name=l46_G lab=NG}
C {lab_pin.sym} 1700 1430 0 1 {name=l46_S lab=VSSA}
C {lab_pin.sym} 1700 1400 0 1 {name=l46_B lab=VSSA}
T {matched unit} 1740 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=U2_0 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 2120 1370 0 1 {name=l47_D lab=D2}
C {lab_pin.sym} 2080 1400 0 0 {name=l47_G lab=NG}
C {lab_pin.sym} 2120 1430 0 1 {name=l47_S lab=VSSA}
C {lab_pin.sym} 2120 1400 0 1 {name=l47_B lab=VSSA}
T {matched unit} 2160 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=U2_1 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 20 1570 0 1 {name=l48_D lab=D2}
C {lab_pin.sym} -20 1600 0 0 {name=l48_G lab=NG}
C {lab_pin.sym} 20 1630 0 1 {name=l48_S lab=VSSA}
C {lab_pin.sym} 20 1600 0 1 {name=l48_B lab=VSSA}
T {matched unit} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=U2_2 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 440 1570 0 1 {name=l49_D lab=D2}
C {lab_pin.sym} 400 1600 0 0 {name=l49_G lab=NG}
C {lab_pin.sym} 440 1630 0 1 {name=l49_S lab=VSSA}
C {lab_pin.sym} 440 1600 0 1 {name=l49_B lab=VSSA}
T {matched unit} 480 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=U2_3 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 860 1570 0 1 {name=l50_D lab=D2}
C {lab_pin.sym} 820 1600 0 0 {name=l50_G lab=NG}
C {lab_pin.sym} 860 1630 0 1 {name=l50_S lab=VSSA}
C {lab_pin.sym} 860 1600 0 1 {name=l50_B lab=VSSA}
T {matched unit} 900 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=U1_0 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1280 1570 0 1 {name=l51_D lab=D1}
C {lab_pin.sym} 1240 1600 0 0 {name=l51_G lab=NG}
C {lab_pin.sym} 1280 1630 0 1 {name=l51_S lab=VSSA}
C {lab_pin.sym} 1280 1600 0 1 {name=l51_B lab=VSSA}
T {matched unit} 1320 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=U1_1 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1700 1570 0 1 {name=l52_D lab=D1}
C {lab_pin.sym} 1660 1600 0 0 {name=l52_G lab=NG}
C {lab_pin.sym} 1700 1630 0 1 {name=l52_S lab=VSSA}
C {lab_pin.sym} 1700 1600 0 1 {name=l52_B lab=VSSA}
T {matched unit} 1740 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=U0_0 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 2120 1570 0 1 {name=l53_D lab=D0}
C {lab_pin.sym} 2080 1600 0 0 {name=l53_G lab=NG}
C {lab_pin.sym} 2120 1630 0 1 {name=l53_S lab=VSSA}
C {lab_pin.sym} 2120 1600 0 1 {name=l53_B lab=VSSA}
T {matched unit} 2160 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=SA4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 1770 0 1 {name=l54_D lab=D4}
C {lab_pin.sym} -20 1800 0 0 {name=l54_G lab=CODE4}
C {lab_pin.sym} 20 1830 0 1 {name=l54_S lab=FOLDA}
C {lab_pin.sym} 20 1800 0 1 {name=l54_B lab=VSSA}
T {bit high pulls from FOLDA} 60 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1800 0 0 {name=SB4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 440 1770 0 1 {name=l55_D lab=D4}
C {lab_pin.sym} 400 1800 0 0 {name=l55_G lab=CODE4B}
C {lab_pin.sym} 440 1830 0 1 {name=l55_S lab=FOLDB}
C {lab_pin.sym} 440 1800 0 1 {name=l55_B lab=VSSA}
T {bit low pulls from FOLDB} 480 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=SA3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 860 1770 0 1 {name=l56_D lab=D3}
C {lab_pin.sym} 820 1800 0 0 {name=l56_G lab=CODE3}
C {lab_pin.sym} 860 1830 0 1 {name=l56_S lab=FOLDA}
C {lab_pin.sym} 860 1800 0 1 {name=l56_B lab=VSSA}
T {bit high pulls from FOLDA} 900 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1800 0 0 {name=SB3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1280 1770 0 1 {name=l57_D lab=D3}
C {lab_pin.sym} 1240 1800 0 0 {name=l57_G lab=CODE3B}
C {lab_pin.sym} 1280 1830 0 1 {name=l57_S lab=FOLDB}
C {lab_pin.sym} 1280 1800 0 1 {name=l57_B lab=VSSA}
T {bit low pulls from FOLDB} 1320 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1800 0 0 {name=SA2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1700 1770 0 1 {name=l58_D lab=D2}
C {lab_pin.sym} 1660 1800 0 0 {name=l58_G lab=CODE2}
C {lab_pin.sym} 1700 1830 0 1 {name=l58_S lab=FOLDA}
C {lab_pin.sym} 1700 1800 0 1 {name=l58_B lab=VSSA}
T {bit high pulls from FOLDA} 1740 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=SB2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2120 1770 0 1 {name=l59_D lab=D2}
C {lab_pin.sym} 2080 1800 0 0 {name=l59_G lab=CODE2B}
C {lab_pin.sym} 2120 1830 0 1 {name=l59_S lab=FOLDB}
C {lab_pin.sym} 2120 1800 0 1 {name=l59_B lab=VSSA}
T {bit low pulls from FOLDB} 2160 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=SA1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 1970 0 1 {name=l60_D lab=D1}
C {lab_pin.sym} -20 2000 0 0 {name=l60_G lab=CODE1}
C {lab_pin.sym} 20 2030 0 1 {name=l60_S lab=FOLDA}
C {lab_pin.sym} 20 2000 0 1 {name=l60_B lab=VSSA}
T {bit high pulls from FOLDA} 60 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2000 0 0 {name=SB1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 440 1970 0 1 {name=l61_D lab=D1}
C {lab_pin.sym} 400 2000 0 0 {name=l61_G lab=CODE1B}
C {lab_pin.sym} 440 2030 0 1 {name=l61_S lab=FOLDB}
C {lab_pin.sym} 440 2000 0 1 {name=l61_B lab=VSSA}
T {bit low pulls from FOLDB} 480 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2000 0 0 {name=SA0 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 860 1970 0 1 {name=l62_D lab=D0}
C {lab_pin.sym} 820 2000 0 0 {name=l62_G lab=CODE0}
C {lab_pin.sym} 860 2030 0 1 {name=l62_S lab=FOLDA}
C {lab_pin.sym} 860 2000 0 1 {name=l62_B lab=VSSA}
T {bit high pulls from FOLDA} 900 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2000 0 0 {name=SB0 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1280 1970 0 1 {name=l63_D lab=D0}
C {lab_pin.sym} 1240 2000 0 0 {name=l63_G lab=CODE0B}
C {lab_pin.sym} 1280 2030 0 1 {name=l63_S lab=FOLDB}
C {lab_pin.sym} 1280 2000 0 1 {name=l63_B lab=VSSA}
T {bit low pulls from FOLDB} 1320 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2000 0 0 {name=UZ model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 1700 1970 0 1 {name=l64_D lab=FOLDB}
C {lab_pin.sym} 1660 2000 0 0 {name=l64_G lab=NG}
C {lab_pin.sym} 1700 2030 0 1 {name=l64_S lab=VSSA}
C {lab_pin.sym} 1700 2000 0 1 {name=l64_B lab=VSSA}
T {one unit always on FOLDB centres code 16} 1740 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2000 0 0 {name=UH model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 2120 1970 0 1 {name=l65_D lab=DH}
C {lab_pin.sym} 2080 2000 0 0 {name=l65_G lab=NG}
C {lab_pin.sym} 2120 2030 0 1 {name=l65_S lab=VSSA}
C {lab_pin.sym} 2120 2000 0 1 {name=l65_B lab=VSSA}
T {one unit on FOLDB is half a code step} 2160 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=SH model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 2170 0 1 {name=l66_D lab=DH}
C {lab_pin.sym} -20 2200 0 0 {name=l66_G lab=CAL}
C {lab_pin.sym} 20 2230 0 1 {name=l66_S lab=FOLDB}
C {lab_pin.sym} 20 2200 0 1 {name=l66_B lab=VSSA}
T {half step only while CAL is high} 60 2240 0 0 0.15 0.15 {}
C {capa.sym} 420 2200 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 420 2170 0 0 {name=l67_p lab=IREF}
C {lab_pin.sym} 420 2230 0 1 {name=l67_m lab=VSSA}
T {estimated wire load} 480 2240 0 0 0.15 0.15 {}
C {capa.sym} 840 2200 0 0 {name=C2 value=1f m=1}
C {lab_pin.sym} 840 2170 0 0 {name=l68_p lab=H0}
C {lab_pin.sym} 840 2230 0 1 {name=l68_m lab=VSSA}
T {estimated wire load} 900 2240 0 0 0.15 0.15 {}
C {capa.sym} 1260 2200 0 0 {name=C3 value=5f m=1}
C {lab_pin.sym} 1260 2170 0 0 {name=l69_p lab=PG}
C {lab_pin.sym} 1260 2230 0 1 {name=l69_m lab=VSSA}
T {estimated wire load} 1320 2240 0 0 0.15 0.15 {}
C {capa.sym} 1680 2200 0 0 {name=C4 value=20f m=1}
C {lab_pin.sym} 1680 2170 0 0 {name=l70_p lab=NG}
C {lab_pin.sym} 1680 2230 0 1 {name=l70_m lab=VSSA}
T {estimated wire load} 1740 2240 0 0 0.15 0.15 {}
C {capa.sym} 2100 2200 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 2100 2170 0 0 {name=l71_p lab=D0}
C {lab_pin.sym} 2100 2230 0 1 {name=l71_m lab=VSSA}
T {estimated wire load} 2160 2240 0 0 0.15 0.15 {}
C {capa.sym} 0 2400 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l72_p lab=D1}
C {lab_pin.sym} 0 2430 0 1 {name=l72_m lab=VSSA}
T {estimated wire load} 60 2440 0 0 0.15 0.15 {}
C {capa.sym} 420 2400 0 0 {name=C7 value=2f m=1}
C {lab_pin.sym} 420 2370 0 0 {name=l73_p lab=D2}
C {lab_pin.sym} 420 2430 0 1 {name=l73_m lab=VSSA}
T {estimated wire load} 480 2440 0 0 0.15 0.15 {}
C {capa.sym} 840 2400 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 840 2370 0 0 {name=l74_p lab=D3}
C {lab_pin.sym} 840 2430 0 1 {name=l74_m lab=VSSA}
T {estimated wire load} 900 2440 0 0 0.15 0.15 {}
C {capa.sym} 1260 2400 0 0 {name=C9 value=2f m=1}
C {lab_pin.sym} 1260 2370 0 0 {name=l75_p lab=D4}
C {lab_pin.sym} 1260 2430 0 1 {name=l75_m lab=VSSA}
T {estimated wire load} 1320 2440 0 0 0.15 0.15 {}
C {capa.sym} 1680 2400 0 0 {name=C10 value=1f m=1}
C {lab_pin.sym} 1680 2370 0 0 {name=l76_p lab=DH}
C {lab_pin.sym} 1680 2430 0 1 {name=l76_m lab=VSSA}
T {estimated wire load} 1740 2440 0 0 0.15 0.15 {}
C {capa.sym} 2100 2400 0 0 {name=C11 value=3f m=1}
C {lab_pin.sym} 2100 2370 0 0 {name=l77_p lab=CODE0B}
C {lab_pin.sym} 2100 2430 0 1 {name=l77_m lab=VSSA}
T {estimated wire load} 2160 2440 0 0 0.15 0.15 {}
C {capa.sym} 0 2600 0 0 {name=C12 value=3f m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l78_p lab=CODE1B}
C {lab_pin.sym} 0 2630 0 1 {name=l78_m lab=VSSA}
T {estimated wire load} 60 2640 0 0 0.15 0.15 {}
C {capa.sym} 420 2600 0 0 {name=C13 value=3f m=1}
C {lab_pin.sym} 420 2570 0 0 {name=l79_p lab=CODE2B}
C {lab_pin.sym} 420 2630 0 1 {name=l79_m lab=VSSA}
T {estimated wire load} 480 2640 0 0 0.15 0.15 {}
C {capa.sym} 840 2600 0 0 {name=C14 value=3f m=1}
C {lab_pin.sym} 840 2570 0 0 {name=l80_p lab=CODE3B}
C {lab_pin.sym} 840 2630 0 1 {name=l80_m lab=VSSA}
T {estimated wire load} 900 2640 0 0 0.15 0.15 {}
C {capa.sym} 1260 2600 0 0 {name=C15 value=3f m=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l81_p lab=CODE4B}
C {lab_pin.sym} 1260 2630 0 1 {name=l81_m lab=VSSA}
T {estimated wire load} 1320 2640 0 0 0.15 0.15 {}
C {capa.sym} 1680 2600 0 0 {name=C16 value=5f m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l82_p lab=FOLDA}
C {lab_pin.sym} 1680 2630 0 1 {name=l82_m lab=VSSA}
T {estimated wire load} 1740 2640 0 0 0.15 0.15 {}
C {capa.sym} 2100 2600 0 0 {name=C17 value=5f m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l83_p lab=FOLDB}
C {lab_pin.sym} 2100 2630 0 1 {name=l83_m lab=VSSA}
T {estimated wire load} 2160 2640 0 0 0.15 0.15 {}

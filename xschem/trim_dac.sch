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
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP model=sg13_hv_pmos spiceprefix=X w=3u l=4u ng=3}
C {lab_pin.sym} 1280 30 0 1 {name=l3_D lab=PG}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=PG}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_S lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VDDA}
T {three diode fingers, 83 nA each} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPO model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 1700 30 0 1 {name=l4_D lab=NG}
C {lab_pin.sym} 1660 0 0 0 {name=l4_G lab=PG}
C {lab_pin.sym} 1700 -30 0 1 {name=l4_S lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l4_B lab=VDDA}
T {one finger, a third of the stack current} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MN model=sg13_hv_nmos spiceprefix=X w=10u l=8u ng=5}
C {lab_pin.sym} 2120 -30 0 1 {name=l5_D lab=NG}
C {lab_pin.sym} 2080 0 0 0 {name=l5_G lab=NG}
C {lab_pin.sym} 2120 30 0 1 {name=l5_S lab=VSSA}
C {lab_pin.sym} 2120 0 0 1 {name=l5_B lab=VSSA}
T {five diode units, 17 nA each: the step at OUT is 1.1 mV at -40 C} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=IN4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 170 0 1 {name=l6_D lab=CODE4B}
C {lab_pin.sym} -20 200 0 0 {name=l6_G lab=CODE4}
C {lab_pin.sym} 20 230 0 1 {name=l6_S lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=l6_B lab=VSSA}
T {minimum inverter, static load} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=IP4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 440 230 0 1 {name=l7_D lab=CODE4B}
C {lab_pin.sym} 400 200 0 0 {name=l7_G lab=CODE4}
C {lab_pin.sym} 440 170 0 1 {name=l7_S lab=VDDA}
C {lab_pin.sym} 440 200 0 1 {name=l7_B lab=VDDA}
T {twice the NMOS} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=IN3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 860 170 0 1 {name=l8_D lab=CODE3B}
C {lab_pin.sym} 820 200 0 0 {name=l8_G lab=CODE3}
C {lab_pin.sym} 860 230 0 1 {name=l8_S lab=VSSA}
C {lab_pin.sym} 860 200 0 1 {name=l8_B lab=VSSA}
T {minimum inverter, static load} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=IP3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 1280 230 0 1 {name=l9_D lab=CODE3B}
C {lab_pin.sym} 1240 200 0 0 {name=l9_G lab=CODE3}
C {lab_pin.sym} 1280 170 0 1 {name=l9_S lab=VDDA}
C {lab_pin.sym} 1280 200 0 1 {name=l9_B lab=VDDA}
T {twice the NMOS} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=IN2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1700 170 0 1 {name=l10_D lab=CODE2B}
C {lab_pin.sym} 1660 200 0 0 {name=l10_G lab=CODE2}
C {lab_pin.sym} 1700 230 0 1 {name=l10_S lab=VSSA}
C {lab_pin.sym} 1700 200 0 1 {name=l10_B lab=VSSA}
T {minimum inverter, static load} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=IP2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 2120 230 0 1 {name=l11_D lab=CODE2B}
C {lab_pin.sym} 2080 200 0 0 {name=l11_G lab=CODE2}
C {lab_pin.sym} 2120 170 0 1 {name=l11_S lab=VDDA}
C {lab_pin.sym} 2120 200 0 1 {name=l11_B lab=VDDA}
T {twice the NMOS} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=IN1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 370 0 1 {name=l12_D lab=CODE1B}
C {lab_pin.sym} -20 400 0 0 {name=l12_G lab=CODE1}
C {lab_pin.sym} 20 430 0 1 {name=l12_S lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l12_B lab=VSSA}
T {minimum inverter, static load} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=IP1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 440 430 0 1 {name=l13_D lab=CODE1B}
C {lab_pin.sym} 400 400 0 0 {name=l13_G lab=CODE1}
C {lab_pin.sym} 440 370 0 1 {name=l13_S lab=VDDA}
C {lab_pin.sym} 440 400 0 1 {name=l13_B lab=VDDA}
T {twice the NMOS} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=IN0 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 860 370 0 1 {name=l14_D lab=CODE0B}
C {lab_pin.sym} 820 400 0 0 {name=l14_G lab=CODE0}
C {lab_pin.sym} 860 430 0 1 {name=l14_S lab=VSSA}
C {lab_pin.sym} 860 400 0 1 {name=l14_B lab=VSSA}
T {minimum inverter, static load} 900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=IP0 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 1280 430 0 1 {name=l15_D lab=CODE0B}
C {lab_pin.sym} 1240 400 0 0 {name=l15_G lab=CODE0}
C {lab_pin.sym} 1280 370 0 1 {name=l15_S lab=VDDA}
C {lab_pin.sym} 1280 400 0 1 {name=l15_B lab=VDDA}
T {twice the NMOS} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=U4 model=sg13_hv_nmos spiceprefix=X w=32u l=8u ng=16}
C {lab_pin.sym} 1700 370 0 1 {name=l16_D lab=D4}
C {lab_pin.sym} 1660 400 0 0 {name=l16_G lab=NG}
C {lab_pin.sym} 1700 430 0 1 {name=l16_S lab=VSSA}
C {lab_pin.sym} 1700 400 0 1 {name=l16_B lab=VSSA}
T {16 units, 256 um2 keeps the MSB step within 0.3 LSB sigma} 1740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=U3 model=sg13_hv_nmos spiceprefix=X w=16u l=8u ng=8}
C {lab_pin.sym} 2120 370 0 1 {name=l17_D lab=D3}
C {lab_pin.sym} 2080 400 0 0 {name=l17_G lab=NG}
C {lab_pin.sym} 2120 430 0 1 {name=l17_S lab=VSSA}
C {lab_pin.sym} 2120 400 0 1 {name=l17_B lab=VSSA}
T {8 units} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=U2 model=sg13_hv_nmos spiceprefix=X w=8u l=8u ng=4}
C {lab_pin.sym} 20 570 0 1 {name=l18_D lab=D2}
C {lab_pin.sym} -20 600 0 0 {name=l18_G lab=NG}
C {lab_pin.sym} 20 630 0 1 {name=l18_S lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=l18_B lab=VSSA}
T {4 units} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=U1 model=sg13_hv_nmos spiceprefix=X w=4u l=8u ng=2}
C {lab_pin.sym} 440 570 0 1 {name=l19_D lab=D1}
C {lab_pin.sym} 400 600 0 0 {name=l19_G lab=NG}
C {lab_pin.sym} 440 630 0 1 {name=l19_S lab=VSSA}
C {lab_pin.sym} 440 600 0 1 {name=l19_B lab=VSSA}
T {2 units} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=U0 model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 860 570 0 1 {name=l20_D lab=D0}
C {lab_pin.sym} 820 600 0 0 {name=l20_G lab=NG}
C {lab_pin.sym} 860 630 0 1 {name=l20_S lab=VSSA}
C {lab_pin.sym} 860 600 0 1 {name=l20_B lab=VSSA}
T {1 unit} 900 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=SA4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1280 570 0 1 {name=l21_D lab=D4}
C {lab_pin.sym} 1240 600 0 0 {name=l21_G lab=CODE4}
C {lab_pin.sym} 1280 630 0 1 {name=l21_S lab=FOLDA}
C {lab_pin.sym} 1280 600 0 1 {name=l21_B lab=VSSA}
T {bit high pulls from FOLDA} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=SB4 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1700 570 0 1 {name=l22_D lab=D4}
C {lab_pin.sym} 1660 600 0 0 {name=l22_G lab=CODE4B}
C {lab_pin.sym} 1700 630 0 1 {name=l22_S lab=FOLDB}
C {lab_pin.sym} 1700 600 0 1 {name=l22_B lab=VSSA}
T {bit low pulls from FOLDB} 1740 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=SA3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2120 570 0 1 {name=l23_D lab=D3}
C {lab_pin.sym} 2080 600 0 0 {name=l23_G lab=CODE3}
C {lab_pin.sym} 2120 630 0 1 {name=l23_S lab=FOLDA}
C {lab_pin.sym} 2120 600 0 1 {name=l23_B lab=VSSA}
T {bit high pulls from FOLDA} 2160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=SB3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 770 0 1 {name=l24_D lab=D3}
C {lab_pin.sym} -20 800 0 0 {name=l24_G lab=CODE3B}
C {lab_pin.sym} 20 830 0 1 {name=l24_S lab=FOLDB}
C {lab_pin.sym} 20 800 0 1 {name=l24_B lab=VSSA}
T {bit low pulls from FOLDB} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=SA2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 440 770 0 1 {name=l25_D lab=D2}
C {lab_pin.sym} 400 800 0 0 {name=l25_G lab=CODE2}
C {lab_pin.sym} 440 830 0 1 {name=l25_S lab=FOLDA}
C {lab_pin.sym} 440 800 0 1 {name=l25_B lab=VSSA}
T {bit high pulls from FOLDA} 480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=SB2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 860 770 0 1 {name=l26_D lab=D2}
C {lab_pin.sym} 820 800 0 0 {name=l26_G lab=CODE2B}
C {lab_pin.sym} 860 830 0 1 {name=l26_S lab=FOLDB}
C {lab_pin.sym} 860 800 0 1 {name=l26_B lab=VSSA}
T {bit low pulls from FOLDB} 900 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=SA1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1280 770 0 1 {name=l27_D lab=D1}
C {lab_pin.sym} 1240 800 0 0 {name=l27_G lab=CODE1}
C {lab_pin.sym} 1280 830 0 1 {name=l27_S lab=FOLDA}
C {lab_pin.sym} 1280 800 0 1 {name=l27_B lab=VSSA}
T {bit high pulls from FOLDA} 1320 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=SB1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1700 770 0 1 {name=l28_D lab=D1}
C {lab_pin.sym} 1660 800 0 0 {name=l28_G lab=CODE1B}
C {lab_pin.sym} 1700 830 0 1 {name=l28_S lab=FOLDB}
C {lab_pin.sym} 1700 800 0 1 {name=l28_B lab=VSSA}
T {bit low pulls from FOLDB} 1740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=SA0 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 2120 770 0 1 {name=l29_D lab=D0}
C {lab_pin.sym} 2080 800 0 0 {name=l29_G lab=CODE0}
C {lab_pin.sym} 2120 830 0 1 {name=l29_S lab=FOLDA}
C {lab_pin.sym} 2120 800 0 1 {name=l29_B lab=VSSA}
T {bit high pulls from FOLDA} 2160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=SB0 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 970 0 1 {name=l30_D lab=D0}
C {lab_pin.sym} -20 1000 0 0 {name=l30_G lab=CODE0B}
C {lab_pin.sym} 20 1030 0 1 {name=l30_S lab=FOLDB}
C {lab_pin.sym} 20 1000 0 1 {name=l30_B lab=VSSA}
T {bit low pulls from FOLDB} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=UZ model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 440 970 0 1 {name=l31_D lab=FOLDB}
C {lab_pin.sym} 400 1000 0 0 {name=l31_G lab=NG}
C {lab_pin.sym} 440 1030 0 1 {name=l31_S lab=VSSA}
C {lab_pin.sym} 440 1000 0 1 {name=l31_B lab=VSSA}
T {one unit always on FOLDB centres code 16} 480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=UH model=sg13_hv_nmos spiceprefix=X w=2u l=8u ng=1}
C {lab_pin.sym} 860 970 0 1 {name=l32_D lab=DH}
C {lab_pin.sym} 820 1000 0 0 {name=l32_G lab=NG}
C {lab_pin.sym} 860 1030 0 1 {name=l32_S lab=VSSA}
C {lab_pin.sym} 860 1000 0 1 {name=l32_B lab=VSSA}
T {one unit on FOLDB is half a code step} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=SH model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1280 970 0 1 {name=l33_D lab=DH}
C {lab_pin.sym} 1240 1000 0 0 {name=l33_G lab=CAL}
C {lab_pin.sym} 1280 1030 0 1 {name=l33_S lab=FOLDB}
C {lab_pin.sym} 1280 1000 0 1 {name=l33_B lab=VSSA}
T {half step only while CAL is high} 1320 1040 0 0 0.15 0.15 {}
C {capa.sym} 1680 1000 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 1680 970 0 0 {name=l34_p lab=IREF}
C {lab_pin.sym} 1680 1030 0 1 {name=l34_m lab=VSSA}
T {estimated wire load} 1740 1040 0 0 0.15 0.15 {}
C {capa.sym} 2100 1000 0 0 {name=C2 value=1f m=1}
C {lab_pin.sym} 2100 970 0 0 {name=l35_p lab=H0}
C {lab_pin.sym} 2100 1030 0 1 {name=l35_m lab=VSSA}
T {estimated wire load} 2160 1040 0 0 0.15 0.15 {}
C {capa.sym} 0 1200 0 0 {name=C3 value=5f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l36_p lab=PG}
C {lab_pin.sym} 0 1230 0 1 {name=l36_m lab=VSSA}
T {estimated wire load} 60 1240 0 0 0.15 0.15 {}
C {capa.sym} 420 1200 0 0 {name=C4 value=20f m=1}
C {lab_pin.sym} 420 1170 0 0 {name=l37_p lab=NG}
C {lab_pin.sym} 420 1230 0 1 {name=l37_m lab=VSSA}
T {estimated wire load} 480 1240 0 0 0.15 0.15 {}
C {capa.sym} 840 1200 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 840 1170 0 0 {name=l38_p lab=D0}
C {lab_pin.sym} 840 1230 0 1 {name=l38_m lab=VSSA}
T {estimated wire load} 900 1240 0 0 0.15 0.15 {}
C {capa.sym} 1260 1200 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l39_p lab=D1}
C {lab_pin.sym} 1260 1230 0 1 {name=l39_m lab=VSSA}
T {estimated wire load} 1320 1240 0 0 0.15 0.15 {}
C {capa.sym} 1680 1200 0 0 {name=C7 value=2f m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l40_p lab=D2}
C {lab_pin.sym} 1680 1230 0 1 {name=l40_m lab=VSSA}
T {estimated wire load} 1740 1240 0 0 0.15 0.15 {}
C {capa.sym} 2100 1200 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l41_p lab=D3}
C {lab_pin.sym} 2100 1230 0 1 {name=l41_m lab=VSSA}
T {estimated wire load} 2160 1240 0 0 0.15 0.15 {}
C {capa.sym} 0 1400 0 0 {name=C9 value=2f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l42_p lab=D4}
C {lab_pin.sym} 0 1430 0 1 {name=l42_m lab=VSSA}
T {estimated wire load} 60 1440 0 0 0.15 0.15 {}
C {capa.sym} 420 1400 0 0 {name=C10 value=2f m=1}
C {lab_pin.sym} 420 1370 0 0 {name=l43_p lab=DH}
C {lab_pin.sym} 420 1430 0 1 {name=l43_m lab=VSSA}
T {estimated wire load} 480 1440 0 0 0.15 0.15 {}
C {capa.sym} 840 1400 0 0 {name=C11 value=3f m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l44_p lab=CODE0B}
C {lab_pin.sym} 840 1430 0 1 {name=l44_m lab=VSSA}
T {estimated wire load} 900 1440 0 0 0.15 0.15 {}
C {capa.sym} 1260 1400 0 0 {name=C12 value=3f m=1}
C {lab_pin.sym} 1260 1370 0 0 {name=l45_p lab=CODE1B}
C {lab_pin.sym} 1260 1430 0 1 {name=l45_m lab=VSSA}
T {estimated wire load} 1320 1440 0 0 0.15 0.15 {}
C {capa.sym} 1680 1400 0 0 {name=C13 value=3f m=1}
C {lab_pin.sym} 1680 1370 0 0 {name=l46_p lab=CODE2B}
C {lab_pin.sym} 1680 1430 0 1 {name=l46_m lab=VSSA}
T {estimated wire load} 1740 1440 0 0 0.15 0.15 {}
C {capa.sym} 2100 1400 0 0 {name=C14 value=3f m=1}
C {lab_pin.sym} 2100 1370 0 0 {name=l47_p lab=CODE3B}
C {lab_pin.sym} 2100 1430 0 1 {name=l47_m lab=VSSA}
T {estimated wire load} 2160 1440 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=C15 value=3f m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l48_p lab=CODE4B}
C {lab_pin.sym} 0 1630 0 1 {name=l48_m lab=VSSA}
T {estimated wire load} 60 1640 0 0 0.15 0.15 {}
C {capa.sym} 420 1600 0 0 {name=C16 value=5f m=1}
C {lab_pin.sym} 420 1570 0 0 {name=l49_p lab=FOLDA}
C {lab_pin.sym} 420 1630 0 1 {name=l49_m lab=VSSA}
T {estimated wire load} 480 1640 0 0 0.15 0.15 {}
C {capa.sym} 840 1600 0 0 {name=C17 value=5f m=1}
C {lab_pin.sym} 840 1570 0 0 {name=l50_p lab=FOLDB}
C {lab_pin.sym} 840 1630 0 1 {name=l50_m lab=VSSA}
T {estimated wire load} 900 1640 0 0 0.15 0.15 {}

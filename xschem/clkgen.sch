v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cells/clkgen.cir: edit the source, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=CLKA}
C {iopin.sym} -300 40 0 0 {name=p2 lab=PH1}
C {iopin.sym} -300 80 0 0 {name=p3 lab=PH1B}
C {iopin.sym} -300 120 0 0 {name=p4 lab=PH1D}
C {iopin.sym} -300 160 0 0 {name=p5 lab=PH1DB}
C {iopin.sym} -300 200 0 0 {name=p6 lab=PH2}
C {iopin.sym} -300 240 0 0 {name=p7 lab=PH2B}
C {iopin.sym} -300 280 0 0 {name=p8 lab=PH2D}
C {iopin.sym} -300 320 0 0 {name=p9 lab=PH2DB}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=NIN model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=CLKA}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=PIN model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 440 30 0 1 {name=l1_D lab=CLKB}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=CLKA}
C {lab_pin.sym} 440 -30 0 1 {name=l1_S lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=NR1A model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=SET1}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=CLKB}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=NR1B model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_D lab=SET1}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=PH2D}
C {lab_pin.sym} 1280 30 0 1 {name=l3_S lab=VSSA}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=PR1A model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 1700 30 0 1 {name=l4_D lab=SET1S}
C {lab_pin.sym} 1660 0 0 0 {name=l4_G lab=CLKB}
C {lab_pin.sym} 1700 -30 0 1 {name=l4_S lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l4_B lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=PR1B model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 2120 30 0 1 {name=l5_D lab=SET1}
C {lab_pin.sym} 2080 0 0 0 {name=l5_G lab=PH2D}
C {lab_pin.sym} 2120 -30 0 1 {name=l5_S lab=SET1S}
C {lab_pin.sym} 2120 0 0 1 {name=l5_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NS1A model=sg13_hv_nmos spiceprefix=X w=0.3u l=5u ng=1}
C {lab_pin.sym} 20 170 0 1 {name=l6_D lab=E1N}
C {lab_pin.sym} -20 200 0 0 {name=l6_G lab=SET1}
C {lab_pin.sym} 20 230 0 1 {name=l6_S lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=l6_B lab=VSSA}
T {slow stage, sets the non-overlap} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=PS1A model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1}
C {lab_pin.sym} 440 230 0 1 {name=l7_D lab=E1N}
C {lab_pin.sym} 400 200 0 0 {name=l7_G lab=SET1}
C {lab_pin.sym} 440 170 0 1 {name=l7_S lab=VDDA}
C {lab_pin.sym} 440 200 0 1 {name=l7_B lab=VDDA}
T {slow stage, sets the non-overlap} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=NS1B model=sg13_hv_nmos spiceprefix=X w=0.3u l=5u ng=1}
C {lab_pin.sym} 860 170 0 1 {name=l8_D lab=E1}
C {lab_pin.sym} 820 200 0 0 {name=l8_G lab=E1N}
C {lab_pin.sym} 860 230 0 1 {name=l8_S lab=VSSA}
C {lab_pin.sym} 860 200 0 1 {name=l8_B lab=VSSA}
T {slow stage, sets the non-overlap} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=PS1B model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1}
C {lab_pin.sym} 1280 230 0 1 {name=l9_D lab=E1}
C {lab_pin.sym} 1240 200 0 0 {name=l9_G lab=E1N}
C {lab_pin.sym} 1280 170 0 1 {name=l9_S lab=VDDA}
C {lab_pin.sym} 1280 200 0 1 {name=l9_B lab=VDDA}
T {slow stage, sets the non-overlap} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=NO1A model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
C {lab_pin.sym} 1700 170 0 1 {name=l10_D lab=PH1B}
C {lab_pin.sym} 1660 200 0 0 {name=l10_G lab=E1}
C {lab_pin.sym} 1700 230 0 1 {name=l10_S lab=VSSA}
C {lab_pin.sym} 1700 200 0 1 {name=l10_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=PO1A model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 2120 230 0 1 {name=l11_D lab=PH1B}
C {lab_pin.sym} 2080 200 0 0 {name=l11_G lab=E1}
C {lab_pin.sym} 2120 170 0 1 {name=l11_S lab=VDDA}
C {lab_pin.sym} 2120 200 0 1 {name=l11_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NO1B model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
C {lab_pin.sym} 20 370 0 1 {name=l12_D lab=PH1}
C {lab_pin.sym} -20 400 0 0 {name=l12_G lab=PH1B}
C {lab_pin.sym} 20 430 0 1 {name=l12_S lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l12_B lab=VSSA}
T {drives 80 fF of gates and wire} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=PO1B model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 440 430 0 1 {name=l13_D lab=PH1}
C {lab_pin.sym} 400 400 0 0 {name=l13_G lab=PH1B}
C {lab_pin.sym} 440 370 0 1 {name=l13_S lab=VDDA}
C {lab_pin.sym} 440 400 0 1 {name=l13_B lab=VDDA}
T {drives 80 fF of gates and wire} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=NL1A model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 860 370 0 1 {name=l14_D lab=L1N}
C {lab_pin.sym} 820 400 0 0 {name=l14_G lab=E1}
C {lab_pin.sym} 860 430 0 1 {name=l14_S lab=VSSA}
C {lab_pin.sym} 860 400 0 1 {name=l14_B lab=VSSA}
T {slow stage, sets the early-to-late delay} 900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=PL1A model=sg13_hv_pmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 1280 430 0 1 {name=l15_D lab=L1N}
C {lab_pin.sym} 1240 400 0 0 {name=l15_G lab=E1}
C {lab_pin.sym} 1280 370 0 1 {name=l15_S lab=VDDA}
C {lab_pin.sym} 1280 400 0 1 {name=l15_B lab=VDDA}
T {slow stage, sets the early-to-late delay} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=NL1B model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1700 370 0 1 {name=l16_D lab=L1}
C {lab_pin.sym} 1660 400 0 0 {name=l16_G lab=L1N}
C {lab_pin.sym} 1700 430 0 1 {name=l16_S lab=VSSA}
C {lab_pin.sym} 1700 400 0 1 {name=l16_B lab=VSSA}
T {slow stage, sets the early-to-late delay} 1740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=PL1B model=sg13_hv_pmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 2120 430 0 1 {name=l17_D lab=L1}
C {lab_pin.sym} 2080 400 0 0 {name=l17_G lab=L1N}
C {lab_pin.sym} 2120 370 0 1 {name=l17_S lab=VDDA}
C {lab_pin.sym} 2120 400 0 1 {name=l17_B lab=VDDA}
T {slow stage, sets the early-to-late delay} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=ND1A model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
C {lab_pin.sym} 20 570 0 1 {name=l18_D lab=PH1DB}
C {lab_pin.sym} -20 600 0 0 {name=l18_G lab=L1}
C {lab_pin.sym} 20 630 0 1 {name=l18_S lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=l18_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=PD1A model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 440 630 0 1 {name=l19_D lab=PH1DB}
C {lab_pin.sym} 400 600 0 0 {name=l19_G lab=L1}
C {lab_pin.sym} 440 570 0 1 {name=l19_S lab=VDDA}
C {lab_pin.sym} 440 600 0 1 {name=l19_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=ND1B model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
C {lab_pin.sym} 860 570 0 1 {name=l20_D lab=PH1D}
C {lab_pin.sym} 820 600 0 0 {name=l20_G lab=PH1DB}
C {lab_pin.sym} 860 630 0 1 {name=l20_S lab=VSSA}
C {lab_pin.sym} 860 600 0 1 {name=l20_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=PD1B model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 1280 630 0 1 {name=l21_D lab=PH1D}
C {lab_pin.sym} 1240 600 0 0 {name=l21_G lab=PH1DB}
C {lab_pin.sym} 1280 570 0 1 {name=l21_S lab=VDDA}
C {lab_pin.sym} 1280 600 0 1 {name=l21_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=NR2A model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 1700 570 0 1 {name=l22_D lab=SET2}
C {lab_pin.sym} 1660 600 0 0 {name=l22_G lab=CLKA}
C {lab_pin.sym} 1700 630 0 1 {name=l22_S lab=VSSA}
C {lab_pin.sym} 1700 600 0 1 {name=l22_B lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=NR2B model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 2120 570 0 1 {name=l23_D lab=SET2}
C {lab_pin.sym} 2080 600 0 0 {name=l23_G lab=PH1D}
C {lab_pin.sym} 2120 630 0 1 {name=l23_S lab=VSSA}
C {lab_pin.sym} 2120 600 0 1 {name=l23_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=PR2A model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 20 830 0 1 {name=l24_D lab=SET2S}
C {lab_pin.sym} -20 800 0 0 {name=l24_G lab=CLKA}
C {lab_pin.sym} 20 770 0 1 {name=l24_S lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l24_B lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=PR2B model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 440 830 0 1 {name=l25_D lab=SET2}
C {lab_pin.sym} 400 800 0 0 {name=l25_G lab=PH1D}
C {lab_pin.sym} 440 770 0 1 {name=l25_S lab=SET2S}
C {lab_pin.sym} 440 800 0 1 {name=l25_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=NS2A model=sg13_hv_nmos spiceprefix=X w=0.3u l=5u ng=1}
C {lab_pin.sym} 860 770 0 1 {name=l26_D lab=E2N}
C {lab_pin.sym} 820 800 0 0 {name=l26_G lab=SET2}
C {lab_pin.sym} 860 830 0 1 {name=l26_S lab=VSSA}
C {lab_pin.sym} 860 800 0 1 {name=l26_B lab=VSSA}
T {slow stage, sets the non-overlap} 900 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=PS2A model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1}
C {lab_pin.sym} 1280 830 0 1 {name=l27_D lab=E2N}
C {lab_pin.sym} 1240 800 0 0 {name=l27_G lab=SET2}
C {lab_pin.sym} 1280 770 0 1 {name=l27_S lab=VDDA}
C {lab_pin.sym} 1280 800 0 1 {name=l27_B lab=VDDA}
T {slow stage, sets the non-overlap} 1320 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=NS2B model=sg13_hv_nmos spiceprefix=X w=0.3u l=5u ng=1}
C {lab_pin.sym} 1700 770 0 1 {name=l28_D lab=E2}
C {lab_pin.sym} 1660 800 0 0 {name=l28_G lab=E2N}
C {lab_pin.sym} 1700 830 0 1 {name=l28_S lab=VSSA}
C {lab_pin.sym} 1700 800 0 1 {name=l28_B lab=VSSA}
T {slow stage, sets the non-overlap} 1740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=PS2B model=sg13_hv_pmos spiceprefix=X w=0.3u l=10u ng=1}
C {lab_pin.sym} 2120 830 0 1 {name=l29_D lab=E2}
C {lab_pin.sym} 2080 800 0 0 {name=l29_G lab=E2N}
C {lab_pin.sym} 2120 770 0 1 {name=l29_S lab=VDDA}
C {lab_pin.sym} 2120 800 0 1 {name=l29_B lab=VDDA}
T {slow stage, sets the non-overlap} 2160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=NO2A model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
C {lab_pin.sym} 20 970 0 1 {name=l30_D lab=PH2B}
C {lab_pin.sym} -20 1000 0 0 {name=l30_G lab=E2}
C {lab_pin.sym} 20 1030 0 1 {name=l30_S lab=VSSA}
C {lab_pin.sym} 20 1000 0 1 {name=l30_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=PO2A model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 440 1030 0 1 {name=l31_D lab=PH2B}
C {lab_pin.sym} 400 1000 0 0 {name=l31_G lab=E2}
C {lab_pin.sym} 440 970 0 1 {name=l31_S lab=VDDA}
C {lab_pin.sym} 440 1000 0 1 {name=l31_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=NO2B model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
C {lab_pin.sym} 860 970 0 1 {name=l32_D lab=PH2}
C {lab_pin.sym} 820 1000 0 0 {name=l32_G lab=PH2B}
C {lab_pin.sym} 860 1030 0 1 {name=l32_S lab=VSSA}
C {lab_pin.sym} 860 1000 0 1 {name=l32_B lab=VSSA}
T {drives 80 fF of gates and wire} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=PO2B model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 1280 1030 0 1 {name=l33_D lab=PH2}
C {lab_pin.sym} 1240 1000 0 0 {name=l33_G lab=PH2B}
C {lab_pin.sym} 1280 970 0 1 {name=l33_S lab=VDDA}
C {lab_pin.sym} 1280 1000 0 1 {name=l33_B lab=VDDA}
T {drives 80 fF of gates and wire} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=NL2A model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1700 970 0 1 {name=l34_D lab=L2N}
C {lab_pin.sym} 1660 1000 0 0 {name=l34_G lab=E2}
C {lab_pin.sym} 1700 1030 0 1 {name=l34_S lab=VSSA}
C {lab_pin.sym} 1700 1000 0 1 {name=l34_B lab=VSSA}
T {slow stage, sets the early-to-late delay} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=PL2A model=sg13_hv_pmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 2120 1030 0 1 {name=l35_D lab=L2N}
C {lab_pin.sym} 2080 1000 0 0 {name=l35_G lab=E2}
C {lab_pin.sym} 2120 970 0 1 {name=l35_S lab=VDDA}
C {lab_pin.sym} 2120 1000 0 1 {name=l35_B lab=VDDA}
T {slow stage, sets the early-to-late delay} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=NL2B model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 20 1170 0 1 {name=l36_D lab=L2}
C {lab_pin.sym} -20 1200 0 0 {name=l36_G lab=L2N}
C {lab_pin.sym} 20 1230 0 1 {name=l36_S lab=VSSA}
C {lab_pin.sym} 20 1200 0 1 {name=l36_B lab=VSSA}
T {slow stage, sets the early-to-late delay} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=PL2B model=sg13_hv_pmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 440 1230 0 1 {name=l37_D lab=L2}
C {lab_pin.sym} 400 1200 0 0 {name=l37_G lab=L2N}
C {lab_pin.sym} 440 1170 0 1 {name=l37_S lab=VDDA}
C {lab_pin.sym} 440 1200 0 1 {name=l37_B lab=VDDA}
T {slow stage, sets the early-to-late delay} 480 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=ND2A model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
C {lab_pin.sym} 860 1170 0 1 {name=l38_D lab=PH2DB}
C {lab_pin.sym} 820 1200 0 0 {name=l38_G lab=L2}
C {lab_pin.sym} 860 1230 0 1 {name=l38_S lab=VSSA}
C {lab_pin.sym} 860 1200 0 1 {name=l38_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=PD2A model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 1280 1230 0 1 {name=l39_D lab=PH2DB}
C {lab_pin.sym} 1240 1200 0 0 {name=l39_G lab=L2}
C {lab_pin.sym} 1280 1170 0 1 {name=l39_S lab=VDDA}
C {lab_pin.sym} 1280 1200 0 1 {name=l39_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=ND2B model=sg13_hv_nmos spiceprefix=X w=0.6u l=0.45u ng=1}
C {lab_pin.sym} 1700 1170 0 1 {name=l40_D lab=PH2D}
C {lab_pin.sym} 1660 1200 0 0 {name=l40_G lab=PH2DB}
C {lab_pin.sym} 1700 1230 0 1 {name=l40_S lab=VSSA}
C {lab_pin.sym} 1700 1200 0 1 {name=l40_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=PD2B model=sg13_hv_pmos spiceprefix=X w=1.2u l=0.4u ng=1}
C {lab_pin.sym} 2120 1230 0 1 {name=l41_D lab=PH2D}
C {lab_pin.sym} 2080 1200 0 0 {name=l41_G lab=PH2DB}
C {lab_pin.sym} 2120 1170 0 1 {name=l41_S lab=VDDA}
C {lab_pin.sym} 2120 1200 0 1 {name=l41_B lab=VDDA}
C {capa.sym} 0 1400 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l42_p lab=CLKB}
C {lab_pin.sym} 0 1430 0 1 {name=l42_m lab=VSSA}
T {estimated wire load} 60 1440 0 0 0.15 0.15 {}
C {capa.sym} 420 1400 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 420 1370 0 0 {name=l43_p lab=SET1}
C {lab_pin.sym} 420 1430 0 1 {name=l43_m lab=VSSA}
T {estimated wire load} 480 1440 0 0 0.15 0.15 {}
C {capa.sym} 840 1400 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l44_p lab=E1N}
C {lab_pin.sym} 840 1430 0 1 {name=l44_m lab=VSSA}
T {estimated wire load} 900 1440 0 0 0.15 0.15 {}
C {capa.sym} 1260 1400 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 1260 1370 0 0 {name=l45_p lab=E1}
C {lab_pin.sym} 1260 1430 0 1 {name=l45_m lab=VSSA}
T {estimated wire load} 1320 1440 0 0 0.15 0.15 {}
C {capa.sym} 1680 1400 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 1680 1370 0 0 {name=l46_p lab=L1N}
C {lab_pin.sym} 1680 1430 0 1 {name=l46_m lab=VSSA}
T {estimated wire load} 1740 1440 0 0 0.15 0.15 {}
C {capa.sym} 2100 1400 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 2100 1370 0 0 {name=l47_p lab=L1}
C {lab_pin.sym} 2100 1430 0 1 {name=l47_m lab=VSSA}
T {estimated wire load} 2160 1440 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=C7 value=2f m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l48_p lab=SET2}
C {lab_pin.sym} 0 1630 0 1 {name=l48_m lab=VSSA}
T {estimated wire load} 60 1640 0 0 0.15 0.15 {}
C {capa.sym} 420 1600 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 420 1570 0 0 {name=l49_p lab=E2N}
C {lab_pin.sym} 420 1630 0 1 {name=l49_m lab=VSSA}
T {estimated wire load} 480 1640 0 0 0.15 0.15 {}
C {capa.sym} 840 1600 0 0 {name=C9 value=2f m=1}
C {lab_pin.sym} 840 1570 0 0 {name=l50_p lab=E2}
C {lab_pin.sym} 840 1630 0 1 {name=l50_m lab=VSSA}
T {estimated wire load} 900 1640 0 0 0.15 0.15 {}
C {capa.sym} 1260 1600 0 0 {name=C10 value=2f m=1}
C {lab_pin.sym} 1260 1570 0 0 {name=l51_p lab=L2N}
C {lab_pin.sym} 1260 1630 0 1 {name=l51_m lab=VSSA}
T {estimated wire load} 1320 1640 0 0 0.15 0.15 {}
C {capa.sym} 1680 1600 0 0 {name=C11 value=2f m=1}
C {lab_pin.sym} 1680 1570 0 0 {name=l52_p lab=L2}
C {lab_pin.sym} 1680 1630 0 1 {name=l52_m lab=VSSA}
T {estimated wire load} 1740 1640 0 0 0.15 0.15 {}

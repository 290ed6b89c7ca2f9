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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=NA1A model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=A1N}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=CLKA}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
T {slow stage, sets the early-to-late delay} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=PA1A model=sg13_hv_pmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 440 30 0 1 {name=l1_D lab=A1N}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=CLKA}
C {lab_pin.sym} 440 -30 0 1 {name=l1_S lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VDDA}
T {slow stage, sets the early-to-late delay} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=NA1B model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=A1}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=A1N}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSSA}
T {slow stage, sets the early-to-late delay} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=PA1B model=sg13_hv_pmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 1280 30 0 1 {name=l3_D lab=A1}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=A1N}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_S lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VDDA}
T {slow stage, sets the early-to-late delay} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=NA2A model=sg13_hv_nmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l4_D lab=A2N}
C {lab_pin.sym} 1660 0 0 0 {name=l4_G lab=A1}
C {lab_pin.sym} 1700 30 0 1 {name=l4_S lab=VSSA}
C {lab_pin.sym} 1700 0 0 1 {name=l4_B lab=VSSA}
T {slow stage, sets the non-overlap} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=PA2A model=sg13_hv_pmos spiceprefix=X w=0.3u l=16u ng=1}
C {lab_pin.sym} 2120 30 0 1 {name=l5_D lab=A2N}
C {lab_pin.sym} 2080 0 0 0 {name=l5_G lab=A1}
C {lab_pin.sym} 2120 -30 0 1 {name=l5_S lab=VDDA}
C {lab_pin.sym} 2120 0 0 1 {name=l5_B lab=VDDA}
T {slow stage, sets the non-overlap} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=NA2B model=sg13_hv_nmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 20 170 0 1 {name=l6_D lab=A2}
C {lab_pin.sym} -20 200 0 0 {name=l6_G lab=A2N}
C {lab_pin.sym} 20 230 0 1 {name=l6_S lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=l6_B lab=VSSA}
T {slow stage, sets the non-overlap} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=PA2B model=sg13_hv_pmos spiceprefix=X w=0.3u l=16u ng=1}
C {lab_pin.sym} 440 230 0 1 {name=l7_D lab=A2}
C {lab_pin.sym} 400 200 0 0 {name=l7_G lab=A2N}
C {lab_pin.sym} 440 170 0 1 {name=l7_S lab=VDDA}
C {lab_pin.sym} 440 200 0 1 {name=l7_B lab=VDDA}
T {slow stage, sets the non-overlap} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=NA3A model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 860 170 0 1 {name=l8_D lab=A3N}
C {lab_pin.sym} 820 200 0 0 {name=l8_G lab=A2}
C {lab_pin.sym} 860 230 0 1 {name=l8_S lab=VSSA}
C {lab_pin.sym} 860 200 0 1 {name=l8_B lab=VSSA}
T {slow stage, sets the early-to-late delay} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=PA3A model=sg13_hv_pmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 1280 230 0 1 {name=l9_D lab=A3N}
C {lab_pin.sym} 1240 200 0 0 {name=l9_G lab=A2}
C {lab_pin.sym} 1280 170 0 1 {name=l9_S lab=VDDA}
C {lab_pin.sym} 1280 200 0 1 {name=l9_B lab=VDDA}
T {slow stage, sets the early-to-late delay} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=NA3B model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1700 170 0 1 {name=l10_D lab=A3}
C {lab_pin.sym} 1660 200 0 0 {name=l10_G lab=A3N}
C {lab_pin.sym} 1700 230 0 1 {name=l10_S lab=VSSA}
C {lab_pin.sym} 1700 200 0 1 {name=l10_B lab=VSSA}
T {slow stage, sets the early-to-late delay} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=PA3B model=sg13_hv_pmos spiceprefix=X w=0.3u l=8u ng=1}
C {lab_pin.sym} 2120 230 0 1 {name=l11_D lab=A3}
C {lab_pin.sym} 2080 200 0 0 {name=l11_G lab=A3N}
C {lab_pin.sym} 2120 170 0 1 {name=l11_S lab=VDDA}
C {lab_pin.sym} 2120 200 0 1 {name=l11_B lab=VDDA}
T {slow stage, sets the early-to-late delay} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=N1A model=sg13_hv_nmos spiceprefix=X w=0.8u l=3u ng=1}
C {lab_pin.sym} 20 370 0 1 {name=l12_D lab=PH1B}
C {lab_pin.sym} -20 400 0 0 {name=l12_G lab=CLKA}
C {lab_pin.sym} 20 430 0 1 {name=l12_S lab=N1S}
C {lab_pin.sym} 20 400 0 1 {name=l12_B lab=VSSA}
T {series pair, long, for slow edges and little crowbar current} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=N1B model=sg13_hv_nmos spiceprefix=X w=0.8u l=3u ng=1}
C {lab_pin.sym} 440 370 0 1 {name=l13_D lab=N1S}
C {lab_pin.sym} 400 400 0 0 {name=l13_G lab=A2}
C {lab_pin.sym} 440 430 0 1 {name=l13_S lab=VSSA}
C {lab_pin.sym} 440 400 0 1 {name=l13_B lab=VSSA}
T {series pair, long, for slow edges and little crowbar current} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=P1A model=sg13_hv_pmos spiceprefix=X w=0.8u l=2.4u ng=1}
C {lab_pin.sym} 860 430 0 1 {name=l14_D lab=PH1B}
C {lab_pin.sym} 820 400 0 0 {name=l14_G lab=CLKA}
C {lab_pin.sym} 860 370 0 1 {name=l14_S lab=VDDA}
C {lab_pin.sym} 860 400 0 1 {name=l14_B lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 400 0 0 {name=P1B model=sg13_hv_pmos spiceprefix=X w=0.8u l=2.4u ng=1}
C {lab_pin.sym} 1280 430 0 1 {name=l15_D lab=PH1B}
C {lab_pin.sym} 1240 400 0 0 {name=l15_G lab=A2}
C {lab_pin.sym} 1280 370 0 1 {name=l15_S lab=VDDA}
C {lab_pin.sym} 1280 400 0 1 {name=l15_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=N1O model=sg13_hv_nmos spiceprefix=X w=0.3u l=6u ng=1}
C {lab_pin.sym} 1700 370 0 1 {name=l16_D lab=PH1}
C {lab_pin.sym} 1660 400 0 0 {name=l16_G lab=PH1B}
C {lab_pin.sym} 1700 430 0 1 {name=l16_S lab=VSSA}
C {lab_pin.sym} 1700 400 0 1 {name=l16_B lab=VSSA}
T {weak, 10 to 30 ns edges on 80 fF of gates and wire} 1740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=P1O model=sg13_hv_pmos spiceprefix=X w=0.3u l=3u ng=1}
C {lab_pin.sym} 2120 430 0 1 {name=l17_D lab=PH1}
C {lab_pin.sym} 2080 400 0 0 {name=l17_G lab=PH1B}
C {lab_pin.sym} 2120 370 0 1 {name=l17_S lab=VDDA}
C {lab_pin.sym} 2120 400 0 1 {name=l17_B lab=VDDA}
T {weak, 10 to 30 ns edges on 80 fF of gates and wire} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=N1DA model=sg13_hv_nmos spiceprefix=X w=0.8u l=3u ng=1}
C {lab_pin.sym} 20 570 0 1 {name=l18_D lab=PH1DB}
C {lab_pin.sym} -20 600 0 0 {name=l18_G lab=A1}
C {lab_pin.sym} 20 630 0 1 {name=l18_S lab=N1DS}
C {lab_pin.sym} 20 600 0 1 {name=l18_B lab=VSSA}
T {series pair, long, for slow edges and little crowbar current} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=N1DB model=sg13_hv_nmos spiceprefix=X w=0.8u l=3u ng=1}
C {lab_pin.sym} 440 570 0 1 {name=l19_D lab=N1DS}
C {lab_pin.sym} 400 600 0 0 {name=l19_G lab=A3}
C {lab_pin.sym} 440 630 0 1 {name=l19_S lab=VSSA}
C {lab_pin.sym} 440 600 0 1 {name=l19_B lab=VSSA}
T {series pair, long, for slow edges and little crowbar current} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=P1DA model=sg13_hv_pmos spiceprefix=X w=0.8u l=2.4u ng=1}
C {lab_pin.sym} 860 630 0 1 {name=l20_D lab=PH1DB}
C {lab_pin.sym} 820 600 0 0 {name=l20_G lab=A1}
C {lab_pin.sym} 860 570 0 1 {name=l20_S lab=VDDA}
C {lab_pin.sym} 860 600 0 1 {name=l20_B lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=P1DB model=sg13_hv_pmos spiceprefix=X w=0.8u l=2.4u ng=1}
C {lab_pin.sym} 1280 630 0 1 {name=l21_D lab=PH1DB}
C {lab_pin.sym} 1240 600 0 0 {name=l21_G lab=A3}
C {lab_pin.sym} 1280 570 0 1 {name=l21_S lab=VDDA}
C {lab_pin.sym} 1280 600 0 1 {name=l21_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 600 0 0 {name=N1DO model=sg13_hv_nmos spiceprefix=X w=0.3u l=6u ng=1}
C {lab_pin.sym} 1700 570 0 1 {name=l22_D lab=PH1D}
C {lab_pin.sym} 1660 600 0 0 {name=l22_G lab=PH1DB}
C {lab_pin.sym} 1700 630 0 1 {name=l22_S lab=VSSA}
C {lab_pin.sym} 1700 600 0 1 {name=l22_B lab=VSSA}
T {weak, 10 to 30 ns edges on 80 fF of gates and wire} 1740 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=P1DO model=sg13_hv_pmos spiceprefix=X w=0.3u l=3u ng=1}
C {lab_pin.sym} 2120 630 0 1 {name=l23_D lab=PH1D}
C {lab_pin.sym} 2080 600 0 0 {name=l23_G lab=PH1DB}
C {lab_pin.sym} 2120 570 0 1 {name=l23_S lab=VDDA}
C {lab_pin.sym} 2120 600 0 1 {name=l23_B lab=VDDA}
T {weak, 10 to 30 ns edges on 80 fF of gates and wire} 2160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=N2A model=sg13_hv_nmos spiceprefix=X w=0.4u l=3u ng=1}
C {lab_pin.sym} 20 770 0 1 {name=l24_D lab=PH2}
C {lab_pin.sym} -20 800 0 0 {name=l24_G lab=CLKA}
C {lab_pin.sym} 20 830 0 1 {name=l24_S lab=VSSA}
C {lab_pin.sym} 20 800 0 1 {name=l24_B lab=VSSA}
T {long, for slow edges and little crowbar current} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=N2B model=sg13_hv_nmos spiceprefix=X w=0.4u l=3u ng=1}
C {lab_pin.sym} 440 770 0 1 {name=l25_D lab=PH2}
C {lab_pin.sym} 400 800 0 0 {name=l25_G lab=A2}
C {lab_pin.sym} 440 830 0 1 {name=l25_S lab=VSSA}
C {lab_pin.sym} 440 800 0 1 {name=l25_B lab=VSSA}
T {long, for slow edges and little crowbar current} 480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=P2A model=sg13_hv_pmos spiceprefix=X w=1.6u l=2.4u ng=1}
C {lab_pin.sym} 860 830 0 1 {name=l26_D lab=P2S}
C {lab_pin.sym} 820 800 0 0 {name=l26_G lab=CLKA}
C {lab_pin.sym} 860 770 0 1 {name=l26_S lab=VDDA}
C {lab_pin.sym} 860 800 0 1 {name=l26_B lab=VDDA}
T {series pair, long, for slow edges and little crowbar current} 900 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=P2B model=sg13_hv_pmos spiceprefix=X w=1.6u l=2.4u ng=1}
C {lab_pin.sym} 1280 830 0 1 {name=l27_D lab=PH2}
C {lab_pin.sym} 1240 800 0 0 {name=l27_G lab=A2}
C {lab_pin.sym} 1280 770 0 1 {name=l27_S lab=P2S}
C {lab_pin.sym} 1280 800 0 1 {name=l27_B lab=VDDA}
T {series pair, long, for slow edges and little crowbar current} 1320 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=N2O model=sg13_hv_nmos spiceprefix=X w=0.3u l=6u ng=1}
C {lab_pin.sym} 1700 770 0 1 {name=l28_D lab=PH2B}
C {lab_pin.sym} 1660 800 0 0 {name=l28_G lab=PH2}
C {lab_pin.sym} 1700 830 0 1 {name=l28_S lab=VSSA}
C {lab_pin.sym} 1700 800 0 1 {name=l28_B lab=VSSA}
T {weak, 10 to 30 ns edges on 80 fF of gates and wire} 1740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=P2O model=sg13_hv_pmos spiceprefix=X w=0.3u l=3u ng=1}
C {lab_pin.sym} 2120 830 0 1 {name=l29_D lab=PH2B}
C {lab_pin.sym} 2080 800 0 0 {name=l29_G lab=PH2}
C {lab_pin.sym} 2120 770 0 1 {name=l29_S lab=VDDA}
C {lab_pin.sym} 2120 800 0 1 {name=l29_B lab=VDDA}
T {weak, 10 to 30 ns edges on 80 fF of gates and wire} 2160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=N2DA model=sg13_hv_nmos spiceprefix=X w=0.4u l=3u ng=1}
C {lab_pin.sym} 20 970 0 1 {name=l30_D lab=PH2D}
C {lab_pin.sym} -20 1000 0 0 {name=l30_G lab=A1}
C {lab_pin.sym} 20 1030 0 1 {name=l30_S lab=VSSA}
C {lab_pin.sym} 20 1000 0 1 {name=l30_B lab=VSSA}
T {long, for slow edges and little crowbar current} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1000 0 0 {name=N2DB model=sg13_hv_nmos spiceprefix=X w=0.4u l=3u ng=1}
C {lab_pin.sym} 440 970 0 1 {name=l31_D lab=PH2D}
C {lab_pin.sym} 400 1000 0 0 {name=l31_G lab=A3}
C {lab_pin.sym} 440 1030 0 1 {name=l31_S lab=VSSA}
C {lab_pin.sym} 440 1000 0 1 {name=l31_B lab=VSSA}
T {long, for slow edges and little crowbar current} 480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1000 0 0 {name=P2DA model=sg13_hv_pmos spiceprefix=X w=1.6u l=2.4u ng=1}
C {lab_pin.sym} 860 1030 0 1 {name=l32_D lab=P2DS}
C {lab_pin.sym} 820 1000 0 0 {name=l32_G lab=A1}
C {lab_pin.sym} 860 970 0 1 {name=l32_S lab=VDDA}
C {lab_pin.sym} 860 1000 0 1 {name=l32_B lab=VDDA}
T {series pair, long, for slow edges and little crowbar current} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=P2DB model=sg13_hv_pmos spiceprefix=X w=1.6u l=2.4u ng=1}
C {lab_pin.sym} 1280 1030 0 1 {name=l33_D lab=PH2D}
C {lab_pin.sym} 1240 1000 0 0 {name=l33_G lab=A3}
C {lab_pin.sym} 1280 970 0 1 {name=l33_S lab=P2DS}
C {lab_pin.sym} 1280 1000 0 1 {name=l33_B lab=VDDA}
T {series pair, long, for slow edges and little crowbar current} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=N2DO model=sg13_hv_nmos spiceprefix=X w=0.3u l=6u ng=1}
C {lab_pin.sym} 1700 970 0 1 {name=l34_D lab=PH2DB}
C {lab_pin.sym} 1660 1000 0 0 {name=l34_G lab=PH2D}
C {lab_pin.sym} 1700 1030 0 1 {name=l34_S lab=VSSA}
C {lab_pin.sym} 1700 1000 0 1 {name=l34_B lab=VSSA}
T {weak, 10 to 30 ns edges on 80 fF of gates and wire} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=P2DO model=sg13_hv_pmos spiceprefix=X w=0.3u l=3u ng=1}
C {lab_pin.sym} 2120 1030 0 1 {name=l35_D lab=PH2DB}
C {lab_pin.sym} 2080 1000 0 0 {name=l35_G lab=PH2D}
C {lab_pin.sym} 2120 970 0 1 {name=l35_S lab=VDDA}
C {lab_pin.sym} 2120 1000 0 1 {name=l35_B lab=VDDA}
T {weak, 10 to 30 ns edges on 80 fF of gates and wire} 2160 1040 0 0 0.15 0.15 {}
C {capa.sym} 0 1200 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l36_p lab=A1N}
C {lab_pin.sym} 0 1230 0 1 {name=l36_m lab=VSSA}
T {estimated wire load} 60 1240 0 0 0.15 0.15 {}
C {capa.sym} 420 1200 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 420 1170 0 0 {name=l37_p lab=A1}
C {lab_pin.sym} 420 1230 0 1 {name=l37_m lab=VSSA}
T {estimated wire load} 480 1240 0 0 0.15 0.15 {}
C {capa.sym} 840 1200 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 840 1170 0 0 {name=l38_p lab=A2N}
C {lab_pin.sym} 840 1230 0 1 {name=l38_m lab=VSSA}
T {estimated wire load} 900 1240 0 0 0.15 0.15 {}
C {capa.sym} 1260 1200 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l39_p lab=A2}
C {lab_pin.sym} 1260 1230 0 1 {name=l39_m lab=VSSA}
T {estimated wire load} 1320 1240 0 0 0.15 0.15 {}
C {capa.sym} 1680 1200 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 1680 1170 0 0 {name=l40_p lab=A3N}
C {lab_pin.sym} 1680 1230 0 1 {name=l40_m lab=VSSA}
T {estimated wire load} 1740 1240 0 0 0.15 0.15 {}
C {capa.sym} 2100 1200 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l41_p lab=A3}
C {lab_pin.sym} 2100 1230 0 1 {name=l41_m lab=VSSA}
T {estimated wire load} 2160 1240 0 0 0.15 0.15 {}
C {capa.sym} 0 1400 0 0 {name=C7 value=1f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l42_p lab=N1S}
C {lab_pin.sym} 0 1430 0 1 {name=l42_m lab=VSSA}
T {estimated wire load} 60 1440 0 0 0.15 0.15 {}
C {capa.sym} 420 1400 0 0 {name=C8 value=1f m=1}
C {lab_pin.sym} 420 1370 0 0 {name=l43_p lab=N1DS}
C {lab_pin.sym} 420 1430 0 1 {name=l43_m lab=VSSA}
T {estimated wire load} 480 1440 0 0 0.15 0.15 {}
C {capa.sym} 840 1400 0 0 {name=C9 value=1f m=1}
C {lab_pin.sym} 840 1370 0 0 {name=l44_p lab=P2S}
C {lab_pin.sym} 840 1430 0 1 {name=l44_m lab=VSSA}
T {estimated wire load} 900 1440 0 0 0.15 0.15 {}
C {capa.sym} 1260 1400 0 0 {name=C10 value=1f m=1}
C {lab_pin.sym} 1260 1370 0 0 {name=l45_p lab=P2DS}
C {lab_pin.sym} 1260 1430 0 1 {name=l45_m lab=VSSA}
T {estimated wire load} 1320 1440 0 0 0.15 0.15 {}

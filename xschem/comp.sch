v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cells/comp.cir: edit the source, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p3 lab=STROBE}
C {iopin.sym} -300 120 0 0 {name=p4 lab=EN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VBP}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VBN}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MEN model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
T {minimum inverter, drives two gates} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MENP model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 440 30 0 1 {name=l1_D lab=ENB}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=EN}
C {lab_pin.sym} 440 -30 0 1 {name=l1_S lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VDDA}
T {minimum inverter, drives two gates} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MSW model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 860 30 0 1 {name=l2_D lab=SW}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=ENB}
C {lab_pin.sym} 860 -30 0 1 {name=l2_S lab=VDDA}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VDDA}
T {open while EN is low, so no current flows} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MT model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 1280 30 0 1 {name=l3_D lab=TAIL}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=VBP}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_S lab=SW}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VDDA}
T {half unit, 0.25 uA} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MTL model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l4_D lab=TAIL}
C {lab_pin.sym} 1660 0 0 0 {name=l4_G lab=ENB}
C {lab_pin.sym} 1700 30 0 1 {name=l4_S lab=VSSA}
C {lab_pin.sym} 1700 0 0 1 {name=l4_B lab=VSSA}
T {holds the tail at VSSA while EN is low, so it never floats; the pair's well then charges in about 3 us after EN} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=20u l=11u ng=4}
C {lab_pin.sym} 2120 30 0 1 {name=l5_D lab=DM}
C {lab_pin.sym} 2080 0 0 0 {name=l5_G lab=INP}
C {lab_pin.sym} 2120 -30 0 1 {name=l5_S lab=TAIL}
C {lab_pin.sym} 2120 0 0 1 {name=l5_B lab=TAIL}
T {220 um2, 0.43 mV pair sigma sets the offset} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=20u l=11u ng=4}
C {lab_pin.sym} 20 230 0 1 {name=l6_D lab=DP}
C {lab_pin.sym} -20 200 0 0 {name=l6_G lab=INN}
C {lab_pin.sym} 20 170 0 1 {name=l6_S lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l6_B lab=TAIL}
T {220 um2, 0.43 mV pair sigma sets the offset} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=ML1 model=sg13_hv_nmos spiceprefix=X w=1u l=120u ng=1}
C {lab_pin.sym} 440 170 0 1 {name=l7_D lab=DM}
C {lab_pin.sym} 400 200 0 0 {name=l7_G lab=DM}
C {lab_pin.sym} 440 230 0 1 {name=l7_S lab=VSSA}
C {lab_pin.sym} 440 200 0 1 {name=l7_B lab=VSSA}
T {long, so the loads' gm is a third of the pair's and their offset counts a third} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=ML2 model=sg13_hv_nmos spiceprefix=X w=1u l=120u ng=1}
C {lab_pin.sym} 860 170 0 1 {name=l8_D lab=DP}
C {lab_pin.sym} 820 200 0 0 {name=l8_G lab=DP}
C {lab_pin.sym} 860 230 0 1 {name=l8_S lab=VSSA}
C {lab_pin.sym} 860 200 0 1 {name=l8_B lab=VSSA}
T {long, so the loads' gm is a third of the pair's and their offset counts a third} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MX1 model=sg13_hv_nmos spiceprefix=X w=0.7u l=120u ng=1}
C {lab_pin.sym} 1280 170 0 1 {name=l9_D lab=DM}
C {lab_pin.sym} 1240 200 0 0 {name=l9_G lab=DP}
C {lab_pin.sym} 1280 230 0 1 {name=l9_S lab=VSSA}
C {lab_pin.sym} 1280 200 0 1 {name=l9_B lab=VSSA}
T {0.7 of XML1 sets the gain, far enough below 1 that mismatch cannot latch the load} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MX2 model=sg13_hv_nmos spiceprefix=X w=0.7u l=120u ng=1}
C {lab_pin.sym} 1700 170 0 1 {name=l10_D lab=DP}
C {lab_pin.sym} 1660 200 0 0 {name=l10_G lab=DM}
C {lab_pin.sym} 1700 230 0 1 {name=l10_S lab=VSSA}
C {lab_pin.sym} 1700 200 0 1 {name=l10_B lab=VSSA}
T {0.7 of XML2 sets the gain, far enough below 1 that mismatch cannot latch the load} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=NG1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=2u ng=1}
C {lab_pin.sym} 2120 170 0 1 {name=l11_D lab=CKB}
C {lab_pin.sym} 2080 200 0 0 {name=l11_G lab=STROBE}
C {lab_pin.sym} 2120 230 0 1 {name=l11_S lab=NG}
C {lab_pin.sym} 2120 200 0 1 {name=l11_B lab=VSSA}
T {weak, so CKB falls over several ns} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=NG2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=2u ng=1}
C {lab_pin.sym} 20 370 0 1 {name=l12_D lab=NG}
C {lab_pin.sym} -20 400 0 0 {name=l12_G lab=EN}
C {lab_pin.sym} 20 430 0 1 {name=l12_S lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l12_B lab=VSSA}
T {weak, so CKB falls over several ns} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=PG1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=1u ng=1}
C {lab_pin.sym} 440 430 0 1 {name=l13_D lab=CKB}
C {lab_pin.sym} 400 400 0 0 {name=l13_G lab=STROBE}
C {lab_pin.sym} 440 370 0 1 {name=l13_S lab=VDDA}
C {lab_pin.sym} 440 400 0 1 {name=l13_B lab=VDDA}
T {weak, so CKB rises over several ns} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=PG2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=1u ng=1}
C {lab_pin.sym} 860 430 0 1 {name=l14_D lab=CKB}
C {lab_pin.sym} 820 400 0 0 {name=l14_G lab=EN}
C {lab_pin.sym} 860 370 0 1 {name=l14_S lab=VDDA}
C {lab_pin.sym} 860 400 0 1 {name=l14_B lab=VDDA}
T {weak, so CKB rises over several ns} 900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 400 0 0 {name=CCKB model=cap_cmim spiceprefix=X w=5.1u l=5.1u}
C {lab_pin.sym} 1260 370 0 0 {name=l15_c0 lab=CKB}
C {lab_pin.sym} 1260 430 0 1 {name=l15_c1 lab=VSSA}
T {40 fF sets the CKB edge} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=LT model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 1700 430 0 1 {name=l16_D lab=TS}
C {lab_pin.sym} 1660 400 0 0 {name=l16_G lab=CKB}
C {lab_pin.sym} 1700 370 0 1 {name=l16_S lab=VDDA}
C {lab_pin.sym} 1700 400 0 1 {name=l16_B lab=VDDA}
T {tail switch, small beside the source's 4.5 uA} 1740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=LI model=sg13_hv_pmos spiceprefix=X w=18u l=4u ng=9}
C {lab_pin.sym} 2120 430 0 1 {name=l17_D lab=LS}
C {lab_pin.sym} 2080 400 0 0 {name=l17_G lab=VBP}
C {lab_pin.sym} 2120 370 0 1 {name=l17_S lab=TS}
C {lab_pin.sym} 2120 400 0 1 {name=l17_B lab=VDDA}
T {nine VBP units, 4.5 uA limits the regeneration} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=LC model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 20 570 0 1 {name=l18_D lab=LS}
C {lab_pin.sym} -20 600 0 0 {name=l18_G lab=CKB}
C {lab_pin.sym} 20 630 0 1 {name=l18_S lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=l18_B lab=VSSA}
T {holds the tail at VSSA in reset, weak so its fall takes tens of ns and kicks INP and INN less} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=CLS model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 420 570 0 0 {name=l19_c0 lab=LS}
C {lab_pin.sym} 420 630 0 1 {name=l19_c1 lab=VSSA}
T {20 fF beside the latch pair's own 150 fF, the tail rises over about 60 ns} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=L1 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
C {lab_pin.sym} 860 630 0 1 {name=l20_D lab=X1}
C {lab_pin.sym} 820 600 0 0 {name=l20_G lab=DP}
C {lab_pin.sym} 860 570 0 1 {name=l20_S lab=LS}
C {lab_pin.sym} 860 600 0 1 {name=l20_B lab=LS}
T {8 um2, 2.3 mV pair sigma, divided by the preamplifier gain} 900 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=L2 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
C {lab_pin.sym} 1280 630 0 1 {name=l21_D lab=X2}
C {lab_pin.sym} 1240 600 0 0 {name=l21_G lab=DM}
C {lab_pin.sym} 1280 570 0 1 {name=l21_S lab=LS}
C {lab_pin.sym} 1280 600 0 1 {name=l21_B lab=LS}
T {8 um2, 2.3 mV pair sigma, divided by the preamplifier gain} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=L3 model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1}
C {lab_pin.sym} 1700 630 0 1 {name=l22_D lab=OA}
C {lab_pin.sym} 1660 600 0 0 {name=l22_G lab=OB}
C {lab_pin.sym} 1700 570 0 1 {name=l22_S lab=X1}
C {lab_pin.sym} 1700 600 0 1 {name=l22_B lab=LS}
T {2 um2, its offset is divided by the preamplifier gain} 1740 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=L4 model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1}
C {lab_pin.sym} 2120 630 0 1 {name=l23_D lab=OB}
C {lab_pin.sym} 2080 600 0 0 {name=l23_G lab=OA}
C {lab_pin.sym} 2120 570 0 1 {name=l23_S lab=X2}
C {lab_pin.sym} 2120 600 0 1 {name=l23_B lab=LS}
T {2 um2, its offset is divided by the preamplifier gain} 2160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=L5 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1}
C {lab_pin.sym} 20 770 0 1 {name=l24_D lab=OA}
C {lab_pin.sym} -20 800 0 0 {name=l24_G lab=OB}
C {lab_pin.sym} 20 830 0 1 {name=l24_S lab=VSSA}
C {lab_pin.sym} 20 800 0 1 {name=l24_B lab=VSSA}
T {1 um2, its offset is divided by the preamplifier gain} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=L6 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1}
C {lab_pin.sym} 440 770 0 1 {name=l25_D lab=OB}
C {lab_pin.sym} 400 800 0 0 {name=l25_G lab=OA}
C {lab_pin.sym} 440 830 0 1 {name=l25_S lab=VSSA}
C {lab_pin.sym} 440 800 0 1 {name=l25_B lab=VSSA}
T {1 um2, its offset is divided by the preamplifier gain} 480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=R1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 860 770 0 1 {name=l26_D lab=OA}
C {lab_pin.sym} 820 800 0 0 {name=l26_G lab=CKB}
C {lab_pin.sym} 860 830 0 1 {name=l26_S lab=VSSA}
C {lab_pin.sym} 860 800 0 1 {name=l26_B lab=VSSA}
T {minimum, OA reaches only the buffer} 900 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=R2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 1280 770 0 1 {name=l27_D lab=OB}
C {lab_pin.sym} 1240 800 0 0 {name=l27_G lab=CKB}
C {lab_pin.sym} 1280 830 0 1 {name=l27_S lab=VSSA}
C {lab_pin.sym} 1280 800 0 1 {name=l27_B lab=VSSA}
T {minimum, OB reaches only the buffer} 1320 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=R3 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1700 770 0 1 {name=l28_D lab=X1}
C {lab_pin.sym} 1660 800 0 0 {name=l28_G lab=CKB}
C {lab_pin.sym} 1700 830 0 1 {name=l28_S lab=VSSA}
C {lab_pin.sym} 1700 800 0 1 {name=l28_B lab=VSSA}
T {weak like XLC, so X1 falls slowly under the latch pair} 1740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=R4 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 2120 770 0 1 {name=l29_D lab=X2}
C {lab_pin.sym} 2080 800 0 0 {name=l29_G lab=CKB}
C {lab_pin.sym} 2120 830 0 1 {name=l29_S lab=VSSA}
C {lab_pin.sym} 2120 800 0 1 {name=l29_B lab=VSSA}
T {weak like XLC, so X2 falls slowly under the latch pair} 2160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CX1 model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 0 970 0 0 {name=l30_c0 lab=X1}
C {lab_pin.sym} 0 1030 0 1 {name=l30_c1 lab=VSSA}
T {20 fF slows the regeneration} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=CX2 model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 420 970 0 0 {name=l31_c0 lab=X2}
C {lab_pin.sym} 420 1030 0 1 {name=l31_c1 lab=VSSA}
T {20 fF slows the regeneration} 480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1000 0 0 {name=COA model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 840 970 0 0 {name=l32_c0 lab=OA}
C {lab_pin.sym} 840 1030 0 1 {name=l32_c1 lab=VSSA}
T {20 fF slows the regeneration} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1000 0 0 {name=COB model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 1260 970 0 0 {name=l33_c0 lab=OB}
C {lab_pin.sym} 1260 1030 0 1 {name=l33_c1 lab=VSSA}
T {20 fF slows the regeneration} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=I1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 1700 970 0 1 {name=l34_D lab=SA}
C {lab_pin.sym} 1660 1000 0 0 {name=l34_G lab=OA}
C {lab_pin.sym} 1700 1030 0 1 {name=l34_S lab=VSSA}
C {lab_pin.sym} 1700 1000 0 1 {name=l34_B lab=VSSA}
T {minimum load on OA} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=I2 model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 2120 1030 0 1 {name=l35_D lab=SA}
C {lab_pin.sym} 2080 1000 0 0 {name=l35_G lab=OA}
C {lab_pin.sym} 2120 970 0 1 {name=l35_S lab=VDDA}
C {lab_pin.sym} 2120 1000 0 1 {name=l35_B lab=VDDA}
T {minimum load on OA} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=I3 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 20 1170 0 1 {name=l36_D lab=SB}
C {lab_pin.sym} -20 1200 0 0 {name=l36_G lab=OB}
C {lab_pin.sym} 20 1230 0 1 {name=l36_S lab=VSSA}
C {lab_pin.sym} 20 1200 0 1 {name=l36_B lab=VSSA}
T {minimum load on OB} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=I4 model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 440 1230 0 1 {name=l37_D lab=SB}
C {lab_pin.sym} 400 1200 0 0 {name=l37_G lab=OB}
C {lab_pin.sym} 440 1170 0 1 {name=l37_S lab=VDDA}
C {lab_pin.sym} 440 1200 0 1 {name=l37_B lab=VDDA}
T {minimum load on OB} 480 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1200 0 0 {name=S1 model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1}
C {lab_pin.sym} 860 1230 0 1 {name=l38_D lab=Q}
C {lab_pin.sym} 820 1200 0 0 {name=l38_G lab=SB}
C {lab_pin.sym} 860 1170 0 1 {name=l38_S lab=VDDA}
C {lab_pin.sym} 860 1200 0 1 {name=l38_B lab=VDDA}
T {sets Q, overrides XS4} 900 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=S2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1}
C {lab_pin.sym} 1280 1230 0 1 {name=l39_D lab=Q}
C {lab_pin.sym} 1240 1200 0 0 {name=l39_G lab=QB}
C {lab_pin.sym} 1280 1170 0 1 {name=l39_S lab=VDDA}
C {lab_pin.sym} 1280 1200 0 1 {name=l39_B lab=VDDA}
T {weak keeper} 1320 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=S4 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1700 1170 0 1 {name=l40_D lab=Q}
C {lab_pin.sym} 1660 1200 0 0 {name=l40_G lab=QB}
C {lab_pin.sym} 1700 1230 0 1 {name=l40_S lab=VSSA}
C {lab_pin.sym} 1700 1200 0 1 {name=l40_B lab=VSSA}
T {weak keeper, loses to XS1} 1740 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=S5 model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1}
C {lab_pin.sym} 2120 1230 0 1 {name=l41_D lab=QB}
C {lab_pin.sym} 2080 1200 0 0 {name=l41_G lab=SA}
C {lab_pin.sym} 2120 1170 0 1 {name=l41_S lab=VDDA}
C {lab_pin.sym} 2120 1200 0 1 {name=l41_B lab=VDDA}
T {sets QB, overrides XS8} 2160 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=S6 model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1}
C {lab_pin.sym} 20 1430 0 1 {name=l42_D lab=QB}
C {lab_pin.sym} -20 1400 0 0 {name=l42_G lab=Q}
C {lab_pin.sym} 20 1370 0 1 {name=l42_S lab=VDDA}
C {lab_pin.sym} 20 1400 0 1 {name=l42_B lab=VDDA}
T {weak keeper} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1400 0 0 {name=S8 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 440 1370 0 1 {name=l43_D lab=QB}
C {lab_pin.sym} 400 1400 0 0 {name=l43_G lab=Q}
C {lab_pin.sym} 440 1430 0 1 {name=l43_S lab=VSSA}
C {lab_pin.sym} 440 1400 0 1 {name=l43_B lab=VSSA}
T {weak keeper, loses to XS5} 480 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1400 0 0 {name=CQ model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 840 1370 0 0 {name=l44_c0 lab=Q}
C {lab_pin.sym} 840 1430 0 1 {name=l44_c1 lab=VSSA}
T {20 fF, so the latch flips over a few ns} 900 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1400 0 0 {name=CQB model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 1260 1370 0 0 {name=l45_c0 lab=QB}
C {lab_pin.sym} 1260 1430 0 1 {name=l45_c1 lab=VSSA}
T {20 fF, so the latch flips over a few ns} 1320 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=SR model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1700 1370 0 1 {name=l46_D lab=Q}
C {lab_pin.sym} 1660 1400 0 0 {name=l46_G lab=ENB}
C {lab_pin.sym} 1700 1430 0 1 {name=l46_S lab=VSSA}
C {lab_pin.sym} 1700 1400 0 1 {name=l46_B lab=VSSA}
T {clears Q while EN is low, so the latch has a state from power-up} 1740 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=O1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 2120 1370 0 1 {name=l47_D lab=OUTB}
C {lab_pin.sym} 2080 1400 0 0 {name=l47_G lab=Q}
C {lab_pin.sym} 2120 1430 0 1 {name=l47_S lab=VSSA}
C {lab_pin.sym} 2120 1400 0 1 {name=l47_B lab=VSSA}
T {minimum load on Q} 2160 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=O2 model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 20 1630 0 1 {name=l48_D lab=OUTB}
C {lab_pin.sym} -20 1600 0 0 {name=l48_G lab=Q}
C {lab_pin.sym} 20 1570 0 1 {name=l48_S lab=VDDA}
C {lab_pin.sym} 20 1600 0 1 {name=l48_B lab=VDDA}
T {minimum load on Q} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=O3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 440 1570 0 1 {name=l49_D lab=OUTP}
C {lab_pin.sym} 400 1600 0 0 {name=l49_G lab=OUTB}
C {lab_pin.sym} 440 1630 0 1 {name=l49_S lab=VSSA}
C {lab_pin.sym} 440 1600 0 1 {name=l49_B lab=VSSA}
T {drives the level shifter} 480 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=O4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 860 1630 0 1 {name=l50_D lab=OUTP}
C {lab_pin.sym} 820 1600 0 0 {name=l50_G lab=OUTB}
C {lab_pin.sym} 860 1570 0 1 {name=l50_S lab=VDDA}
C {lab_pin.sym} 860 1600 0 1 {name=l50_B lab=VDDA}
T {drives the level shifter} 900 1640 0 0 0.15 0.15 {}
C {capa.sym} 1260 1600 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 1260 1570 0 0 {name=l51_p lab=TAIL}
C {lab_pin.sym} 1260 1630 0 1 {name=l51_m lab=VSSA}
T {estimated wire load} 1320 1640 0 0 0.15 0.15 {}
C {capa.sym} 1680 1600 0 0 {name=C2 value=3f m=1}
C {lab_pin.sym} 1680 1570 0 0 {name=l52_p lab=DM}
C {lab_pin.sym} 1680 1630 0 1 {name=l52_m lab=VSSA}
T {estimated wire load} 1740 1640 0 0 0.15 0.15 {}
C {capa.sym} 2100 1600 0 0 {name=C3 value=3f m=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l53_p lab=DP}
C {lab_pin.sym} 2100 1630 0 1 {name=l53_m lab=VSSA}
T {estimated wire load} 2160 1640 0 0 0.15 0.15 {}
C {capa.sym} 0 1800 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l54_p lab=OA}
C {lab_pin.sym} 0 1830 0 1 {name=l54_m lab=VSSA}
T {estimated wire load} 60 1840 0 0 0.15 0.15 {}
C {capa.sym} 420 1800 0 0 {name=C5 value=5f m=1}
C {lab_pin.sym} 420 1770 0 0 {name=l55_p lab=OB}
C {lab_pin.sym} 420 1830 0 1 {name=l55_m lab=VSSA}
T {estimated wire load} 480 1840 0 0 0.15 0.15 {}
C {capa.sym} 840 1800 0 0 {name=C7 value=5f m=1}
C {lab_pin.sym} 840 1770 0 0 {name=l56_p lab=CKB}
C {lab_pin.sym} 840 1830 0 1 {name=l56_m lab=VSSA}
T {estimated wire load} 900 1840 0 0 0.15 0.15 {}
C {capa.sym} 1260 1800 0 0 {name=C8 value=5f m=1}
C {lab_pin.sym} 1260 1770 0 0 {name=l57_p lab=Q}
C {lab_pin.sym} 1260 1830 0 1 {name=l57_m lab=VSSA}
T {estimated wire load} 1320 1840 0 0 0.15 0.15 {}
C {capa.sym} 1680 1800 0 0 {name=C9 value=5f m=1}
C {lab_pin.sym} 1680 1770 0 0 {name=l58_p lab=QB}
C {lab_pin.sym} 1680 1830 0 1 {name=l58_m lab=VSSA}
T {estimated wire load} 1740 1840 0 0 0.15 0.15 {}
C {capa.sym} 2100 1800 0 0 {name=C10 value=2f m=1}
C {lab_pin.sym} 2100 1770 0 0 {name=l59_p lab=SW}
C {lab_pin.sym} 2100 1830 0 1 {name=l59_m lab=VSSA}
T {estimated wire load} 2160 1840 0 0 0.15 0.15 {}
C {capa.sym} 0 2000 0 0 {name=C13 value=2f m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l60_p lab=SA}
C {lab_pin.sym} 0 2030 0 1 {name=l60_m lab=VSSA}
T {estimated wire load} 60 2040 0 0 0.15 0.15 {}
C {capa.sym} 420 2000 0 0 {name=C14 value=2f m=1}
C {lab_pin.sym} 420 1970 0 0 {name=l61_p lab=SB}
C {lab_pin.sym} 420 2030 0 1 {name=l61_m lab=VSSA}
T {estimated wire load} 480 2040 0 0 0.15 0.15 {}
C {capa.sym} 840 2000 0 0 {name=C15 value=5f m=1}
C {lab_pin.sym} 840 1970 0 0 {name=l62_p lab=X1}
C {lab_pin.sym} 840 2030 0 1 {name=l62_m lab=VSSA}
T {estimated wire load} 900 2040 0 0 0.15 0.15 {}
C {capa.sym} 1260 2000 0 0 {name=C16 value=5f m=1}
C {lab_pin.sym} 1260 1970 0 0 {name=l63_p lab=X2}
C {lab_pin.sym} 1260 2030 0 1 {name=l63_m lab=VSSA}
T {estimated wire load} 1320 2040 0 0 0.15 0.15 {}
C {capa.sym} 1680 2000 0 0 {name=C17 value=5f m=1}
C {lab_pin.sym} 1680 1970 0 0 {name=l64_p lab=LS}
C {lab_pin.sym} 1680 2030 0 1 {name=l64_m lab=VSSA}
T {estimated wire load} 1740 2040 0 0 0.15 0.15 {}
C {capa.sym} 2100 2000 0 0 {name=C19 value=2f m=1}
C {lab_pin.sym} 2100 1970 0 0 {name=l65_p lab=NG}
C {lab_pin.sym} 2100 2030 0 1 {name=l65_m lab=VSSA}
T {estimated wire load} 2160 2040 0 0 0.15 0.15 {}
C {capa.sym} 0 2200 0 0 {name=C21 value=2f m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l66_p lab=TS}
C {lab_pin.sym} 0 2230 0 1 {name=l66_m lab=VSSA}
T {estimated wire load} 60 2240 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cells/comp.cir: edit the source, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p3 lab=TRACK}
C {iopin.sym} -300 120 0 0 {name=p4 lab=STROBE}
C {iopin.sym} -300 160 0 0 {name=p5 lab=EN}
C {iopin.sym} -300 200 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VBP}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VBN}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MEN model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
T {minimum inverter, drives a few gates} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MENP model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 440 30 0 1 {name=l1_D lab=ENB}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=EN}
C {lab_pin.sym} 440 -30 0 1 {name=l1_S lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VDDA}
T {minimum inverter, drives a few gates} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=TN1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=TRB}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=TRACK}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=TN}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSSA}
T {weak, so the switches close over tens of ns and kick INP and INN less} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=TN2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_D lab=TN}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=EN}
C {lab_pin.sym} 1280 30 0 1 {name=l3_S lab=VSSA}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VSSA}
T {weak, so the switches close over tens of ns and kick INP and INN less} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=TP1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1700 30 0 1 {name=l4_D lab=TRB}
C {lab_pin.sym} 1660 0 0 0 {name=l4_G lab=TRACK}
C {lab_pin.sym} 1700 -30 0 1 {name=l4_S lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l4_B lab=VDDA}
T {weak, so the switches open over tens of ns and kick INP and INN less} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=TP2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 2120 30 0 1 {name=l5_D lab=TRB}
C {lab_pin.sym} 2080 0 0 0 {name=l5_G lab=EN}
C {lab_pin.sym} 2120 -30 0 1 {name=l5_S lab=VDDA}
C {lab_pin.sym} 2120 0 0 1 {name=l5_B lab=VDDA}
T {weak, so the switches open over tens of ns and kick INP and INN less} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CTRB model=cap_cmim spiceprefix=X w=5.1u l=5.1u}
C {lab_pin.sym} 0 170 0 0 {name=l6_c0 lab=TRB}
C {lab_pin.sym} 0 230 0 1 {name=l6_c1 lab=VSSA}
T {40 fF sets the TRB edge} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=TI1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 440 170 0 1 {name=l7_D lab=TR}
C {lab_pin.sym} 400 200 0 0 {name=l7_G lab=TRB}
C {lab_pin.sym} 440 230 0 1 {name=l7_S lab=VSSA}
C {lab_pin.sym} 440 200 0 1 {name=l7_B lab=VSSA}
T {weak, so TR moves as slowly as TRB} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=TI2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 860 230 0 1 {name=l8_D lab=TR}
C {lab_pin.sym} 820 200 0 0 {name=l8_G lab=TRB}
C {lab_pin.sym} 860 170 0 1 {name=l8_S lab=VDDA}
C {lab_pin.sym} 860 200 0 1 {name=l8_B lab=VDDA}
T {weak, so TR moves as slowly as TRB} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 200 0 0 {name=CTR model=cap_cmim spiceprefix=X w=5.1u l=5.1u}
C {lab_pin.sym} 1260 170 0 0 {name=l9_c0 lab=TR}
C {lab_pin.sym} 1260 230 0 1 {name=l9_c1 lab=VSSA}
T {40 fF sets the TR edge} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=SP1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 1700 170 0 1 {name=l10_D lab=INP}
C {lab_pin.sym} 1660 200 0 0 {name=l10_G lab=TR}
C {lab_pin.sym} 1700 230 0 1 {name=l10_S lab=HP}
C {lab_pin.sym} 1700 200 0 1 {name=l10_B lab=VSSA}
T {minimum, the PMOS of equal size cancels most of its charge} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=SP2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 2120 230 0 1 {name=l11_D lab=INP}
C {lab_pin.sym} 2080 200 0 0 {name=l11_G lab=TRB}
C {lab_pin.sym} 2120 170 0 1 {name=l11_S lab=HP}
C {lab_pin.sym} 2120 200 0 1 {name=l11_B lab=VDDA}
T {same gate as XSP1, so their overlap charges cancel} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=SN1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 20 370 0 1 {name=l12_D lab=INN}
C {lab_pin.sym} -20 400 0 0 {name=l12_G lab=TR}
C {lab_pin.sym} 20 430 0 1 {name=l12_S lab=HN}
C {lab_pin.sym} 20 400 0 1 {name=l12_B lab=VSSA}
T {minimum, the PMOS of equal size cancels most of its charge} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=SN2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 440 430 0 1 {name=l13_D lab=INN}
C {lab_pin.sym} 400 400 0 0 {name=l13_G lab=TRB}
C {lab_pin.sym} 440 370 0 1 {name=l13_S lab=HN}
C {lab_pin.sym} 440 400 0 1 {name=l13_B lab=VDDA}
T {same gate as XSN1, so their overlap charges cancel} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CHP model=cap_cmim spiceprefix=X w=13u l=13u}
C {lab_pin.sym} 840 370 0 0 {name=l14_c0 lab=HP}
C {lab_pin.sym} 840 430 0 1 {name=l14_c1 lab=VSSA}
T {0.25 pF beside the pair's gate, holds against the preamplifier's kickback} 900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 400 0 0 {name=CHN model=cap_cmim spiceprefix=X w=13u l=13u}
C {lab_pin.sym} 1260 370 0 0 {name=l15_c0 lab=HN}
C {lab_pin.sym} 1260 430 0 1 {name=l15_c1 lab=VSSA}
T {0.25 pF beside the pair's gate, holds against the preamplifier's kickback} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=HP model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 1700 370 0 1 {name=l16_D lab=HP}
C {lab_pin.sym} 1660 400 0 0 {name=l16_G lab=ENB}
C {lab_pin.sym} 1700 430 0 1 {name=l16_S lab=VSSA}
C {lab_pin.sym} 1700 400 0 1 {name=l16_B lab=VSSA}
T {minimum, clears HP while EN is low, so it never floats} 1740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=HN model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 2120 370 0 1 {name=l17_D lab=HN}
C {lab_pin.sym} 2080 400 0 0 {name=l17_G lab=ENB}
C {lab_pin.sym} 2120 430 0 1 {name=l17_S lab=VSSA}
C {lab_pin.sym} 2120 400 0 1 {name=l17_B lab=VSSA}
T {minimum, clears HN while EN is low, so it never floats} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MSW model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 20 630 0 1 {name=l18_D lab=SW}
C {lab_pin.sym} -20 600 0 0 {name=l18_G lab=ENB}
C {lab_pin.sym} 20 570 0 1 {name=l18_S lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l18_B lab=VDDA}
T {open while EN is low, so no current flows} 60 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=MT model=sg13_hv_pmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 440 630 0 1 {name=l19_D lab=TAIL}
C {lab_pin.sym} 400 600 0 0 {name=l19_G lab=VBP}
C {lab_pin.sym} 440 570 0 1 {name=l19_S lab=SW}
C {lab_pin.sym} 440 600 0 1 {name=l19_B lab=VDDA}
T {half unit, 0.25 uA} 480 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MTL model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 860 570 0 1 {name=l20_D lab=TAIL}
C {lab_pin.sym} 820 600 0 0 {name=l20_G lab=ENB}
C {lab_pin.sym} 860 630 0 1 {name=l20_S lab=VSSA}
C {lab_pin.sym} 860 600 0 1 {name=l20_B lab=VSSA}
T {holds the tail at VSSA while EN is low, so it never floats; the pair's well then charges in about 3 us after EN} 900 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=20u l=11u ng=4}
C {lab_pin.sym} 1280 630 0 1 {name=l21_D lab=DM}
C {lab_pin.sym} 1240 600 0 0 {name=l21_G lab=HP}
C {lab_pin.sym} 1280 570 0 1 {name=l21_S lab=TAIL}
C {lab_pin.sym} 1280 600 0 1 {name=l21_B lab=TAIL}
T {220 um2, 0.43 mV pair sigma sets the offset} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X w=20u l=11u ng=4}
C {lab_pin.sym} 1700 630 0 1 {name=l22_D lab=DP}
C {lab_pin.sym} 1660 600 0 0 {name=l22_G lab=HN}
C {lab_pin.sym} 1700 570 0 1 {name=l22_S lab=TAIL}
C {lab_pin.sym} 1700 600 0 1 {name=l22_B lab=TAIL}
T {220 um2, 0.43 mV pair sigma sets the offset} 1740 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=ML1 model=sg13_hv_nmos spiceprefix=X w=1u l=120u ng=1}
C {lab_pin.sym} 2120 570 0 1 {name=l23_D lab=DM}
C {lab_pin.sym} 2080 600 0 0 {name=l23_G lab=DM}
C {lab_pin.sym} 2120 630 0 1 {name=l23_S lab=VSSA}
C {lab_pin.sym} 2120 600 0 1 {name=l23_B lab=VSSA}
T {long, so the loads' gm is a third of the pair's and their offset counts a third} 2160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=ML2 model=sg13_hv_nmos spiceprefix=X w=1u l=120u ng=1}
C {lab_pin.sym} 20 770 0 1 {name=l24_D lab=DP}
C {lab_pin.sym} -20 800 0 0 {name=l24_G lab=DP}
C {lab_pin.sym} 20 830 0 1 {name=l24_S lab=VSSA}
C {lab_pin.sym} 20 800 0 1 {name=l24_B lab=VSSA}
T {long, so the loads' gm is a third of the pair's and their offset counts a third} 60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=MX1 model=sg13_hv_nmos spiceprefix=X w=0.7u l=120u ng=1}
C {lab_pin.sym} 440 770 0 1 {name=l25_D lab=DM}
C {lab_pin.sym} 400 800 0 0 {name=l25_G lab=DP}
C {lab_pin.sym} 440 830 0 1 {name=l25_S lab=VSSA}
C {lab_pin.sym} 440 800 0 1 {name=l25_B lab=VSSA}
T {0.7 of XML1 sets the gain, far enough below 1 that mismatch cannot latch the load} 480 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MX2 model=sg13_hv_nmos spiceprefix=X w=0.7u l=120u ng=1}
C {lab_pin.sym} 860 770 0 1 {name=l26_D lab=DP}
C {lab_pin.sym} 820 800 0 0 {name=l26_G lab=DM}
C {lab_pin.sym} 860 830 0 1 {name=l26_S lab=VSSA}
C {lab_pin.sym} 860 800 0 1 {name=l26_B lab=VSSA}
T {0.7 of XML2 sets the gain, far enough below 1 that mismatch cannot latch the load} 900 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=NG1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=2u ng=1}
C {lab_pin.sym} 1280 770 0 1 {name=l27_D lab=CKB}
C {lab_pin.sym} 1240 800 0 0 {name=l27_G lab=STROBE}
C {lab_pin.sym} 1280 830 0 1 {name=l27_S lab=NG}
C {lab_pin.sym} 1280 800 0 1 {name=l27_B lab=VSSA}
T {weak, so CKB falls over several ns} 1320 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=NG2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=2u ng=1}
C {lab_pin.sym} 1700 770 0 1 {name=l28_D lab=NG}
C {lab_pin.sym} 1660 800 0 0 {name=l28_G lab=EN}
C {lab_pin.sym} 1700 830 0 1 {name=l28_S lab=VSSA}
C {lab_pin.sym} 1700 800 0 1 {name=l28_B lab=VSSA}
T {weak, so CKB falls over several ns} 1740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=PG1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=1u ng=1}
C {lab_pin.sym} 2120 830 0 1 {name=l29_D lab=CKB}
C {lab_pin.sym} 2080 800 0 0 {name=l29_G lab=STROBE}
C {lab_pin.sym} 2120 770 0 1 {name=l29_S lab=VDDA}
C {lab_pin.sym} 2120 800 0 1 {name=l29_B lab=VDDA}
T {weak, so CKB rises over several ns} 2160 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=PG2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=1u ng=1}
C {lab_pin.sym} 20 1030 0 1 {name=l30_D lab=CKB}
C {lab_pin.sym} -20 1000 0 0 {name=l30_G lab=EN}
C {lab_pin.sym} 20 970 0 1 {name=l30_S lab=VDDA}
C {lab_pin.sym} 20 1000 0 1 {name=l30_B lab=VDDA}
T {weak, so CKB rises over several ns} 60 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=CCKB model=cap_cmim spiceprefix=X w=5.1u l=5.1u}
C {lab_pin.sym} 420 970 0 0 {name=l31_c0 lab=CKB}
C {lab_pin.sym} 420 1030 0 1 {name=l31_c1 lab=VSSA}
T {40 fF sets the CKB edge} 480 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=LN model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 860 970 0 1 {name=l32_D lab=LN}
C {lab_pin.sym} 820 1000 0 0 {name=l32_G lab=VBN}
C {lab_pin.sym} 860 1030 0 1 {name=l32_S lab=VSSA}
C {lab_pin.sym} 860 1000 0 1 {name=l32_B lab=VSSA}
T {one VBN unit, 0.5 uA into the leg} 900 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=LE model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
C {lab_pin.sym} 1280 970 0 1 {name=l33_D lab=LG}
C {lab_pin.sym} 1240 1000 0 0 {name=l33_G lab=EN}
C {lab_pin.sym} 1280 1030 0 1 {name=l33_S lab=LN}
C {lab_pin.sym} 1280 1000 0 1 {name=l33_B lab=VSSA}
T {opens the leg while EN is low, small beside its 0.5 uA} 1320 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1000 0 0 {name=LB model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1}
C {lab_pin.sym} 1700 1030 0 1 {name=l34_D lab=LG}
C {lab_pin.sym} 1660 1000 0 0 {name=l34_G lab=LG}
C {lab_pin.sym} 1700 970 0 1 {name=l34_S lab=VDDA}
C {lab_pin.sym} 1700 1000 0 1 {name=l34_B lab=VDDA}
T {one VBP unit as a diode, so the source mirrors it as VBP's devices do} 1740 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=LO model=sg13_hv_pmos spiceprefix=X w=0.3u l=0.4u ng=1}
C {lab_pin.sym} 2120 1030 0 1 {name=l35_D lab=LG}
C {lab_pin.sym} 2080 1000 0 0 {name=l35_G lab=EN}
C {lab_pin.sym} 2120 970 0 1 {name=l35_S lab=VDDA}
C {lab_pin.sym} 2120 1000 0 1 {name=l35_B lab=VDDA}
T {minimum, holds LG at VDDA while EN is low, so the source is off} 2160 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CLG model=cap_cmim spiceprefix=X w=18u l=18u}
C {lab_pin.sym} 0 1170 0 0 {name=l36_c0 lab=LG}
C {lab_pin.sym} 0 1230 0 1 {name=l36_c1 lab=VDDA}
T {0.5 pF with the diode's 200 kOhm, the source's gate filter} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=LI model=sg13_hv_pmos spiceprefix=X w=12u l=4u ng=6}
C {lab_pin.sym} 440 1230 0 1 {name=l37_D lab=LS}
C {lab_pin.sym} 400 1200 0 0 {name=l37_G lab=LG}
C {lab_pin.sym} 440 1170 0 1 {name=l37_S lab=VDDA}
C {lab_pin.sym} 440 1200 0 1 {name=l37_B lab=VDDA}
T {six units, 3 uA limits the regeneration and charges the tail within 200 ns at ss} 480 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=LC model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1}
C {lab_pin.sym} 860 1170 0 1 {name=l38_D lab=LS}
C {lab_pin.sym} 820 1200 0 0 {name=l38_G lab=CKB}
C {lab_pin.sym} 860 1230 0 1 {name=l38_S lab=VSSA}
C {lab_pin.sym} 860 1200 0 1 {name=l38_B lab=VSSA}
T {sinks the source's 3 uA in reset about 0.1 V above VSSA, weak so its fall takes tens of ns and kicks the preamplifier less} 900 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1200 0 0 {name=CLS model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 1260 1170 0 0 {name=l39_c0 lab=LS}
C {lab_pin.sym} 1260 1230 0 1 {name=l39_c1 lab=VSSA}
T {20 fF beside the latch pair's own 150 fF, the tail rises over tens of ns} 1320 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=L1 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
C {lab_pin.sym} 1700 1230 0 1 {name=l40_D lab=X1}
C {lab_pin.sym} 1660 1200 0 0 {name=l40_G lab=DP}
C {lab_pin.sym} 1700 1170 0 1 {name=l40_S lab=LS}
C {lab_pin.sym} 1700 1200 0 1 {name=l40_B lab=LS}
T {8 um2, 2.3 mV pair sigma, divided by the preamplifier gain} 1740 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=L2 model=sg13_hv_pmos spiceprefix=X w=4u l=2u ng=1}
C {lab_pin.sym} 2120 1230 0 1 {name=l41_D lab=X2}
C {lab_pin.sym} 2080 1200 0 0 {name=l41_G lab=DM}
C {lab_pin.sym} 2120 1170 0 1 {name=l41_S lab=LS}
C {lab_pin.sym} 2120 1200 0 1 {name=l41_B lab=LS}
T {8 um2, 2.3 mV pair sigma, divided by the preamplifier gain} 2160 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=L3 model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1}
C {lab_pin.sym} 20 1430 0 1 {name=l42_D lab=OA}
C {lab_pin.sym} -20 1400 0 0 {name=l42_G lab=OB}
C {lab_pin.sym} 20 1370 0 1 {name=l42_S lab=X1}
C {lab_pin.sym} 20 1400 0 1 {name=l42_B lab=LS}
T {2 um2, its offset is divided by the preamplifier gain} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=L4 model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1}
C {lab_pin.sym} 440 1430 0 1 {name=l43_D lab=OB}
C {lab_pin.sym} 400 1400 0 0 {name=l43_G lab=OA}
C {lab_pin.sym} 440 1370 0 1 {name=l43_S lab=X2}
C {lab_pin.sym} 440 1400 0 1 {name=l43_B lab=LS}
T {2 um2, its offset is divided by the preamplifier gain} 480 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=L5 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1}
C {lab_pin.sym} 860 1370 0 1 {name=l44_D lab=OA}
C {lab_pin.sym} 820 1400 0 0 {name=l44_G lab=OB}
C {lab_pin.sym} 860 1430 0 1 {name=l44_S lab=VSSA}
C {lab_pin.sym} 860 1400 0 1 {name=l44_B lab=VSSA}
T {1 um2, its offset is divided by the preamplifier gain} 900 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1400 0 0 {name=L6 model=sg13_hv_nmos spiceprefix=X w=1u l=1u ng=1}
C {lab_pin.sym} 1280 1370 0 1 {name=l45_D lab=OB}
C {lab_pin.sym} 1240 1400 0 0 {name=l45_G lab=OA}
C {lab_pin.sym} 1280 1430 0 1 {name=l45_S lab=VSSA}
C {lab_pin.sym} 1280 1400 0 1 {name=l45_B lab=VSSA}
T {1 um2, its offset is divided by the preamplifier gain} 1320 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=R1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 1700 1370 0 1 {name=l46_D lab=OA}
C {lab_pin.sym} 1660 1400 0 0 {name=l46_G lab=CKB}
C {lab_pin.sym} 1700 1430 0 1 {name=l46_S lab=VSSA}
C {lab_pin.sym} 1700 1400 0 1 {name=l46_B lab=VSSA}
T {minimum, OA reaches only the buffer} 1740 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=R2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 2120 1370 0 1 {name=l47_D lab=OB}
C {lab_pin.sym} 2080 1400 0 0 {name=l47_G lab=CKB}
C {lab_pin.sym} 2120 1430 0 1 {name=l47_S lab=VSSA}
C {lab_pin.sym} 2120 1400 0 1 {name=l47_B lab=VSSA}
T {minimum, OB reaches only the buffer} 2160 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=R3 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 20 1570 0 1 {name=l48_D lab=X1}
C {lab_pin.sym} -20 1600 0 0 {name=l48_G lab=CKB}
C {lab_pin.sym} 20 1630 0 1 {name=l48_S lab=VSSA}
C {lab_pin.sym} 20 1600 0 1 {name=l48_B lab=VSSA}
T {weak like XLC, so X1 falls slowly under the latch pair} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=R4 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 440 1570 0 1 {name=l49_D lab=X2}
C {lab_pin.sym} 400 1600 0 0 {name=l49_G lab=CKB}
C {lab_pin.sym} 440 1630 0 1 {name=l49_S lab=VSSA}
C {lab_pin.sym} 440 1600 0 1 {name=l49_B lab=VSSA}
T {weak like XLC, so X2 falls slowly under the latch pair} 480 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=CX1 model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 840 1570 0 0 {name=l50_c0 lab=X1}
C {lab_pin.sym} 840 1630 0 1 {name=l50_c1 lab=VSSA}
T {20 fF slows the regeneration} 900 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1600 0 0 {name=CX2 model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 1260 1570 0 0 {name=l51_c0 lab=X2}
C {lab_pin.sym} 1260 1630 0 1 {name=l51_c1 lab=VSSA}
T {20 fF slows the regeneration} 1320 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1600 0 0 {name=COA model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 1680 1570 0 0 {name=l52_c0 lab=OA}
C {lab_pin.sym} 1680 1630 0 1 {name=l52_c1 lab=VSSA}
T {20 fF slows the regeneration} 1740 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=COB model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 2100 1570 0 0 {name=l53_c0 lab=OB}
C {lab_pin.sym} 2100 1630 0 1 {name=l53_c1 lab=VSSA}
T {20 fF slows the regeneration} 2160 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=I1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 20 1770 0 1 {name=l54_D lab=SA}
C {lab_pin.sym} -20 1800 0 0 {name=l54_G lab=OA}
C {lab_pin.sym} 20 1830 0 1 {name=l54_S lab=VSSA}
C {lab_pin.sym} 20 1800 0 1 {name=l54_B lab=VSSA}
T {minimum load on OA} 60 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1800 0 0 {name=I2 model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 440 1830 0 1 {name=l55_D lab=SA}
C {lab_pin.sym} 400 1800 0 0 {name=l55_G lab=OA}
C {lab_pin.sym} 440 1770 0 1 {name=l55_S lab=VDDA}
C {lab_pin.sym} 440 1800 0 1 {name=l55_B lab=VDDA}
T {minimum load on OA} 480 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=I3 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 860 1770 0 1 {name=l56_D lab=SB}
C {lab_pin.sym} 820 1800 0 0 {name=l56_G lab=OB}
C {lab_pin.sym} 860 1830 0 1 {name=l56_S lab=VSSA}
C {lab_pin.sym} 860 1800 0 1 {name=l56_B lab=VSSA}
T {minimum load on OB} 900 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1800 0 0 {name=I4 model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 1280 1830 0 1 {name=l57_D lab=SB}
C {lab_pin.sym} 1240 1800 0 0 {name=l57_G lab=OB}
C {lab_pin.sym} 1280 1770 0 1 {name=l57_S lab=VDDA}
C {lab_pin.sym} 1280 1800 0 1 {name=l57_B lab=VDDA}
T {minimum load on OB} 1320 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1800 0 0 {name=S1 model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1}
C {lab_pin.sym} 1700 1830 0 1 {name=l58_D lab=Q}
C {lab_pin.sym} 1660 1800 0 0 {name=l58_G lab=SB}
C {lab_pin.sym} 1700 1770 0 1 {name=l58_S lab=VDDA}
C {lab_pin.sym} 1700 1800 0 1 {name=l58_B lab=VDDA}
T {sets Q, overrides XS4} 1740 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1800 0 0 {name=S2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1}
C {lab_pin.sym} 2120 1830 0 1 {name=l59_D lab=Q}
C {lab_pin.sym} 2080 1800 0 0 {name=l59_G lab=QB}
C {lab_pin.sym} 2120 1770 0 1 {name=l59_S lab=VDDA}
C {lab_pin.sym} 2120 1800 0 1 {name=l59_B lab=VDDA}
T {weak keeper} 2160 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=S4 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 20 1970 0 1 {name=l60_D lab=Q}
C {lab_pin.sym} -20 2000 0 0 {name=l60_G lab=QB}
C {lab_pin.sym} 20 2030 0 1 {name=l60_S lab=VSSA}
C {lab_pin.sym} 20 2000 0 1 {name=l60_B lab=VSSA}
T {weak keeper, loses to XS1} 60 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=S5 model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1}
C {lab_pin.sym} 440 2030 0 1 {name=l61_D lab=QB}
C {lab_pin.sym} 400 2000 0 0 {name=l61_G lab=SA}
C {lab_pin.sym} 440 1970 0 1 {name=l61_S lab=VDDA}
C {lab_pin.sym} 440 2000 0 1 {name=l61_B lab=VDDA}
T {sets QB, overrides XS8} 480 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2000 0 0 {name=S6 model=sg13_hv_pmos spiceprefix=X w=0.3u l=2u ng=1}
C {lab_pin.sym} 860 2030 0 1 {name=l62_D lab=QB}
C {lab_pin.sym} 820 2000 0 0 {name=l62_G lab=Q}
C {lab_pin.sym} 860 1970 0 1 {name=l62_S lab=VDDA}
C {lab_pin.sym} 860 2000 0 1 {name=l62_B lab=VDDA}
T {weak keeper} 900 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2000 0 0 {name=S8 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 1280 1970 0 1 {name=l63_D lab=QB}
C {lab_pin.sym} 1240 2000 0 0 {name=l63_G lab=Q}
C {lab_pin.sym} 1280 2030 0 1 {name=l63_S lab=VSSA}
C {lab_pin.sym} 1280 2000 0 1 {name=l63_B lab=VSSA}
T {weak keeper, loses to XS5} 1320 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2000 0 0 {name=CQ model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 1680 1970 0 0 {name=l64_c0 lab=Q}
C {lab_pin.sym} 1680 2030 0 1 {name=l64_c1 lab=VSSA}
T {20 fF, so the latch flips over a few ns} 1740 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2000 0 0 {name=CQB model=cap_cmim spiceprefix=X w=3.6u l=3.6u}
C {lab_pin.sym} 2100 1970 0 0 {name=l65_c0 lab=QB}
C {lab_pin.sym} 2100 2030 0 1 {name=l65_c1 lab=VSSA}
T {20 fF, so the latch flips over a few ns} 2160 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=SR model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 2170 0 1 {name=l66_D lab=Q}
C {lab_pin.sym} -20 2200 0 0 {name=l66_G lab=ENB}
C {lab_pin.sym} 20 2230 0 1 {name=l66_S lab=VSSA}
C {lab_pin.sym} 20 2200 0 1 {name=l66_B lab=VSSA}
T {clears Q while EN is low, so the latch has a state from power-up} 60 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2200 0 0 {name=O1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 440 2170 0 1 {name=l67_D lab=OUTB}
C {lab_pin.sym} 400 2200 0 0 {name=l67_G lab=Q}
C {lab_pin.sym} 440 2230 0 1 {name=l67_S lab=VSSA}
C {lab_pin.sym} 440 2200 0 1 {name=l67_B lab=VSSA}
T {minimum load on Q} 480 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2200 0 0 {name=O2 model=sg13_hv_pmos spiceprefix=X w=0.6u l=0.4u ng=1}
C {lab_pin.sym} 860 2230 0 1 {name=l68_D lab=OUTB}
C {lab_pin.sym} 820 2200 0 0 {name=l68_G lab=Q}
C {lab_pin.sym} 860 2170 0 1 {name=l68_S lab=VDDA}
C {lab_pin.sym} 860 2200 0 1 {name=l68_B lab=VDDA}
T {minimum load on Q} 900 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=O3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 1280 2170 0 1 {name=l69_D lab=OUTP}
C {lab_pin.sym} 1240 2200 0 0 {name=l69_G lab=OUTB}
C {lab_pin.sym} 1280 2230 0 1 {name=l69_S lab=VSSA}
C {lab_pin.sym} 1280 2200 0 1 {name=l69_B lab=VSSA}
T {drives the level shifter} 1320 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2200 0 0 {name=O4 model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 1700 2230 0 1 {name=l70_D lab=OUTP}
C {lab_pin.sym} 1660 2200 0 0 {name=l70_G lab=OUTB}
C {lab_pin.sym} 1700 2170 0 1 {name=l70_S lab=VDDA}
C {lab_pin.sym} 1700 2200 0 1 {name=l70_B lab=VDDA}
T {drives the level shifter} 1740 2240 0 0 0.15 0.15 {}
C {capa.sym} 2100 2200 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 2100 2170 0 0 {name=l71_p lab=TAIL}
C {lab_pin.sym} 2100 2230 0 1 {name=l71_m lab=VSSA}
T {estimated wire load} 2160 2240 0 0 0.15 0.15 {}
C {capa.sym} 0 2400 0 0 {name=C2 value=3f m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l72_p lab=DM}
C {lab_pin.sym} 0 2430 0 1 {name=l72_m lab=VSSA}
T {estimated wire load} 60 2440 0 0 0.15 0.15 {}
C {capa.sym} 420 2400 0 0 {name=C3 value=3f m=1}
C {lab_pin.sym} 420 2370 0 0 {name=l73_p lab=DP}
C {lab_pin.sym} 420 2430 0 1 {name=l73_m lab=VSSA}
T {estimated wire load} 480 2440 0 0 0.15 0.15 {}
C {capa.sym} 840 2400 0 0 {name=C4 value=5f m=1}
C {lab_pin.sym} 840 2370 0 0 {name=l74_p lab=OA}
C {lab_pin.sym} 840 2430 0 1 {name=l74_m lab=VSSA}
T {estimated wire load} 900 2440 0 0 0.15 0.15 {}
C {capa.sym} 1260 2400 0 0 {name=C5 value=5f m=1}
C {lab_pin.sym} 1260 2370 0 0 {name=l75_p lab=OB}
C {lab_pin.sym} 1260 2430 0 1 {name=l75_m lab=VSSA}
T {estimated wire load} 1320 2440 0 0 0.15 0.15 {}
C {capa.sym} 1680 2400 0 0 {name=C7 value=5f m=1}
C {lab_pin.sym} 1680 2370 0 0 {name=l76_p lab=CKB}
C {lab_pin.sym} 1680 2430 0 1 {name=l76_m lab=VSSA}
T {estimated wire load} 1740 2440 0 0 0.15 0.15 {}
C {capa.sym} 2100 2400 0 0 {name=C8 value=5f m=1}
C {lab_pin.sym} 2100 2370 0 0 {name=l77_p lab=Q}
C {lab_pin.sym} 2100 2430 0 1 {name=l77_m lab=VSSA}
T {estimated wire load} 2160 2440 0 0 0.15 0.15 {}
C {capa.sym} 0 2600 0 0 {name=C9 value=5f m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l78_p lab=QB}
C {lab_pin.sym} 0 2630 0 1 {name=l78_m lab=VSSA}
T {estimated wire load} 60 2640 0 0 0.15 0.15 {}
C {capa.sym} 420 2600 0 0 {name=C10 value=2f m=1}
C {lab_pin.sym} 420 2570 0 0 {name=l79_p lab=SW}
C {lab_pin.sym} 420 2630 0 1 {name=l79_m lab=VSSA}
T {estimated wire load} 480 2640 0 0 0.15 0.15 {}
C {capa.sym} 840 2600 0 0 {name=C13 value=2f m=1}
C {lab_pin.sym} 840 2570 0 0 {name=l80_p lab=SA}
C {lab_pin.sym} 840 2630 0 1 {name=l80_m lab=VSSA}
T {estimated wire load} 900 2640 0 0 0.15 0.15 {}
C {capa.sym} 1260 2600 0 0 {name=C14 value=2f m=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l81_p lab=SB}
C {lab_pin.sym} 1260 2630 0 1 {name=l81_m lab=VSSA}
T {estimated wire load} 1320 2640 0 0 0.15 0.15 {}
C {capa.sym} 1680 2600 0 0 {name=C15 value=5f m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l82_p lab=X1}
C {lab_pin.sym} 1680 2630 0 1 {name=l82_m lab=VSSA}
T {estimated wire load} 1740 2640 0 0 0.15 0.15 {}
C {capa.sym} 2100 2600 0 0 {name=C16 value=5f m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l83_p lab=X2}
C {lab_pin.sym} 2100 2630 0 1 {name=l83_m lab=VSSA}
T {estimated wire load} 2160 2640 0 0 0.15 0.15 {}
C {capa.sym} 0 2800 0 0 {name=C17 value=5f m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l84_p lab=LS}
C {lab_pin.sym} 0 2830 0 1 {name=l84_m lab=VSSA}
T {estimated wire load} 60 2840 0 0 0.15 0.15 {}
C {capa.sym} 420 2800 0 0 {name=C19 value=2f m=1}
C {lab_pin.sym} 420 2770 0 0 {name=l85_p lab=NG}
C {lab_pin.sym} 420 2830 0 1 {name=l85_m lab=VSSA}
T {estimated wire load} 480 2840 0 0 0.15 0.15 {}
C {capa.sym} 840 2800 0 0 {name=C22 value=3f m=1}
C {lab_pin.sym} 840 2770 0 0 {name=l86_p lab=HP}
C {lab_pin.sym} 840 2830 0 1 {name=l86_m lab=VSSA}
T {estimated wire load} 900 2840 0 0 0.15 0.15 {}
C {capa.sym} 1260 2800 0 0 {name=C23 value=3f m=1}
C {lab_pin.sym} 1260 2770 0 0 {name=l87_p lab=HN}
C {lab_pin.sym} 1260 2830 0 1 {name=l87_m lab=VSSA}
T {estimated wire load} 1320 2840 0 0 0.15 0.15 {}
C {capa.sym} 1680 2800 0 0 {name=C27 value=2f m=1}
C {lab_pin.sym} 1680 2770 0 0 {name=l88_p lab=LG}
C {lab_pin.sym} 1680 2830 0 1 {name=l88_m lab=VSSA}
T {estimated wire load} 1740 2840 0 0 0.15 0.15 {}

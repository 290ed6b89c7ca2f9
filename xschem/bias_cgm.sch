v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cells/bias_cgm.cir: edit the source, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VBP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VBPC}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VBNC}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=IREF}
C {iopin.sym} -300 200 0 0 {name=p6 lab=BIASOK}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=1u l=4u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
T {unit sink, diode sets VBN} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=4u l=4u ng=4}
C {lab_pin.sym} 440 -30 0 1 {name=l1_D lab=VBP}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=VBN}
C {lab_pin.sym} 440 30 0 1 {name=l1_S lab=SRC}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VSSA}
T {four units against XM1} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 model=rppd spiceprefix=X w=0.5u l=400u b=0 body=VSSA}
C {lab_pin.sym} 840 -30 0 0 {name=l2_P lab=SRC}
C {lab_pin.sym} 840 30 0 1 {name=l2_M lab=VSSA}
T {about 205 kOhm for 0.5 uA at tt} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M3 model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1}
C {lab_pin.sym} 1280 30 0 1 {name=l3_D lab=VBN}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=VBP}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_S lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VDDA}
T {unit source} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1}
C {lab_pin.sym} 1700 30 0 1 {name=l4_D lab=VBP}
C {lab_pin.sym} 1660 0 0 0 {name=l4_G lab=VBP}
C {lab_pin.sym} 1700 -30 0 1 {name=l4_S lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l4_B lab=VDDA}
T {unit source, diode sets VBP} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X w=2u l=4u ng=1}
C {lab_pin.sym} 2120 30 0 1 {name=l5_D lab=IREF}
C {lab_pin.sym} 2080 0 0 0 {name=l5_G lab=VBP}
C {lab_pin.sym} 2120 -30 0 1 {name=l5_S lab=VDDA}
C {lab_pin.sym} 2120 0 0 1 {name=l5_B lab=VDDA}
T {unit source, 0.5 uA to the trim DAC} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M6 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1}
C {lab_pin.sym} 20 230 0 1 {name=l6_D lab=VBNC}
C {lab_pin.sym} -20 200 0 0 {name=l6_G lab=VBP}
C {lab_pin.sym} 20 170 0 1 {name=l6_S lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l6_B lab=VDDA}
T {quarter unit, 0.125 uA} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=M7 model=sg13_hv_nmos spiceprefix=X w=0.3u l=40u ng=1}
C {lab_pin.sym} 440 170 0 1 {name=l7_D lab=VBNC}
C {lab_pin.sym} 400 200 0 0 {name=l7_G lab=VBNC}
C {lab_pin.sym} 440 230 0 1 {name=l7_S lab=VSSA}
C {lab_pin.sym} 440 200 0 1 {name=l7_B lab=VSSA}
T {weak diode, VBNC about 1.3 V} 480 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=M8 model=sg13_hv_nmos spiceprefix=X w=0.3u l=4u ng=1}
C {lab_pin.sym} 860 170 0 1 {name=l8_D lab=VBPC}
C {lab_pin.sym} 820 200 0 0 {name=l8_G lab=VBN}
C {lab_pin.sym} 860 230 0 1 {name=l8_S lab=VSSA}
C {lab_pin.sym} 860 200 0 1 {name=l8_B lab=VSSA}
T {narrowest copy, about 0.13 uA} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 200 0 0 {name=M9 model=sg13_hv_pmos spiceprefix=X w=0.3u l=24u ng=1}
C {lab_pin.sym} 1280 230 0 1 {name=l9_D lab=VBPC}
C {lab_pin.sym} 1240 200 0 0 {name=l9_G lab=VBPC}
C {lab_pin.sym} 1280 170 0 1 {name=l9_S lab=VDDA}
C {lab_pin.sym} 1280 200 0 1 {name=l9_B lab=VDDA}
T {weak diode, VBPC about VDDA - 1.45 V} 1320 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=M10 model=sg13_hv_pmos spiceprefix=X w=0.3u l=130u ng=1}
C {lab_pin.sym} 1700 230 0 1 {name=l10_D lab=LOW}
C {lab_pin.sym} 1660 200 0 0 {name=l10_G lab=VBN}
C {lab_pin.sym} 1700 170 0 1 {name=l10_S lab=VDDA}
C {lab_pin.sym} 1700 200 0 1 {name=l10_B lab=VDDA}
T {weak pull-up, trips at about half the core current} 1740 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=M11 model=sg13_hv_nmos spiceprefix=X w=0.5u l=4u ng=1}
C {lab_pin.sym} 2120 170 0 1 {name=l11_D lab=LOW}
C {lab_pin.sym} 2080 200 0 0 {name=l11_G lab=VBN}
C {lab_pin.sym} 2120 230 0 1 {name=l11_S lab=VSSA}
C {lab_pin.sym} 2120 200 0 1 {name=l11_B lab=VSSA}
T {core copy against XM10} 2160 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M12 model=sg13_hv_nmos spiceprefix=X w=0.3u l=10u ng=1}
C {lab_pin.sym} 20 370 0 1 {name=l12_D lab=VBP}
C {lab_pin.sym} -20 400 0 0 {name=l12_G lab=LOW}
C {lab_pin.sym} 20 430 0 1 {name=l12_S lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l12_B lab=VSSA}
T {start-up pull on VBP, off once LOW falls} 60 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=M13 model=sg13_hv_pmos spiceprefix=X w=0.5u l=4u ng=1}
C {lab_pin.sym} 440 430 0 1 {name=l13_D lab=TOP}
C {lab_pin.sym} 400 400 0 0 {name=l13_G lab=VBP}
C {lab_pin.sym} 440 370 0 1 {name=l13_S lab=VDDA}
C {lab_pin.sym} 440 400 0 1 {name=l13_B lab=VDDA}
T {limits the stack current} 480 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=M14 model=sg13_hv_pmos spiceprefix=X w=0.3u l=130u ng=1}
C {lab_pin.sym} 860 430 0 1 {name=l14_D lab=STACK}
C {lab_pin.sym} 820 400 0 0 {name=l14_G lab=STACK}
C {lab_pin.sym} 860 370 0 1 {name=l14_S lab=TOP}
C {lab_pin.sym} 860 400 0 1 {name=l14_B lab=TOP}
T {near its zero-temperature point} 900 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=M15 model=sg13_hv_nmos spiceprefix=X w=0.3u l=180u ng=1}
C {lab_pin.sym} 1280 370 0 1 {name=l15_D lab=STACK}
C {lab_pin.sym} 1240 400 0 0 {name=l15_G lab=STACK}
C {lab_pin.sym} 1280 430 0 1 {name=l15_S lab=VSSA}
C {lab_pin.sym} 1280 400 0 1 {name=l15_B lab=VSSA}
T {stack bottom} 1320 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 400 0 0 {name=M16 model=sg13_hv_nmos spiceprefix=X w=0.3u l=180u ng=1}
C {lab_pin.sym} 1700 370 0 1 {name=l16_D lab=SHORT}
C {lab_pin.sym} 1660 400 0 0 {name=l16_G lab=STACK}
C {lab_pin.sym} 1700 430 0 1 {name=l16_S lab=VSSA}
C {lab_pin.sym} 1700 400 0 1 {name=l16_B lab=VSSA}
T {copy of XM15} 1740 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=M17 model=sg13_hv_pmos spiceprefix=X w=0.3u l=16u ng=1}
C {lab_pin.sym} 2120 430 0 1 {name=l17_D lab=SHORT}
C {lab_pin.sym} 2080 400 0 0 {name=l17_G lab=VBP}
C {lab_pin.sym} 2120 370 0 1 {name=l17_S lab=VDDA}
C {lab_pin.sym} 2120 400 0 1 {name=l17_B lab=VDDA}
T {threshold current} 2160 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M18 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.4u ng=1}
C {lab_pin.sym} 20 630 0 1 {name=l18_D lab=NOR1}
C {lab_pin.sym} -20 600 0 0 {name=l18_G lab=LOW}
C {lab_pin.sym} 20 570 0 1 {name=l18_S lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l18_B lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=M19 model=sg13_hv_pmos spiceprefix=X w=0.5u l=0.4u ng=1}
C {lab_pin.sym} 440 630 0 1 {name=l19_D lab=BIASOK}
C {lab_pin.sym} 400 600 0 0 {name=l19_G lab=SHORT}
C {lab_pin.sym} 440 570 0 1 {name=l19_S lab=NOR1}
C {lab_pin.sym} 440 600 0 1 {name=l19_B lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=M20 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 860 570 0 1 {name=l20_D lab=BIASOK}
C {lab_pin.sym} 820 600 0 0 {name=l20_G lab=LOW}
C {lab_pin.sym} 860 630 0 1 {name=l20_S lab=VSSA}
C {lab_pin.sym} 860 600 0 1 {name=l20_B lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=M21 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.45u ng=1}
C {lab_pin.sym} 1280 570 0 1 {name=l21_D lab=BIASOK}
C {lab_pin.sym} 1240 600 0 0 {name=l21_G lab=SHORT}
C {lab_pin.sym} 1280 630 0 1 {name=l21_S lab=VSSA}
C {lab_pin.sym} 1280 600 0 1 {name=l21_B lab=VSSA}
C {capa.sym} 1680 600 0 0 {name=C1 value=5f m=1}
C {lab_pin.sym} 1680 570 0 0 {name=l22_p lab=VBN}
C {lab_pin.sym} 1680 630 0 1 {name=l22_m lab=VSSA}
T {estimated wire load} 1740 640 0 0 0.15 0.15 {}
C {capa.sym} 2100 600 0 0 {name=C2 value=5f m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l23_p lab=VBP}
C {lab_pin.sym} 2100 630 0 1 {name=l23_m lab=VSSA}
T {estimated wire load} 2160 640 0 0 0.15 0.15 {}
C {capa.sym} 0 800 0 0 {name=C3 value=3f m=1}
C {lab_pin.sym} 0 770 0 0 {name=l24_p lab=SRC}
C {lab_pin.sym} 0 830 0 1 {name=l24_m lab=VSSA}
T {estimated wire load} 60 840 0 0 0.15 0.15 {}
C {capa.sym} 420 800 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 420 770 0 0 {name=l25_p lab=LOW}
C {lab_pin.sym} 420 830 0 1 {name=l25_m lab=VSSA}
T {estimated wire load} 480 840 0 0 0.15 0.15 {}
C {capa.sym} 840 800 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 840 770 0 0 {name=l26_p lab=STACK}
C {lab_pin.sym} 840 830 0 1 {name=l26_m lab=VSSA}
T {estimated wire load} 900 840 0 0 0.15 0.15 {}
C {capa.sym} 1260 800 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 1260 770 0 0 {name=l27_p lab=SHORT}
C {lab_pin.sym} 1260 830 0 1 {name=l27_m lab=VSSA}
T {estimated wire load} 1320 840 0 0 0.15 0.15 {}
C {capa.sym} 1680 800 0 0 {name=C7 value=3f m=1}
C {lab_pin.sym} 1680 770 0 0 {name=l28_p lab=BIASOK}
C {lab_pin.sym} 1680 830 0 1 {name=l28_m lab=VSSA}
T {estimated wire load} 1740 840 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cells/ls_up.cir: edit the source, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1}
C {lab_pin.sym} 440 30 0 1 {name=l1_D lab=AB}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=A}
C {lab_pin.sym} 440 -30 0 1 {name=l1_S lab=VDDD}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VDDD}
T {weak hv PMOS at 1.08 V} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=Q}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=A}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSSA}
T {must win against XMP1 at 1.08 V gate drive} 900 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=2}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_D lab=QB}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=AB}
C {lab_pin.sym} 1280 30 0 1 {name=l3_S lab=VSSA}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VSSA}
T {must win against XMP2 at 1.08 V gate drive} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=1.5u ng=1}
C {lab_pin.sym} 1700 30 0 1 {name=l4_D lab=Q}
C {lab_pin.sym} 1660 0 0 0 {name=l4_G lab=QB}
C {lab_pin.sym} 1700 -30 0 1 {name=l4_S lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l4_B lab=VDDA}
T {long, so the pull-down wins at ss and 3.6 V} 1740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=1.5u ng=1}
C {lab_pin.sym} 2120 30 0 1 {name=l5_D lab=QB}
C {lab_pin.sym} 2080 0 0 0 {name=l5_G lab=Q}
C {lab_pin.sym} 2120 -30 0 1 {name=l5_S lab=VDDA}
C {lab_pin.sym} 2120 0 0 1 {name=l5_B lab=VDDA}
T {long, so the pull-down wins at ss and 3.6 V} 2160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CQ model=cap_cmim spiceprefix=X w=2u l=2u}
C {lab_pin.sym} 0 170 0 0 {name=l6_c0 lab=VDDA}
C {lab_pin.sym} 0 230 0 1 {name=l6_c1 lab=Q}
T {6 fF, about twice the node's own capacitance} 60 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=CQB model=cap_cmim spiceprefix=X w=2u l=2u}
C {lab_pin.sym} 420 170 0 0 {name=l7_c0 lab=QB}
C {lab_pin.sym} 420 230 0 1 {name=l7_c1 lab=VSSA}
T {6 fF, matches XCQ} 480 240 0 0 0.15 0.15 {}
C {capa.sym} 840 200 0 0 {name=C5 value=0.3f m=1}
C {lab_pin.sym} 840 170 0 0 {name=l8_p lab=Q}
C {lab_pin.sym} 840 230 0 1 {name=l8_m lab=VSSA}
T {bottom plate of XCQ} 900 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1}
C {lab_pin.sym} 1280 170 0 1 {name=l9_D lab=Y}
C {lab_pin.sym} 1240 200 0 0 {name=l9_G lab=Q}
C {lab_pin.sym} 1280 230 0 1 {name=l9_S lab=VSSA}
C {lab_pin.sym} 1280 200 0 1 {name=l9_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1}
C {lab_pin.sym} 1700 230 0 1 {name=l10_D lab=Y}
C {lab_pin.sym} 1660 200 0 0 {name=l10_G lab=Q}
C {lab_pin.sym} 1700 170 0 1 {name=l10_S lab=VDDA}
C {lab_pin.sym} 1700 200 0 1 {name=l10_B lab=VDDA}
C {capa.sym} 2100 200 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l11_p lab=AB}
C {lab_pin.sym} 2100 230 0 1 {name=l11_m lab=VSSA}
T {estimated wire load} 2160 240 0 0 0.15 0.15 {}
C {capa.sym} 0 400 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 0 370 0 0 {name=l12_p lab=Q}
C {lab_pin.sym} 0 430 0 1 {name=l12_m lab=VSSA}
T {estimated wire load} 60 440 0 0 0.15 0.15 {}
C {capa.sym} 420 400 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 420 370 0 0 {name=l13_p lab=QB}
C {lab_pin.sym} 420 430 0 1 {name=l13_m lab=VSSA}
T {estimated wire load} 480 440 0 0 0.15 0.15 {}
C {capa.sym} 840 400 0 0 {name=C4 value=3f m=1}
C {lab_pin.sym} 840 370 0 0 {name=l14_p lab=Y}
C {lab_pin.sym} 840 430 0 1 {name=l14_m lab=VSSA}
T {estimated wire load} 900 440 0 0 0.15 0.15 {}

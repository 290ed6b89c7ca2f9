v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cells/ls_dn.cir: edit the source, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1}
C {lab_pin.sym} 440 30 0 1 {name=l1_D lab=AB}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=A}
C {lab_pin.sym} 440 -30 0 1 {name=l1_S lab=VDDD}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VDDD}
T {weak hv PMOS at 1.08 V} 480 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=Y}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=AB}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.4u ng=1}
C {lab_pin.sym} 1280 30 0 1 {name=l3_D lab=Y}
C {lab_pin.sym} 1240 0 0 0 {name=l3_G lab=AB}
C {lab_pin.sym} 1280 -30 0 1 {name=l3_S lab=VDDD}
C {lab_pin.sym} 1280 0 0 1 {name=l3_B lab=VDDD}
T {weak hv PMOS at 1.08 V} 1320 40 0 0 0.15 0.15 {}
C {capa.sym} 1680 0 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l4_p lab=AB}
C {lab_pin.sym} 1680 30 0 1 {name=l4_m lab=VSSA}
T {estimated wire load} 1740 40 0 0 0.15 0.15 {}
C {capa.sym} 2100 0 0 0 {name=C2 value=3f m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l5_p lab=Y}
C {lab_pin.sym} 2100 30 0 1 {name=l5_m lab=VSSA}
T {estimated wire load} 2160 40 0 0 0.15 0.15 {}

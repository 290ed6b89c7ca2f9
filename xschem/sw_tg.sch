v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cells/sw_tg.cir: edit the source, then run make.} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=B}
C {iopin.sym} -300 80 0 0 {name=p3 lab=PH}
C {iopin.sym} -300 120 0 0 {name=p4 lab=PHB}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1}
C {lab_pin.sym} 20 -30 0 1 {name=l0_D lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l0_S lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSSA}
T {small for charge injection, 10 kOhm worst at ss with the PMOS} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MP model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1}
C {lab_pin.sym} 440 30 0 1 {name=l1_D lab=A}
C {lab_pin.sym} 400 0 0 0 {name=l1_G lab=PHB}
C {lab_pin.sym} 440 -30 0 1 {name=l1_S lab=B}
C {lab_pin.sym} 440 0 0 1 {name=l1_B lab=VDDA}
T {twice the NMOS for a flat on-resistance over VREF +-0.7 V} 480 40 0 0 0.15 0.15 {}
C {capa.sym} 840 0 0 0 {name=C1 value=1f m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l2_p lab=A}
C {lab_pin.sym} 840 30 0 1 {name=l2_m lab=VSSA}
T {estimated wire load} 900 40 0 0 0.15 0.15 {}
C {capa.sym} 1260 0 0 0 {name=C2 value=1f m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l3_p lab=B}
C {lab_pin.sym} 1260 30 0 1 {name=l3_m lab=VSSA}
T {estimated wire load} 1320 40 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 120 60 120 {}
L 4 -60 0 -60 120 {}
L 4 60 0 60 120 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
B 5 -82.5 17.5 -77.5 22.5 {name=A dir=inout}
L 4 -80 20 -60 20 {}
T {A} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=Y dir=inout}
L 4 -80 40 -60 40 {}
T {Y} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDDD dir=inout}
L 4 -80 60 -60 60 {}
T {VDDD} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VDDA dir=inout}
L 4 -80 80 -60 80 {}
T {VDDA} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VSSA dir=inout}
L 4 -80 100 -60 100 {}
T {VSSA} -55 94 0 0 0.15 0.15 {}

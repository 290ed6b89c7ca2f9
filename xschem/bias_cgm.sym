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
L 4 -60 180 60 180 {}
L 4 -60 0 -60 180 {}
L 4 60 0 60 180 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
B 5 -82.5 17.5 -77.5 22.5 {name=VBP dir=inout}
L 4 -80 20 -60 20 {}
T {VBP} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VBPC dir=inout}
L 4 -80 40 -60 40 {}
T {VBPC} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VBNC dir=inout}
L 4 -80 60 -60 60 {}
T {VBNC} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBN dir=inout}
L 4 -80 80 -60 80 {}
T {VBN} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=IREF dir=inout}
L 4 -80 100 -60 100 {}
T {IREF} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=BIASOK dir=inout}
L 4 -80 120 -60 120 {}
T {BIASOK} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VDDA dir=inout}
L 4 -80 140 -60 140 {}
T {VDDA} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSSA dir=inout}
L 4 -80 160 -60 160 {}
T {VSSA} -55 154 0 0 0.15 0.15 {}

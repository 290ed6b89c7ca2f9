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
L 4 -60 220 60 220 {}
L 4 -60 0 -60 220 {}
L 4 60 0 60 220 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
B 5 -82.5 17.5 -77.5 22.5 {name=INP dir=inout}
L 4 -80 20 -60 20 {}
T {INP} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=inout}
L 4 -80 40 -60 40 {}
T {INN} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TRACK dir=inout}
L 4 -80 60 -60 60 {}
T {TRACK} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=STROBE dir=inout}
L 4 -80 80 -60 80 {}
T {STROBE} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=EN dir=inout}
L 4 -80 100 -60 100 {}
T {EN} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=OUTP dir=inout}
L 4 -80 120 -60 120 {}
T {OUTP} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VBP dir=inout}
L 4 -80 140 -60 140 {}
T {VBP} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VBN dir=inout}
L 4 -80 160 -60 160 {}
T {VBN} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=VDDA dir=inout}
L 4 -80 180 -60 180 {}
T {VDDA} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=VSSA dir=inout}
L 4 -80 200 -60 200 {}
T {VSSA} -55 194 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 140 80 140 {}
L 4 -80 0 -80 140 {}
L 4 80 0 80 140 {}
B 5 -82.5 17.5 -77.5 22.5 {name=S0 dir=in}
T {S0} -72 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=S1 dir=in}
T {S1} -72 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=S2 dir=in}
T {S2} -72 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=WLE dir=in}
T {WLE} -72 74 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=WL dir=out}
T {WL} 72 14 0 1 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VHI dir=inout}
T {VHI} -72 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VLO dir=inout}
T {VLO} -72 114 0 0 0.2 0.2 {}
T {@symname} -40 144 0 0 0.25 0.25 {}
T {@name} -40 -20 0 0 0.2 0.2 {}

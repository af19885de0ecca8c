v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=S0 dir=in}
T {S0} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=S1 dir=in}
T {S1} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=S2 dir=in}
T {S2} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=WLE dir=in}
T {WLE} -55 55 0 0 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=WL dir=out}
T {WL} 25 75 0 0 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=VHI dir=inout}
T {VHI} 25 95 0 0 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=VLO dir=inout}
T {VLO} 25 115 0 0 0.15 0.15 {}
T {@symname} -30 160 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.2 0.2 {}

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
B 5 -82.5 17.5 -77.5 22.5 {name=BL dir=inout}
T {BL} -72 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=BLB dir=inout}
T {BLB} -72 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=D dir=in}
T {D} -72 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=DB dir=in}
T {DB} -72 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=DEN dir=in}
T {DEN} -72 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VLO dir=inout}
T {VLO} -72 114 0 0 0.2 0.2 {}
T {@symname} -40 144 0 0 0.25 0.25 {}
T {@name} -40 -20 0 0 0.2 0.2 {}

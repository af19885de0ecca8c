v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BL dir=inout}
L 4 -100 -40 -80 -40 {}
T {BL} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BLB dir=inout}
L 4 -100 0 -80 0 {}
T {BLB} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=D dir=in}
L 4 -100 40 -80 40 {}
T {D} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DB dir=in}
L 4 100 -40 80 -40 {}
T {DB} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=DEN dir=in}
L 4 100 0 80 0 {}
T {DEN} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VLO dir=inout}
L 4 100 40 80 40 {}
T {VLO} 75 34 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 -100 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=BL dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=BLB dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SAE dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {BL} -94 -46 0 0 0.2 0.2 {}
T {BLB} -94 -6 0 0 0.2 0.2 {}
T {SAE} -94 34 0 0 0.2 0.2 {}
T {Q} 94 -6 0 1 0.2 0.2 {}
T {VDD} -14 -74 0 0 0.2 0.2 {}
T {VSS} -14 62 0 0 0.2 0.2 {}
T {@symname} -30 14 0 0 0.3 0.3 {}
T {@name} -100 -104 0 0 0.2 0.2 {}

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
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 7 -40 -100 -40 -80 {}
L 7 40 -100 40 -80 {}
L 7 0 80 0 100 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDDH dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=VSTK dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VMAX dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=MHON dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=MLON dir=in}
B 5 117.5 37.5 122.5 42.5 {name=VHOK dir=out}
T {VDDH} -56 -74 0 0 0.2 0.2 {}
T {VDD} 28 -74 0 0 0.2 0.2 {}
T {VSS} -12 58 0 0 0.2 0.2 {}
T {VSTK} 94 -46 0 1 0.2 0.2 {}
T {VMAX} 94 -6 0 1 0.2 0.2 {}
T {VHOK} 94 34 0 1 0.2 0.2 {}
T {MHON} -94 -26 0 0 0.2 0.2 {}
T {MLON} -94 14 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} -100 -104 0 0 0.2 0.2 {}

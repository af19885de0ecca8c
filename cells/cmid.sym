v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 0 -80 0 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VSTK dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VMID dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSTK} -16 -54 0 0 0.2 0.2 {}
T {VMID} -74 -6 0 0 0.2 0.2 {}
T {VSS} -12 38 0 0 0.2 0.2 {}
T {@symname} -20 -8 0 0 0.3 0.3 {}
T {@name} -80 -84 0 0 0.2 0.2 {}

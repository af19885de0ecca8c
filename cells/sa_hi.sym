v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 0 120 0 {}
L 7 -40 -120 -40 -100 {}
L 7 40 -120 40 -100 {}
L 7 -40 100 -40 120 {}
L 7 40 100 40 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=BL dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=BLB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=SAE dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=SAED dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=Q dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VSTK dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=VMID dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VDD dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=VSS dir=inout}
T {BL} -94 -66 0 0 0.2 0.2 {}
T {BLB} -94 -26 0 0 0.2 0.2 {}
T {SAE} -94 14 0 0 0.2 0.2 {}
T {SAED} -94 54 0 0 0.2 0.2 {}
T {Q} 94 -6 0 1 0.2 0.2 {}
T {VSTK} -40 -94 0 0 0.2 0.2 {}
T {VDD} 40 -94 0 0 0.2 0.2 {}
T {VMID} -40 82 0 0 0.2 0.2 {}
T {VSS} 40 82 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -100 -124 0 0 0.2 0.2 {}

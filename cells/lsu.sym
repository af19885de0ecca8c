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
L 4 -80 120 80 120 {}
L 4 -80 0 -80 120 {}
L 4 80 0 80 120 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IN dir=in}
T {IN} -72 14 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out}
T {OUT} 72 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=OUTB dir=out}
T {OUTB} 72 34 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
T {VDD} -72 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {VSS} -72 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSTK dir=inout}
T {VSTK} -72 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VMID dir=inout}
T {VMID} -72 94 0 0 0.2 0.2 {}
T {@symname} -40 124 0 0 0.25 0.25 {}
T {@name} -40 -20 0 0 0.2 0.2 {}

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
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
T {IN} -55 -5 0 0 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=OUT dir=out}
T {OUT} 25 15 0 0 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=OUTB dir=out}
T {OUTB} 25 35 0 0 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=VDD dir=inout}
T {VDD} 25 55 0 0 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout}
T {VSS} 25 75 0 0 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=VSTK dir=inout}
T {VSTK} 25 95 0 0 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=VMID dir=inout}
T {VMID} 25 115 0 0 0.15 0.15 {}
T {@symname} -30 160 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.2 0.2 {}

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
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 7 -40 -100 -40 -80 {}
L 7 40 -100 40 -80 {}
L 7 -40 80 -40 100 {}
L 7 40 80 40 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTB dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=VSS dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=VSTK dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VMID dir=inout}
T {IN} -94 -6 0 0 0.2 0.2 {}
T {OUT} 94 -26 0 1 0.2 0.2 {}
T {OUTB} 94 14 0 1 0.2 0.2 {}
T {VDD} -54 -74 0 0 0.2 0.2 {}
T {VSTK} 26 -74 0 0 0.2 0.2 {}
T {VSS} -54 62 0 0 0.2 0.2 {}
T {VMID} 26 62 0 0 0.2 0.2 {}
T {@symname} -30 24 0 0 0.3 0.3 {}
T {@name} -100 -104 0 0 0.2 0.2 {}

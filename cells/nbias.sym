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
L 4 -80 60 80 60 {}
L 4 -80 0 -80 60 {}
L 4 80 0 80 60 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
T {VDD} -72 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {VSS} -72 34 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=IBIAS dir=out}
T {IBIAS} 72 14 0 1 0.2 0.2 {}
T {@symname} -40 64 0 0 0.25 0.25 {}
T {@name} -40 -20 0 0 0.2 0.2 {}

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
L 4 -80 240 80 240 {}
L 4 -80 0 -80 240 {}
L 4 80 0 80 240 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSTK dir=inout}
T {VSTK} -72 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VMID dir=inout}
T {VMID} -72 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {VSS} -72 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VDD dir=inout}
T {VDD} -72 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VREF dir=in}
T {VREF} -72 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=HBA dir=in}
T {HBA} -72 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=TIB0 dir=in}
T {TIB0} -72 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=TIB1 dir=in}
T {TIB1} -72 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=IBT dir=inout}
T {IBT} -72 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=IBB dir=inout}
T {IBB} -72 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=IBO dir=inout}
T {IBO} -72 214 0 0 0.2 0.2 {}
T {@symname} -40 244 0 0 0.25 0.25 {}
T {@name} -40 -20 0 0 0.2 0.2 {}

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
B 5 -42.5 -82.5 -37.5 -77.5 {name=VSTK dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VMID dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VREF dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SENSE dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=HBA dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TIB0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TIB1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=in}
T {VSTK} -46 -74 0 0 0.2 0.2 {}
T {VDD} 32 -74 0 0 0.2 0.2 {}
T {VSS} -8 58 0 0 0.2 0.2 {}
T {VMID} 92 -6 0 1 0.2 0.2 {}
T {VREF} -92 -66 0 0 0.2 0.2 {}
T {SENSE} -92 -46 0 0 0.2 0.2 {}
T {HBA} -92 -6 0 0 0.2 0.2 {}
T {TIB0} -92 14 0 0 0.2 0.2 {}
T {TIB1} -92 34 0 0 0.2 0.2 {}
T {IBIAS} -92 54 0 0 0.2 0.2 {}
T {@symname} -40 84 0 0 0.25 0.25 {}
T {@name} -40 -100 0 0 0.2 0.2 {}

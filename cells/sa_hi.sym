v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BL dir=in}
L 4 -100 -60 -80 -60 {}
T {BL} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BLB dir=in}
L 4 -100 -20 -80 -20 {}
T {BLB} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SAE dir=in}
L 4 -100 20 -80 20 {}
T {SAE} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=Q dir=out}
L 4 -100 60 -80 60 {}
T {Q} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VSTK dir=inout}
L 4 100 -60 80 -60 {}
T {VSTK} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VMID dir=inout}
L 4 100 -20 80 -20 {}
T {VMID} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 100 20 80 20 {}
T {VDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 100 60 80 60 {}
T {VSS} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 -120 0 0 0.2 0.2 {}

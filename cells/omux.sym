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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=Q0 dir=in}
T {Q0} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=Q1 dir=in}
T {Q1} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=SEL dir=in}
T {SEL} -55 35 0 0 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=Q dir=out}
T {Q} 25 55 0 0 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=VDD dir=inout}
T {VDD} 25 75 0 0 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
T {VSS} 25 95 0 0 0.15 0.15 {}
T {@symname} -30 140 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.2 0.2 {}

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
L 4 -80 180 80 180 {}
L 4 -80 0 -80 180 {}
L 4 80 0 80 180 {}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
T {EN} -72 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WE dir=in}
T {WE} -72 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=A3 dir=in}
T {A3} -72 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ACC dir=in}
T {ACC} -72 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=TSAE0 dir=in}
T {TSAE0} -72 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TSAE1 dir=in}
T {TSAE1} -72 114 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=WLE0 dir=out}
T {WLE0} 72 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=WLE1 dir=out}
T {WLE1} 72 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=PRE0_N dir=out}
T {PRE0_N} 72 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=PRE1_N dir=out}
T {PRE1_N} 72 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=DEN0 dir=out}
T {DEN0} 72 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=DEN1 dir=out}
T {DEN1} 72 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=SAE0 dir=out}
T {SAE0} 72 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=SAE1 dir=out}
T {SAE1} 72 154 0 1 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VDD dir=inout}
T {VDD} -72 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
T {VSS} -72 154 0 0 0.2 0.2 {}
T {@symname} -40 184 0 0 0.25 0.25 {}
T {@name} -40 -20 0 0 0.2 0.2 {}

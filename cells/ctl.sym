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
L 4 -60 320 60 320 {}
L 4 -60 -20 -60 320 {}
L 4 60 -20 60 320 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=EN dir=in}
T {EN} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=WE dir=in}
T {WE} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=A3 dir=in}
T {A3} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=ACC dir=in}
T {ACC} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=TSAE0 dir=in}
T {TSAE0} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=TSAE1 dir=in}
T {TSAE1} -55 95 0 0 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=WLE0 dir=out}
T {WLE0} 25 115 0 0 0.15 0.15 {}
B 5 57.5 137.5 62.5 142.5 {name=WLE1 dir=out}
T {WLE1} 25 135 0 0 0.15 0.15 {}
B 5 57.5 157.5 62.5 162.5 {name=PRE0_N dir=out}
T {PRE0_N} 25 155 0 0 0.15 0.15 {}
B 5 57.5 177.5 62.5 182.5 {name=PRE1_N dir=out}
T {PRE1_N} 25 175 0 0 0.15 0.15 {}
B 5 57.5 197.5 62.5 202.5 {name=DEN0 dir=out}
T {DEN0} 25 195 0 0 0.15 0.15 {}
B 5 57.5 217.5 62.5 222.5 {name=DEN1 dir=out}
T {DEN1} 25 215 0 0 0.15 0.15 {}
B 5 57.5 237.5 62.5 242.5 {name=SAE0 dir=out}
T {SAE0} 25 235 0 0 0.15 0.15 {}
B 5 57.5 257.5 62.5 262.5 {name=SAE1 dir=out}
T {SAE1} 25 255 0 0 0.15 0.15 {}
B 5 57.5 277.5 62.5 282.5 {name=VDD dir=inout}
T {VDD} 25 275 0 0 0.15 0.15 {}
B 5 57.5 297.5 62.5 302.5 {name=VSS dir=inout}
T {VSS} 25 295 0 0 0.15 0.15 {}
T {@symname} -30 340 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.2 0.2 {}

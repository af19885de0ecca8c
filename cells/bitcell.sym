v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VHI dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VLO dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=NB dir=inout}
B 5 57.5 37.5 62.5 42.5 {name=PB dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=BL dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=BLB dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=WL dir=in}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} -30 -100 0 0 0.2 0.2 {}

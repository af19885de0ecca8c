v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nbias.sch  leakage-tracking sleep bias, no resistor} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -360 0 0 {name=p3 lab=IBT}
C {opin.sym} -600 -340 0 0 {name=p4 lab=IBB}
C {opin.sym} -600 -320 0 0 {name=p5 lab=IBO}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPSUM W=0.42 L=2 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PSUM}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=PSUM}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {sums floor and replica current} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 320 -300 0 0 {name=MNAT W=1 L=8 nf=1 mult=8
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l5 lab=PSUM}
C {lab_pin.sym} 300 -300 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 340 -270 0 0 {name=l7 lab=FLOOR}
C {lab_pin.sym} 340 -300 0 0 {name=l8 lab=VSS}
T {native, gate below source, floor} 360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MPOFF W=0.42 L=4 nf=1 mult=8
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l9 lab=FLOOR}
C {lab_pin.sym} 620 -300 0 0 {name=l10 lab=FLOOR}
C {lab_pin.sym} 660 -270 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 660 -300 0 0 {name=l12 lab=FLOOR}
T {zero-Vgs leaker sets native source} 680 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -300 0 0 {name=MNREP W=0.63 L=0.15 nf=1 mult=64
ad="'0.63*0.29'" pd="'2*(0.63+0.29)'" as="'0.63*0.29'" ps="'2*(0.63+0.29)'"
nrd="'0.29/0.63'" nrs="'0.29/0.63'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 0 {name=l13 lab=PSUM}
C {lab_pin.sym} 940 -300 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 980 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 -300 0 0 {name=l16 lab=VSS}
T {cell pull-down replicas, off} 1000 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MPCOPY W=0.42 L=2 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 -300 0 0 {name=l18 lab=PSUM}
C {lab_pin.sym} 1300 -270 0 0 {name=l19 lab=NSUM}
C {lab_pin.sym} 1300 -300 0 0 {name=l20 lab=VDD}
T {1:1 copy into thick-oxide mirror} 1320 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MNSUM W=0.42 L=4 nf=1 mult=2
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l21 lab=NSUM}
C {lab_pin.sym} 1580 -300 0 0 {name=l22 lab=NSUM}
C {lab_pin.sym} 1620 -270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 -300 0 0 {name=l24 lab=VSS}
T {mirror master, outputs at half} 1640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -40 0 0 {name=MNIBT W=0.42 L=4 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l25 lab=IBT}
C {lab_pin.sym} -20 -40 0 0 {name=l26 lab=NSUM}
C {lab_pin.sym} 20 -10 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 -40 0 0 {name=l28 lab=VSS}
T {sink, drain up to VSTK} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -40 0 0 {name=MNIBB W=0.42 L=4 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -70 0 0 {name=l29 lab=IBB}
C {lab_pin.sym} 300 -40 0 0 {name=l30 lab=NSUM}
C {lab_pin.sym} 340 -10 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 340 -40 0 0 {name=l32 lab=VSS}
T {sink, holder lower shifter} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -40 0 0 {name=MNIBO W=0.42 L=4 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -70 0 0 {name=l33 lab=IBO}
C {lab_pin.sym} 620 -40 0 0 {name=l34 lab=NSUM}
C {lab_pin.sym} 660 -10 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 660 -40 0 0 {name=l36 lab=VSS}
T {sink, holder servo tail} 680 -110 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsu.sch  level shifter 0..VDD to VMID..VSTK} -200 -460 0 0 0.4 0.4 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -380 -380 0 0 {name=p2 lab=OUT}
C {opin.sym} -380 -360 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -380 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -380 -320 0 0 {name=p5 lab=VSS}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VSTK}
C {iopin.sym} -380 -280 0 0 {name=p7 lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=INB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {complement for the DCVS pair} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -200 0 0 {name=MPI W=1.0 L=0.15 nf=1 mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -230 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 400 -200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 440 -170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 440 -200 0 0 {name=l8 lab=VDD}
T {complement for the DCVS pair} 480 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -200 0 0 {name=MNA W=8.0 L=0.5 nf=1 mult=1
ad="'8.0*0.29'" pd="'2*(8.0+0.29)'" as="'8.0*0.29'" ps="'2*(8.0+0.29)'"
nrd="'0.29/8.0'" nrs="'0.29/8.0'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 820 -200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 860 -170 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 -200 0 0 {name=l12 lab=VSS}
T {overpowers the PMOS at VDD 1.62 V, VSTK 3.6 V} 900 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -200 0 0 {name=MNB W=8.0 L=0.5 nf=1 mult=1
ad="'8.0*0.29'" pd="'2*(8.0+0.29)'" as="'8.0*0.29'" ps="'2*(8.0+0.29)'"
nrd="'0.29/8.0'" nrs="'0.29/8.0'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 0 {name=l13 lab=X}
C {lab_pin.sym} 1240 -200 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1280 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 -200 0 0 {name=l16 lab=VSS}
T {overpowers the PMOS at VDD 1.62 V, VSTK 3.6 V} 1320 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPA W=2.0 L=0.5 nf=1 mult=1
ad="'2.0*0.29'" pd="'2*(2.0+0.29)'" as="'2.0*0.29'" ps="'2*(2.0+0.29)'"
nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=XB}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VSTK}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VSTK}
T {weak latch pull-up} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MPB W=2.0 L=0.5 nf=1 mult=1
ad="'2.0*0.29'" pd="'2*(2.0+0.29)'" as="'2.0*0.29'" ps="'2*(2.0+0.29)'"
nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l21 lab=X}
C {lab_pin.sym} 400 0 0 0 {name=l22 lab=XB}
C {lab_pin.sym} 440 30 0 0 {name=l23 lab=VSTK}
C {lab_pin.sym} 440 0 0 0 {name=l24 lab=VSTK}
T {weak latch pull-up} 480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MNOA W=6.0 L=0.5 nf=1 mult=1
ad="'6.0*0.29'" pd="'2*(6.0+0.29)'" as="'6.0*0.29'" ps="'2*(6.0+0.29)'"
nrd="'0.29/6.0'" nrs="'0.29/6.0'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 860 30 0 0 {name=l27 lab=VMID}
C {lab_pin.sym} 860 0 0 0 {name=l28 lab=VMID}
T {thick gate sees 0..VSTK, drives 0.3 pF} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MPOA W=4.0 L=0.5 nf=1 mult=1
ad="'4.0*0.29'" pd="'2*(4.0+0.29)'" as="'4.0*0.29'" ps="'2*(4.0+0.29)'"
nrd="'0.29/4.0'" nrs="'0.29/4.0'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1240 0 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 1280 30 0 0 {name=l31 lab=VSTK}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=VSTK}
T {thick gate sees 0..VSTK, drives 0.3 pF} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNOB W=6.0 L=0.5 nf=1 mult=1
ad="'6.0*0.29'" pd="'2*(6.0+0.29)'" as="'6.0*0.29'" ps="'2*(6.0+0.29)'"
nrd="'0.29/6.0'" nrs="'0.29/6.0'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=OUTB}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=X}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VMID}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VMID}
T {thick gate sees 0..VSTK, drives 0.3 pF} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 200 0 0 {name=MPOB W=4.0 L=0.5 nf=1 mult=1
ad="'4.0*0.29'" pd="'2*(4.0+0.29)'" as="'4.0*0.29'" ps="'2*(4.0+0.29)'"
nrd="'0.29/4.0'" nrs="'0.29/4.0'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 400 200 0 0 {name=l38 lab=X}
C {lab_pin.sym} 440 230 0 0 {name=l39 lab=VSTK}
C {lab_pin.sym} 440 200 0 0 {name=l40 lab=VSTK}
T {thick gate sees 0..VSTK, drives 0.3 pF} 480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MKA W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=OUTB}
C {lab_pin.sym} 860 230 0 0 {name=l43 lab=VMID}
C {lab_pin.sym} 860 200 0 0 {name=l44 lab=VMID}
T {keeper, pulls down in sleep where the thick NMOS is weak} 900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MKB W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l45 lab=OUTB}
C {lab_pin.sym} 1240 200 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 1280 230 0 0 {name=l47 lab=VMID}
C {lab_pin.sym} 1280 200 0 0 {name=l48 lab=VMID}
T {keeper, weak against the thick PMOS} 1320 190 0 0 0.2 0.2 {}

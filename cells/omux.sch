v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {omux.sch  2:1 read data multiplexer} -200 -460 0 0 0.4 0.4 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=Q0}
C {ipin.sym} -380 -380 0 0 {name=p2 lab=Q1}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=SEL}
C {opin.sym} -380 -340 0 0 {name=p4 lab=Q}
C {iopin.sym} -380 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=SELB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {inverter pull-down} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -200 0 0 {name=MPS W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -230 0 0 {name=l5 lab=SELB}
C {lab_pin.sym} 400 -200 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 440 -170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 440 -200 0 0 {name=l8 lab=VDD}
T {inverter pull-up, 2x for mobility} 480 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MNAa W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l9 lab=QA}
C {lab_pin.sym} 820 -200 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 860 -170 0 0 {name=l11 lab=A_s1}
C {lab_pin.sym} 860 -200 0 0 {name=l12 lab=VSS}
T {series of 2, widened} 900 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=MNAb W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 0 {name=l13 lab=A_s1}
C {lab_pin.sym} 1240 -200 0 0 {name=l14 lab=Q0}
C {lab_pin.sym} 1280 -170 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 -200 0 0 {name=l16 lab=VSS}
T {series of 2, widened} 1320 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPAa W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=QA}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VDD}
T {parallel pull-up} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPAb W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l21 lab=QA}
C {lab_pin.sym} 400 0 0 0 {name=l22 lab=Q0}
C {lab_pin.sym} 440 30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l24 lab=VDD}
T {parallel pull-up} 480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNBa W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=SELB}
C {lab_pin.sym} 860 30 0 0 {name=l27 lab=B_s1}
C {lab_pin.sym} 860 0 0 0 {name=l28 lab=VSS}
T {series of 2, widened} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNBb W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l29 lab=B_s1}
C {lab_pin.sym} 1240 0 0 0 {name=l30 lab=Q1}
C {lab_pin.sym} 1280 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=VSS}
T {series of 2, widened} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPBa W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=QB}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=SELB}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {parallel pull-up} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MPBb W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 400 200 0 0 {name=l38 lab=Q1}
C {lab_pin.sym} 440 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 440 200 0 0 {name=l40 lab=VDD}
T {parallel pull-up} 480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MNQa W=1.0 L=0.15 nf=1 mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=QA}
C {lab_pin.sym} 860 230 0 0 {name=l43 lab=Q_s1}
C {lab_pin.sym} 860 200 0 0 {name=l44 lab=VSS}
T {one flip-flop input and 10 fF} 900 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MNQb W=1.0 L=0.15 nf=1 mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l45 lab=Q_s1}
C {lab_pin.sym} 1240 200 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1280 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l48 lab=VSS}
T {one flip-flop input and 10 fF} 1320 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPQa W=1.0 L=0.15 nf=1 mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=Q}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=QA}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VDD}
T {parallel pull-up} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MPQb W=1.0 L=0.15 nf=1 mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l53 lab=Q}
C {lab_pin.sym} 400 400 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 440 430 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 440 400 0 0 {name=l56 lab=VDD}
T {parallel pull-up} 480 390 0 0 0.2 0.2 {}

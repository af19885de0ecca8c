v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wld_hi.sch  upper row gate and word-line driver} -200 -460 0 0 0.4 0.4 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=S0}
C {ipin.sym} -380 -380 0 0 {name=p2 lab=S1}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=S2}
C {ipin.sym} -380 -340 0 0 {name=p4 lab=WLE}
C {opin.sym} -380 -320 0 0 {name=p5 lab=WL}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VHI}
C {iopin.sym} -380 -280 0 0 {name=p7 lab=VLO}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNDa W=1.68 L=0.15 nf=1 mult=1
ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'"
nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=WLB}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=S0}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=D_s1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VLO}
T {series of 4, 4x the output NMOS gate load} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MNDb W=1.68 L=0.15 nf=1 mult=1
ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'"
nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -230 0 0 {name=l5 lab=D_s1}
C {lab_pin.sym} 400 -200 0 0 {name=l6 lab=S1}
C {lab_pin.sym} 440 -170 0 0 {name=l7 lab=D_s2}
C {lab_pin.sym} 440 -200 0 0 {name=l8 lab=VLO}
T {series of 4, 4x the output NMOS gate load} 480 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MNDc W=1.68 L=0.15 nf=1 mult=1
ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'"
nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l9 lab=D_s2}
C {lab_pin.sym} 820 -200 0 0 {name=l10 lab=S2}
C {lab_pin.sym} 860 -170 0 0 {name=l11 lab=D_s3}
C {lab_pin.sym} 860 -200 0 0 {name=l12 lab=VLO}
T {series of 4, 4x the output NMOS gate load} 900 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=MNDd W=1.68 L=0.15 nf=1 mult=1
ad="'1.68*0.29'" pd="'2*(1.68+0.29)'" as="'1.68*0.29'" ps="'2*(1.68+0.29)'"
nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -230 0 0 {name=l13 lab=D_s3}
C {lab_pin.sym} 1240 -200 0 0 {name=l14 lab=WLE}
C {lab_pin.sym} 1280 -170 0 0 {name=l15 lab=VLO}
C {lab_pin.sym} 1280 -200 0 0 {name=l16 lab=VLO}
T {series of 4, 4x the output NMOS gate load} 1320 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPDa W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=WLB}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=S0}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VHI}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VHI}
T {parallel pull-up} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPDb W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l21 lab=WLB}
C {lab_pin.sym} 400 0 0 0 {name=l22 lab=S1}
C {lab_pin.sym} 440 30 0 0 {name=l23 lab=VHI}
C {lab_pin.sym} 440 0 0 0 {name=l24 lab=VHI}
T {parallel pull-up} 480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPDc W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l25 lab=WLB}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=S2}
C {lab_pin.sym} 860 30 0 0 {name=l27 lab=VHI}
C {lab_pin.sym} 860 0 0 0 {name=l28 lab=VHI}
T {parallel pull-up} 900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPDd W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l29 lab=WLB}
C {lab_pin.sym} 1240 0 0 0 {name=l30 lab=WLE}
C {lab_pin.sym} 1280 30 0 0 {name=l31 lab=VHI}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=VHI}
T {parallel pull-up} 1320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNW W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" pd="'2*(1.5+0.29)'" as="'1.5*0.29'" ps="'2*(1.5+0.29)'"
nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=WL}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=WLB}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VLO}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VLO}
T {16 access gates plus 30 fF in 0.1 ns} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MPW W=3.0 L=0.15 nf=1 mult=1
ad="'3.0*0.29'" pd="'2*(3.0+0.29)'" as="'3.0*0.29'" ps="'2*(3.0+0.29)'"
nrd="'0.29/3.0'" nrs="'0.29/3.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l37 lab=WL}
C {lab_pin.sym} 400 200 0 0 {name=l38 lab=WLB}
C {lab_pin.sym} 440 230 0 0 {name=l39 lab=VHI}
C {lab_pin.sym} 440 200 0 0 {name=l40 lab=VHI}
T {16 access gates plus 30 fF in 0.1 ns} 480 190 0 0 0.2 0.2 {}

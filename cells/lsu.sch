v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsu  level shifter from 0..VDD to VMID..VSTK} -80 -680 0 0 0.6 0.6 {}
T {input inverter, VDD} -80 -580 0 0 0.35 0.35 {}
T {DCVS stage, 0..VSTK} 420 -580 0 0 0.35 0.35 {}
T {output inverters and keepers, VMID..VSTK} 900 -580 0 0 0.35 0.35 {}
T {input inverter 0.5/1.0,
complement for the
DCVS pair} 150 -250 0 0 0.2 0.2 {}
T {MPA, MPB 2/0.5,
weak latch pull-up} 520 -290 0 0 0.2 0.2 {}
T {MNA, MNB 8/0.5 overpower
the latch at VDD 1.62 V
with VSTK at 3.6 V} 530 150 0 0 0.2 0.2 {}
T {thick output inverters 6/4 um:
gates see 0..VSTK, and each
drives up to 0.3 pF} 1030 -340 0 0 0.2 0.2 {}
T {MKA, MKB 0.42/0.3 keepers
finish the pull-down in
sleep, weak against the
thick PMOS} 1110 60 0 0 0.2 0.2 {}
C {ipin.sym} -80 -150 0 0 {name=p1 lab=IN}
C {opin.sym} 1200 -250 0 0 {name=p2 lab=OUT}
C {opin.sym} 1540 -200 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -80 -480 0 1 {name=p4 lab=VDD}
C {iopin.sym} -80 240 0 1 {name=p5 lab=VSS}
C {iopin.sym} 1540 -480 0 0 {name=p6 lab=VSTK}
C {iopin.sym} 1540 240 0 0 {name=p7 lab=VMID}
N -80 -480 160 -480 {lab=VDD}
N -80 240 740 240 {lab=VSS}
N 440 -480 1540 -480 {lab=VSTK}
N 980 240 1540 240 {lab=VMID}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPI W=1.0 L=0.15 nf=1 mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 -430 120 -480 {lab=VDD}
N 120 -400 140 -400 {lab=VDD}
N 140 -400 140 -480 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 130 120 240 {lab=VSS}
N 120 100 140 100 {lab=VSS}
N 140 100 140 240 {lab=VSS}
N 80 -400 60 -400 {lab=IN}
N 60 -400 60 100 {lab=IN}
N 60 100 80 100 {lab=IN}
N -80 -150 60 -150 {lab=IN}
N 120 -370 120 70 {lab=INB}
N 120 20 420 20 {lab=INB}
N 420 20 420 100 {lab=INB}
N 420 100 440 100 {lab=INB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 1 {name=MPB W=2.0 L=0.5 nf=1 mult=1
ad="'2.0*0.29'" pd="'2*(2.0+0.29)'" as="'2.0*0.29'" ps="'2*(2.0+0.29)'"
nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 480 -430 480 -480 {lab=VSTK}
N 480 -400 460 -400 {lab=VSTK}
N 460 -400 460 -480 {lab=VSTK}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -400 0 0 {name=MPA W=2.0 L=0.5 nf=1 mult=1
ad="'2.0*0.29'" pd="'2*(2.0+0.29)'" as="'2.0*0.29'" ps="'2*(2.0+0.29)'"
nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 720 -430 720 -480 {lab=VSTK}
N 720 -400 740 -400 {lab=VSTK}
N 740 -400 740 -480 {lab=VSTK}
N 520 -400 540 -400 {lab=XB}
N 540 -400 540 -330 {lab=XB}
N 540 -330 720 -330 {lab=XB}
N 680 -400 660 -400 {lab=X}
N 660 -400 660 -310 {lab=X}
N 660 -310 480 -310 {lab=X}
N 480 -370 480 70 {lab=X}
N 720 -370 720 70 {lab=XB}
N 480 -200 440 -200 {lab=X}
C {lab_pin.sym} 440 -200 0 0 {name=l1 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 100 0 0 {name=MNB W=8.0 L=0.5 nf=1 mult=1
ad="'8.0*0.29'" pd="'2*(8.0+0.29)'" as="'8.0*0.29'" ps="'2*(8.0+0.29)'"
nrd="'0.29/8.0'" nrs="'0.29/8.0'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 480 130 480 240 {lab=VSS}
N 480 100 500 100 {lab=VSS}
N 500 100 500 240 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 100 0 1 {name=MNA W=8.0 L=0.5 nf=1 mult=1
ad="'8.0*0.29'" pd="'2*(8.0+0.29)'" as="'8.0*0.29'" ps="'2*(8.0+0.29)'"
nrd="'0.29/8.0'" nrs="'0.29/8.0'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 720 130 720 240 {lab=VSS}
N 720 100 700 100 {lab=VSS}
N 700 100 700 240 {lab=VSS}
N 760 100 780 100 {lab=IN}
C {lab_pin.sym} 780 100 0 1 {name=l2 sig_type=std_logic lab=IN}
N 720 -100 940 -100 {lab=XB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -400 0 0 {name=MPOA W=4.0 L=0.5 nf=1 mult=1
ad="'4.0*0.29'" pd="'2*(4.0+0.29)'" as="'4.0*0.29'" ps="'2*(4.0+0.29)'"
nrd="'0.29/4.0'" nrs="'0.29/4.0'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1000 -430 1000 -480 {lab=VSTK}
N 1000 -400 1020 -400 {lab=VSTK}
N 1020 -400 1020 -480 {lab=VSTK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 100 0 0 {name=MNOA W=6.0 L=0.5 nf=1 mult=1
ad="'6.0*0.29'" pd="'2*(6.0+0.29)'" as="'6.0*0.29'" ps="'2*(6.0+0.29)'"
nrd="'0.29/6.0'" nrs="'0.29/6.0'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1000 130 1000 240 {lab=VMID}
N 1000 100 1020 100 {lab=VMID}
N 1020 100 1020 240 {lab=VMID}
N 960 -400 940 -400 {lab=XB}
N 940 -400 940 100 {lab=XB}
N 940 100 960 100 {lab=XB}
N 1000 -370 1000 70 {lab=OUT}
N 1000 -250 1200 -250 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 1 {name=MKA W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1100 30 1100 240 {lab=VMID}
N 1100 0 1080 0 {lab=VMID}
N 1080 0 1080 240 {lab=VMID}
N 1100 -30 1100 -60 {lab=OUT}
N 1100 -60 1000 -60 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MKB W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 30 1300 240 {lab=VMID}
N 1300 0 1320 0 {lab=VMID}
N 1320 0 1320 240 {lab=VMID}
N 1300 -30 1300 -60 {lab=OUTB}
N 1300 -60 1440 -60 {lab=OUTB}
N 1140 0 1160 0 {lab=OUTB}
N 1160 0 1160 -90 {lab=OUTB}
N 1160 -90 1440 -90 {lab=OUTB}
N 1260 0 1240 0 {lab=OUT}
N 1240 0 1240 -120 {lab=OUT}
N 1240 -120 1000 -120 {lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -400 0 0 {name=MPOB W=4.0 L=0.5 nf=1 mult=1
ad="'4.0*0.29'" pd="'2*(4.0+0.29)'" as="'4.0*0.29'" ps="'2*(4.0+0.29)'"
nrd="'0.29/4.0'" nrs="'0.29/4.0'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1440 -430 1440 -480 {lab=VSTK}
N 1440 -400 1460 -400 {lab=VSTK}
N 1460 -400 1460 -480 {lab=VSTK}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 100 0 0 {name=MNOB W=6.0 L=0.5 nf=1 mult=1
ad="'6.0*0.29'" pd="'2*(6.0+0.29)'" as="'6.0*0.29'" ps="'2*(6.0+0.29)'"
nrd="'0.29/6.0'" nrs="'0.29/6.0'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1440 130 1440 240 {lab=VMID}
N 1440 100 1460 100 {lab=VMID}
N 1460 100 1460 240 {lab=VMID}
N 1400 -400 1380 -400 {lab=X}
N 1380 -400 1380 100 {lab=X}
N 1380 100 1400 100 {lab=X}
N 1380 -250 1360 -250 {lab=X}
C {lab_pin.sym} 1360 -250 0 0 {name=l3 sig_type=std_logic lab=X}
N 1440 -370 1440 70 {lab=OUTB}
N 1440 -200 1540 -200 {lab=OUTB}


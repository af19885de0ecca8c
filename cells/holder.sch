v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {holder.sch  class-AB mid-rail holder with VMID servo} -1400 -760 0 0 0.4 0.4 {}
T {The servo compares VMID (SENSE) with VREF and sets the string current through MPSET against the fixed sink MNSINK; HBA adds an active copy of both.} -1400 -710 0 0 0.25 0.25 {}
T {MEET integrates the difference on CSTR, the dominant pole; CMID outside gives the second pole above crossover.} -1400 -680 0 0 0.25 0.25 {}
C {iopin.sym} -1400 -620 0 0 {name=p1 lab=VSTK}
C {iopin.sym} -1400 -590 0 0 {name=p2 lab=VDD}
C {iopin.sym} -1400 640 0 0 {name=p3 lab=VSS}
N -1400 -620 -1340 -620 {}
C {lab_pin.sym} -1340 -620 0 1 {name=l4 lab=VSTK}
N -1400 -590 -1340 -590 {}
C {lab_pin.sym} -1340 -590 0 1 {name=l5 lab=VDD}
N -1400 640 -1340 640 {}
C {lab_pin.sym} -1340 640 0 1 {name=l6 lab=VSS}
N -860 420 -340 420 {}
C {ipin.sym} -1400 -250 0 0 {name=p7 lab=HBA}
C {ipin.sym} -1400 20 0 0 {name=p8 lab=TIB0}
C {ipin.sym} -1400 370 0 0 {name=p9 lab=TIB1}
C {ipin.sym} -860 420 0 0 {name=p10 lab=IBIAS}
C {ipin.sym} -200 0 0 0 {name=p11 lab=VREF}
C {ipin.sym} -200 80 0 0 {name=p12 lab=SENSE}
C {opin.sym} 1760 0 0 1 {name=p13 lab=VMID}
N -1400 -250 -1340 -250 {}
C {lab_pin.sym} -1340 -250 0 1 {name=l14 lab=HBA}
N -1400 20 -1340 20 {}
C {lab_pin.sym} -1340 20 0 1 {name=l15 lab=TIB0}
N -1400 370 -1340 370 {}
C {lab_pin.sym} -1340 370 0 1 {name=l16 lab=TIB1}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -300 0 0 {name=MPINV W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -200 0 0 {name=MNINV W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -330 0 0 {name=l17 lab=VDD}
N -1180 -300 -1160 -300 {}
C {lab_pin.sym} -1160 -300 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -1180 -170 0 0 {name=l19 lab=VSS}
N -1180 -200 -1160 -200 {}
C {lab_pin.sym} -1160 -200 0 1 {name=l20 lab=VSS}
N -1180 -270 -1180 -250 {}
N -1180 -250 -1180 -230 {}
N -1180 -250 -1140 -250 {}
C {lab_pin.sym} -1140 -250 0 1 {name=l21 lab=HBAB}
N -1220 -300 -1240 -300 {}
N -1240 -300 -1240 -250 {}
N -1240 -250 -1240 -200 {}
N -1240 -200 -1220 -200 {}
N -1240 -250 -1260 -250 {}
C {lab_pin.sym} -1260 -250 0 0 {name=l22 lab=HBA}
T {HBA inverter, long for low leakage} -1160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -50 0 0 {name=MPN0A W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1080 -50 0 0 {name=MPN0B W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1140 50 0 0 {name=MNN0A W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1140 150 0 0 {name=MNN0B W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -80 0 0 {name=l23 lab=VDD}
N -1180 -50 -1160 -50 {}
C {lab_pin.sym} -1160 -50 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -1060 -80 0 0 {name=l25 lab=VDD}
N -1060 -50 -1040 -50 {}
C {lab_pin.sym} -1040 -50 0 1 {name=l26 lab=VDD}
N -1180 -20 -1120 -20 {}
N -1120 -20 -1060 -20 {}
N -1120 -20 -1120 20 {}
N -1060 -20 -1020 -20 {}
C {lab_pin.sym} -1020 -20 0 1 {name=l27 lab=EN0B}
N -1120 80 -1120 120 {}
N -1120 50 -1100 50 {}
C {lab_pin.sym} -1100 50 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} -1120 180 0 0 {name=l29 lab=VSS}
N -1120 150 -1100 150 {}
C {lab_pin.sym} -1100 150 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -1220 -50 0 0 {name=l31 lab=HBA}
C {lab_pin.sym} -1160 50 0 0 {name=l32 lab=HBA}
C {lab_pin.sym} -1100 -50 0 0 {name=l33 lab=TIB0}
C {lab_pin.sym} -1160 150 0 0 {name=l34 lab=TIB0}
T {trim gate, EN0B low when HBA and TIB0} -1000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 300 0 0 {name=MPN1A W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1080 300 0 0 {name=MPN1B W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1140 400 0 0 {name=MNN1A W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1140 500 0 0 {name=MNN1B W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 270 0 0 {name=l35 lab=VDD}
N -1180 300 -1160 300 {}
C {lab_pin.sym} -1160 300 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} -1060 270 0 0 {name=l37 lab=VDD}
N -1060 300 -1040 300 {}
C {lab_pin.sym} -1040 300 0 1 {name=l38 lab=VDD}
N -1180 330 -1120 330 {}
N -1120 330 -1060 330 {}
N -1120 330 -1120 370 {}
N -1060 330 -1020 330 {}
C {lab_pin.sym} -1020 330 0 1 {name=l39 lab=EN1B}
N -1120 430 -1120 470 {}
N -1120 400 -1100 400 {}
C {lab_pin.sym} -1100 400 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -1120 530 0 0 {name=l41 lab=VSS}
N -1120 500 -1100 500 {}
C {lab_pin.sym} -1100 500 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -1220 300 0 0 {name=l43 lab=HBA}
C {lab_pin.sym} -1160 400 0 0 {name=l44 lab=HBA}
C {lab_pin.sym} -1100 300 0 0 {name=l45 lab=TIB1}
C {lab_pin.sym} -1160 500 0 0 {name=l46 lab=TIB1}
T {trim gate, EN1B low when HBA and TIB1} -1000 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -100 0 0 {name=MPLEG0A W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 0 0 0 {name=MPLEG0B W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -130 0 0 {name=l47 lab=VDD}
N -680 -100 -660 -100 {}
C {lab_pin.sym} -660 -100 0 1 {name=l48 lab=VDD}
N -680 0 -660 0 {}
C {lab_pin.sym} -660 0 0 1 {name=l49 lab=VDD}
N -680 -70 -680 -30 {}
N -720 -100 -740 -100 {}
N -740 -100 -740 0 {}
N -740 0 -720 0 {}
C {lab_pin.sym} -740 0 0 0 {name=l50 lab=HBAB}
N -680 30 -680 170 {}
T {base leg, about 0.7 uA at VDD 1.8 V} -780 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=MPLEG1A W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -600 0 0 0 {name=MPLEG1B W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l51 lab=VDD}
N -580 -100 -560 -100 {}
C {lab_pin.sym} -560 -100 0 1 {name=l52 lab=VDD}
N -580 0 -560 0 {}
C {lab_pin.sym} -560 0 0 1 {name=l53 lab=VDD}
N -580 -70 -580 -30 {}
N -620 -100 -640 -100 {}
N -640 -100 -640 0 {}
N -640 0 -620 0 {}
C {lab_pin.sym} -640 0 0 0 {name=l54 lab=EN0B}
N -580 30 -580 170 {}
T {TIB0 leg, one unit} -680 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MPLEG2A W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MPLEG2B W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -130 0 0 {name=l55 lab=VDD}
N -480 -100 -460 -100 {}
C {lab_pin.sym} -460 -100 0 1 {name=l56 lab=VDD}
N -480 0 -460 0 {}
C {lab_pin.sym} -460 0 0 1 {name=l57 lab=VDD}
N -480 -70 -480 -30 {}
N -520 -100 -540 -100 {}
N -540 -100 -540 0 {}
N -540 0 -520 0 {}
C {lab_pin.sym} -540 0 0 0 {name=l58 lab=EN1B}
N -480 30 -480 170 {}
T {TIB1 leg, two units} -580 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=MPLEG3A W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MPLEG3B W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l59 lab=VDD}
N -380 -100 -360 -100 {}
C {lab_pin.sym} -360 -100 0 1 {name=l60 lab=VDD}
N -380 0 -360 0 {}
C {lab_pin.sym} -360 0 0 1 {name=l61 lab=VDD}
N -380 -70 -380 -30 {}
N -420 -100 -440 -100 {}
N -440 -100 -440 0 {}
N -440 0 -420 0 {}
C {lab_pin.sym} -440 0 0 0 {name=l62 lab=EN1B}
N -380 30 -380 170 {}
T {0.42/8 twice in series: off in sleep at fA, on from VDD in active; two units at TIB 01 set the active loop crossover and the read recovery} -760 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MNBIASA W=2 L=4 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 170 -580 170 {}
N -580 170 -480 170 {}
N -480 170 -380 170 {}
N -380 170 -340 170 {}
N -340 170 -280 170 {}
N -320 200 -340 200 {}
N -340 200 -340 170 {}
C {lab_pin.sym} -280 230 0 0 {name=l63 lab=VSS}
N -280 200 -260 200 {}
C {lab_pin.sym} -260 200 0 1 {name=l64 lab=VSS}
T {active master: the legs in active, held at VSS by MNOFFA in sleep} -420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNREF W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MNMID W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -200 0 -20 0 {}
N -200 80 200 80 {}
N 200 80 200 0 {}
N 200 0 220 0 {}
N 20 0 20 30 {}
N 260 0 260 30 {}
N 20 30 120 30 {}
N 120 30 220 30 {}
N 220 30 260 30 {}
T {servo pair 8/8, body on TAIL: its offset is the offset of VMID} -60 -60 0 0 0.2 0.2 {}
T {thin oxide: Vds stays near VSTK/2 - 0.5 V, and it works at VREF 0.81 V} -60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MNTAIL1 W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MNTAIL2 W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 120 120 30 {}
N 220 120 220 30 {}
C {lab_pin.sym} 80 150 0 0 {name=l65 lab=IBIAS}
C {lab_pin.sym} 120 180 0 0 {name=l66 lab=VSS}
N 120 150 140 150 {}
C {lab_pin.sym} 140 150 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 180 150 0 0 {name=l68 lab=IBIAS}
C {lab_pin.sym} 220 180 0 0 {name=l69 lab=VSS}
N 220 150 240 150 {}
C {lab_pin.sym} 240 150 0 1 {name=l70 lab=VSS}
T {tail, two units: twice the string current} 60 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPSA W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MPSB W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l71 lab=VSTK}
N 20 -200 40 -200 {}
C {lab_pin.sym} 40 -200 0 1 {name=l72 lab=VSTK}
C {lab_pin.sym} 260 -230 0 0 {name=l73 lab=VSTK}
N 260 -200 280 -200 {}
C {lab_pin.sym} 280 -200 0 1 {name=l74 lab=VSTK}
N -20 -200 -40 -200 {}
N -40 -200 -40 -170 {}
N -40 -170 20 -170 {}
N 220 -200 200 -200 {}
N 200 -200 200 -170 {}
N 200 -170 260 -170 {}
N 20 -170 20 -120 {}
N 20 -120 20 -30 {}
N 260 -170 260 -30 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=MPSET W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l75 lab=VSTK}
N 500 -200 520 -200 {}
C {lab_pin.sym} 520 -200 0 1 {name=l76 lab=VSTK}
N 20 -120 440 -120 {}
N 440 -120 440 -200 {}
N 440 -200 460 -200 {}
T {mirror 8/8, matched to MPSA; MPSB keeps the pair drains equal} -60 -280 0 0 0.2 0.2 {}
T {MPSET sets the string current} 500 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MNSHIFT W=4 L=0.5 nf=1 mult=1
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -170 500 -170 {}
N 500 -170 720 -170 {}
N 720 -170 720 -90 {}
N 680 -60 660 -60 {}
N 660 -60 660 -90 {}
N 660 -90 720 -90 {}
N 720 -60 720 -30 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 60 0 0 {name=MPSHIFT W=2 L=0.5 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -30 720 30 {}
N 720 30 720 60 {}
N 680 60 660 60 {}
N 660 60 660 90 {}
N 660 90 720 90 {}
T {NMOS shifter, one tenth of MNOUT} 740 -100 0 0 0.2 0.2 {}
T {standard-Vt PMOS shifter, one tenth of MPOUT} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 60 0 0 {name=MPSHIFTA W=2 L=0.5 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 720 30 900 30 {}
N 900 30 900 60 {}
N 900 90 720 90 {}
T {lvt shifter, one tenth of MPOUTA, gate off at VDD in sleep} 920 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MNSINK W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 90 720 130 {}
N 720 130 720 190 {}
C {lab_pin.sym} 680 220 0 0 {name=l77 lab=IBIAS}
C {lab_pin.sym} 720 250 0 0 {name=l78 lab=VSS}
N 720 220 740 220 {}
C {lab_pin.sym} 740 220 0 1 {name=l79 lab=VSS}
T {sleep sink, one unit of IBIAS} 600 270 0 0 0.2 0.2 {}
N 720 -170 1000 -170 {}
N 1000 -170 1100 -170 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 70 0 0 {name=MNPASS W=1 L=0.5 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 70 0 0 {name=MPPASS W=1 L=0.5 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 100 1020 130 {}
N 1140 100 1140 130 {}
N 720 130 940 130 {}
N 940 130 1020 130 {}
N 1020 130 1140 130 {}
N 1140 130 1360 130 {}
N 1020 70 1040 70 {}
C {lab_pin.sym} 1040 70 0 1 {name=l82 lab=VSS}
N 1140 70 1160 70 {}
C {lab_pin.sym} 1160 70 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 980 70 0 0 {name=l84 lab=HBA}
C {lab_pin.sym} 1100 70 0 0 {name=l85 lab=HBAB}
N 1020 40 1140 40 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -20 0 0 {name=MPOFF W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 0 {name=l86 lab=VDD}
N 1280 -20 1300 -20 {}
C {lab_pin.sym} 1300 -20 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1240 -20 0 0 {name=l88 lab=HBA}
N 1140 40 1280 40 {}
N 1280 10 1280 40 {}
N 1020 40 820 40 {}
N 820 40 820 60 {}
N 820 60 860 60 {}
T {transmission gate joins GPA to GP in active} 960 170 0 0 0.2 0.2 {}
T {MPOFF holds GPA at VDD (= VSTK) in sleep} 1180 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNOUT W=8 L=0.5 nf=1 mult=5
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l89 lab=VSTK}
N 1420 -100 1420 -70 {}
N 1100 -170 1360 -170 {}
N 1360 -170 1360 -100 {}
N 1360 -100 1380 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPOUT W=4 L=0.5 nf=1 mult=5
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1360 130 1360 100 {}
N 1360 100 1380 100 {}
C {lab_pin.sym} 1420 130 0 0 {name=l90 lab=VSS}
N 1420 70 1420 100 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 100 0 0 {name=MPOUTA W=4 L=0.5 nf=1 mult=5
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1280 40 1520 40 {}
N 1520 40 1520 100 {}
N 1520 100 1560 100 {}
C {lab_pin.sym} 1600 130 0 0 {name=l91 lab=VSS}
N 1600 70 1600 100 {}
N 1420 -70 1420 0 {}
N 1420 0 1420 70 {}
N 1420 0 1600 0 {}
N 1600 0 1600 70 {}
N 1600 0 1760 0 {}
T {NMOS output 40 um: 10x MNSHIFT, Vgs low enough for VSTK = VDD} 1440 -160 0 0 0.2 0.2 {}
T {sleep PMOS output 20 um: fA at zero Vsg} 1440 150 0 0 0.2 0.2 {}
T {active lvt output 20 um: uA at Vsg 0.6 V} 1600 170 0 0 0.2 0.2 {}
T {every output and shifter has its body at its own source} 1440 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -170 0 1 {name=l92 lab=GN}
C {lab_pin.sym} 720 130 0 0 {name=l93 lab=GP}
C {lab_pin.sym} 1280 40 0 1 {name=l94 lab=GPA}
C {lab_pin.sym} 720 30 0 0 {name=l95 lab=MEET}
C {lab_pin.sym} -380 170 0 1 {name=l101 lab=IBA}
N -280 170 -60 170 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 200 0 0 {name=MNOFFA W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 200 0 0 {name=l102 lab=HBAB}
C {lab_pin.sym} -60 230 0 0 {name=l103 lab=VSS}
N -60 200 -40 200 {}
C {lab_pin.sym} -40 200 0 1 {name=l104 lab=VSS}
T {cuts every active copy at once when HBA falls} -140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 450 0 0 {name=MNBIAS W=8 L=8 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -340 420 -280 420 {}
N -320 450 -340 450 {}
N -340 450 -340 420 {}
C {lab_pin.sym} -280 480 0 0 {name=l105 lab=VSS}
N -280 450 -260 450 {}
C {lab_pin.sym} -260 450 0 1 {name=l106 lab=VSS}
T {sleep master, one unit: nbias only, so it never leaves its sleep level} -560 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MNREFA W=2 L=4 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 620 0 0 {name=MNMIDA W=2 L=4 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l107 lab=VREF}
N 220 620 200 620 {}
N 200 620 200 700 {}
C {lab_pin.sym} 200 700 0 0 {name=l108 lab=SENSE}
N 20 620 20 650 {}
N 260 620 260 650 {}
N 20 650 120 650 {}
N 120 650 220 650 {}
N 220 650 260 650 {}
T {active pair 2/4: small gates, so its tail stopping kicks VREF by a few mV} -60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 770 0 0 {name=MNTAILA1 W=2 L=4 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 770 0 0 {name=MNTAILA2 W=2 L=4 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 740 120 650 {}
N 220 740 220 650 {}
C {lab_pin.sym} 80 770 0 0 {name=l109 lab=IBA}
C {lab_pin.sym} 120 800 0 0 {name=l110 lab=VSS}
N 120 770 140 770 {}
C {lab_pin.sym} 140 770 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 180 770 0 0 {name=l112 lab=IBA}
C {lab_pin.sym} 220 800 0 0 {name=l113 lab=VSS}
N 220 770 240 770 {}
C {lab_pin.sym} 240 770 0 1 {name=l114 lab=VSS}
T {active tail, two units of IBA; active mirrors 2/4 and 4/4: small gates, so IBA and the mirror settle within 200 ns of HBA} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPSAA W=4 L=4 nf=1 mult=1
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 420 0 0 {name=MPSBA W=4 L=4 nf=1 mult=1
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 360 20 390 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 330 0 0 {name=MPSWB W=2 L=0.5 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l115 lab=VSTK}
N 20 330 40 330 {}
C {lab_pin.sym} 40 330 0 1 {name=l250 lab=VSTK}
C {lab_pin.sym} -20 330 0 0 {name=l251 lab=VSS}
T {always on: MPSWA's drop at half its current, so MPSETA mirrors 2:1} 60 345 0 0 0.2 0.2 {}
N 20 420 40 420 {}
C {lab_pin.sym} 40 420 0 1 {name=l116 lab=VSTK}
C {lab_pin.sym} 260 390 0 0 {name=l117 lab=VSTK}
N 260 420 280 420 {}
C {lab_pin.sym} 280 420 0 1 {name=l118 lab=VSTK}
N -20 420 -40 420 {}
N -40 420 -40 450 {}
N -40 450 20 450 {}
N 220 420 200 420 {}
N 200 420 200 450 {}
N 200 450 260 450 {}
N 20 450 20 500 {}
N 20 500 20 590 {}
N 260 450 260 590 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 420 0 0 {name=MPSETA W=4 L=4 nf=1 mult=2
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 420 520 420 {}
C {lab_pin.sym} 520 420 0 1 {name=l119 lab=VSTK}
N 20 500 440 500 {}
N 440 500 440 420 {}
N 440 420 460 420 {}
N 500 360 500 390 {}
C {lab_pin.sym} 500 450 0 1 {name=l120 lab=GN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 330 0 0 {name=MPSWA W=2 L=0.5 nf=1 mult=2
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l121 lab=VSTK}
N 500 330 520 330 {}
C {lab_pin.sym} 520 330 0 1 {name=l122 lab=VSTK}
C {lab_pin.sym} 460 330 0 0 {name=l123 lab=HBAB}
T {thick switch: HBAB = VDD = VSTK in sleep cuts MPSETA} 540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 220 0 0 {name=MNSINKA W=2 L=4 nf=1 mult=2
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 190 940 130 {}
C {lab_pin.sym} 900 220 0 0 {name=l124 lab=IBA}
C {lab_pin.sym} 940 250 0 0 {name=l125 lab=VSS}
N 940 220 960 220 {}
C {lab_pin.sym} 960 220 0 1 {name=l126 lab=VSS}
T {active sink, two units of IBA: twice the string current, so the output's gm and the loop are twice as fast} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=CSTRH model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 60 0 0 {name=CSTRL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l127 lab=VSTK}
C {lab_pin.sym} 560 90 0 0 {name=l128 lab=VSS}
N 560 30 720 30 {}
T {CSTR 2 x 1 pF on MEET, split so MEET follows VSTK/2} 330 -90 0 0 0.2 0.2 {}
T {the dominant pole: the shifters set GN and GP from MEET at once,} 330 130 0 0 0.2 0.2 {}
T {so a bias step between states does not move VMID} 330 150 0 0 0.2 0.2 {}

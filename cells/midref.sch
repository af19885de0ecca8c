v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {midref.sch  VSTK/2 reference, matched PMOS diodes} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VSTK}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {opin.sym} -600 -360 0 0 {name=p3 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MTOP W=0.42 L=16 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VSTK}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSTK}
T {long channel, picoamp divider, own well} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=MBOT W=0.42 L=16 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} 300 -300 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 340 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 -300 0 0 {name=l8 lab=VREF}
T {matched to MTOP, well on VREF} 360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -300 0 0 {name=CTOP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 0 {name=l9 lab=VSTK}
C {lab_pin.sym} 640 -270 0 0 {name=l10 lab=VREF}
T {0.5 pF, swamps gate load on VREF} 680 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=CBOT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 960 -270 0 0 {name=l12 lab=VSS}
T {equal to CTOP, VREF tracks rail steps} 1000 -370 0 0 0.2 0.2 {}

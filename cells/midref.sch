v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {midref  VSTK/2 reference from matched PMOS diode stacks} -200 -2240 0 0 0.6 0.6 {}
T {upper diode, gates on VREF, well on VSTK} -200 -2120 0 0 0.35 0.35 {}
T {lower diode, gates on VSS, well on VREF} -200 2040 0 0 0.35 0.35 {}
T {rail-step divider} 760 -2120 0 0 0.35 0.35 {}
T {MTOP1 to MTOP24, pfet_01v8_hvt 0.42/20
in series: one diode of L 480 um,
29 pA at 1.8 V. Standard-Vt pfet_01v8
at L 16 um drew 3.5 nA, and the kit's
models stop at L 20 um, so the length
is made by the stack} 200 -1860 0 0 0.2 0.2 {}
T {MBOT1 to MBOT24, matched to the
upper diode, each half with its well
on its own top end, so VREF = VSTK/2} 200 60 0 0 0.2 0.2 {}
T {CTOP 16x16 MIM, 0.5 pF, swamps
the gate load on VREF} 920 -150 0 0 0.2 0.2 {}
T {CBOT equal to CTOP, so VREF
follows VSTK steps by division while
the divider carries only tens of pA} 920 70 0 0 0.2 0.2 {}
C {iopin.sym} -200 -1960 0 1 {name=p1 lab=VSTK}
C {iopin.sym} -200 1960 0 1 {name=p2 lab=VSS}
C {opin.sym} 1000 0 0 0 {name=p3 lab=VREF}
N -200 -1960 800 -1960 {}
N -200 1960 800 1960 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1880 0 0 {name=MTOP1 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1880 -40 -1880 {}
N 20 -1880 60 -1880 {}
N 20 -1850 20 -1830 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1800 0 0 {name=MTOP2 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1800 -40 -1800 {}
N 20 -1800 60 -1800 {}
N 20 -1770 20 -1750 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1720 0 0 {name=MTOP3 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1720 -40 -1720 {}
N 20 -1720 60 -1720 {}
N 20 -1690 20 -1670 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1640 0 0 {name=MTOP4 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1640 -40 -1640 {}
N 20 -1640 60 -1640 {}
N 20 -1610 20 -1590 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1560 0 0 {name=MTOP5 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1560 -40 -1560 {}
N 20 -1560 60 -1560 {}
N 20 -1530 20 -1510 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1480 0 0 {name=MTOP6 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1480 -40 -1480 {}
N 20 -1480 60 -1480 {}
N 20 -1450 20 -1430 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1400 0 0 {name=MTOP7 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1400 -40 -1400 {}
N 20 -1400 60 -1400 {}
N 20 -1370 20 -1350 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1320 0 0 {name=MTOP8 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1320 -40 -1320 {}
N 20 -1320 60 -1320 {}
N 20 -1290 20 -1270 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1240 0 0 {name=MTOP9 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1240 -40 -1240 {}
N 20 -1240 60 -1240 {}
N 20 -1210 20 -1190 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1160 0 0 {name=MTOP10 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1160 -40 -1160 {}
N 20 -1160 60 -1160 {}
N 20 -1130 20 -1110 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1080 0 0 {name=MTOP11 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1080 -40 -1080 {}
N 20 -1080 60 -1080 {}
N 20 -1050 20 -1030 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -1000 0 0 {name=MTOP12 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -1000 -40 -1000 {}
N 20 -1000 60 -1000 {}
N 20 -970 20 -950 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -920 0 0 {name=MTOP13 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -920 -40 -920 {}
N 20 -920 60 -920 {}
N 20 -890 20 -870 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -840 0 0 {name=MTOP14 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -840 -40 -840 {}
N 20 -840 60 -840 {}
N 20 -810 20 -790 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -760 0 0 {name=MTOP15 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -760 -40 -760 {}
N 20 -760 60 -760 {}
N 20 -730 20 -710 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -680 0 0 {name=MTOP16 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -680 -40 -680 {}
N 20 -680 60 -680 {}
N 20 -650 20 -630 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -600 0 0 {name=MTOP17 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -600 -40 -600 {}
N 20 -600 60 -600 {}
N 20 -570 20 -550 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -520 0 0 {name=MTOP18 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -520 -40 -520 {}
N 20 -520 60 -520 {}
N 20 -490 20 -470 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -440 0 0 {name=MTOP19 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -440 -40 -440 {}
N 20 -440 60 -440 {}
N 20 -410 20 -390 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -360 0 0 {name=MTOP20 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -360 -40 -360 {}
N 20 -360 60 -360 {}
N 20 -330 20 -310 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -280 0 0 {name=MTOP21 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -280 -40 -280 {}
N 20 -280 60 -280 {}
N 20 -250 20 -230 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=MTOP22 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -200 -40 -200 {}
N 20 -200 60 -200 {}
N 20 -170 20 -150 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -120 0 0 {name=MTOP23 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -120 -40 -120 {}
N 20 -120 60 -120 {}
N 20 -90 20 -70 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MTOP24 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 -40 -40 -40 {}
N 20 -40 60 -40 {}
N 20 -1910 20 -1960 {}
N 60 -1960 60 -40 {}
N -40 -1880 -40 0 {}
N -40 0 20 0 {}
N 20 -10 20 0 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 40 0 0 {name=MBOT1 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 40 -40 40 {}
N 20 40 60 40 {}
N 20 70 20 90 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 120 0 0 {name=MBOT2 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 120 -40 120 {}
N 20 120 60 120 {}
N 20 150 20 170 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MBOT3 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 200 -40 200 {}
N 20 200 60 200 {}
N 20 230 20 250 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 280 0 0 {name=MBOT4 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 280 -40 280 {}
N 20 280 60 280 {}
N 20 310 20 330 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 360 0 0 {name=MBOT5 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 360 -40 360 {}
N 20 360 60 360 {}
N 20 390 20 410 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 440 0 0 {name=MBOT6 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 440 -40 440 {}
N 20 440 60 440 {}
N 20 470 20 490 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 520 0 0 {name=MBOT7 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 520 -40 520 {}
N 20 520 60 520 {}
N 20 550 20 570 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MBOT8 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 600 -40 600 {}
N 20 600 60 600 {}
N 20 630 20 650 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 680 0 0 {name=MBOT9 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 680 -40 680 {}
N 20 680 60 680 {}
N 20 710 20 730 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 760 0 0 {name=MBOT10 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 760 -40 760 {}
N 20 760 60 760 {}
N 20 790 20 810 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 840 0 0 {name=MBOT11 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 840 -40 840 {}
N 20 840 60 840 {}
N 20 870 20 890 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 920 0 0 {name=MBOT12 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 920 -40 920 {}
N 20 920 60 920 {}
N 20 950 20 970 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1000 0 0 {name=MBOT13 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1000 -40 1000 {}
N 20 1000 60 1000 {}
N 20 1030 20 1050 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1080 0 0 {name=MBOT14 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1080 -40 1080 {}
N 20 1080 60 1080 {}
N 20 1110 20 1130 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1160 0 0 {name=MBOT15 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1160 -40 1160 {}
N 20 1160 60 1160 {}
N 20 1190 20 1210 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1240 0 0 {name=MBOT16 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1240 -40 1240 {}
N 20 1240 60 1240 {}
N 20 1270 20 1290 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1320 0 0 {name=MBOT17 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1320 -40 1320 {}
N 20 1320 60 1320 {}
N 20 1350 20 1370 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1400 0 0 {name=MBOT18 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1400 -40 1400 {}
N 20 1400 60 1400 {}
N 20 1430 20 1450 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1480 0 0 {name=MBOT19 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1480 -40 1480 {}
N 20 1480 60 1480 {}
N 20 1510 20 1530 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1560 0 0 {name=MBOT20 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1560 -40 1560 {}
N 20 1560 60 1560 {}
N 20 1590 20 1610 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1640 0 0 {name=MBOT21 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1640 -40 1640 {}
N 20 1640 60 1640 {}
N 20 1670 20 1690 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1720 0 0 {name=MBOT22 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1720 -40 1720 {}
N 20 1720 60 1720 {}
N 20 1750 20 1770 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1800 0 0 {name=MBOT23 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1800 -40 1800 {}
N 20 1800 60 1800 {}
N 20 1830 20 1850 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1880 0 0 {name=MBOT24 W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -20 1880 -40 1880 {}
N 20 1880 60 1880 {}
N 20 0 20 10 {}
N 20 1910 20 1960 {}
N 60 0 60 1880 {}
N -40 40 -40 1960 {}
N 20 0 60 0 {}
N 60 0 800 0 {}
N 800 0 1000 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CTOP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 800 -130 800 -1960 {}
N 800 -70 800 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CBOT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 800 70 800 0 {}
N 800 130 800 1960 {}

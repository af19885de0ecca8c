v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nbias  leakage-tracking sleep bias without resistors} -200 -640 0 0 0.6 0.6 {}
T {floor and replica leakage into the sum diode} -200 -520 0 0 0.35 0.35 {}
T {copy to the holder} 500 -520 0 0 0.35 0.35 {}
T {MPSUM 0.42/2 x5 sums floor
and replicas, 15:1 to the copy} -70 -350 0 1 0.2 0.2 {}
T {MNFLOOR1 to MNFLOOR24, nfet_05v0_nvt 1/8
at zero Vgs. 24 natives in series set the floor,
about 1/24 of 0.55 nA, with a spread of about 7
from slow_cold to tt. One native under a PMOS
diode gave femtoamps once the diode's body
was tied to its own source} -70 100 0 1 0.2 0.2 {}
T {MNREP 0.63/0.15 x64, cell
pull-down replicas held off, so
the bias follows the array
leakage at fast and hot corners} 320 -60 0 0 0.2 0.2 {}
T {MPCOPY1 to MPCOPY3 0.42/2,
three in series, one fifteenth
of the sum} 700 -330 0 0 0.2 0.2 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 1760 0 1 {name=p2 lab=VSS}
C {opin.sym} 800 -40 0 0 {name=p3 lab=IBIAS}
N -200 -400 620 -400 {}
N -200 1760 260 1760 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MPSUM W=0.42 L=2 nf=1 mult=5
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -350 20 -400 {}
N 20 -320 60 -320 {}
N 60 -320 60 -400 {}
N -20 -320 -40 -320 {}
N -40 -320 -40 -260 {}
N -40 -260 20 -260 {}
N 20 -290 20 -260 {}
N 20 -260 20 -240 {}
N 20 -240 260 -240 {}
N 260 -240 520 -240 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 -160 0 0 {name=MNFLOOR1 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 -160 -40 -160 {}
N 20 -160 60 -160 {}
N 20 -130 20 -110 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 -80 0 0 {name=MNFLOOR2 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 -80 -40 -80 {}
N 20 -80 60 -80 {}
N 20 -50 20 -30 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=MNFLOOR3 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 0 -40 0 {}
N 20 0 60 0 {}
N 20 30 20 50 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 80 0 0 {name=MNFLOOR4 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 80 -40 80 {}
N 20 80 60 80 {}
N 20 110 20 130 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 160 0 0 {name=MNFLOOR5 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 160 -40 160 {}
N 20 160 60 160 {}
N 20 190 20 210 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 240 0 0 {name=MNFLOOR6 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 240 -40 240 {}
N 20 240 60 240 {}
N 20 270 20 290 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 320 0 0 {name=MNFLOOR7 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 320 -40 320 {}
N 20 320 60 320 {}
N 20 350 20 370 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 400 0 0 {name=MNFLOOR8 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 400 -40 400 {}
N 20 400 60 400 {}
N 20 430 20 450 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 480 0 0 {name=MNFLOOR9 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 480 -40 480 {}
N 20 480 60 480 {}
N 20 510 20 530 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 560 0 0 {name=MNFLOOR10 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 560 -40 560 {}
N 20 560 60 560 {}
N 20 590 20 610 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 640 0 0 {name=MNFLOOR11 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 640 -40 640 {}
N 20 640 60 640 {}
N 20 670 20 690 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 720 0 0 {name=MNFLOOR12 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 720 -40 720 {}
N 20 720 60 720 {}
N 20 750 20 770 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 800 0 0 {name=MNFLOOR13 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 800 -40 800 {}
N 20 800 60 800 {}
N 20 830 20 850 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 880 0 0 {name=MNFLOOR14 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 880 -40 880 {}
N 20 880 60 880 {}
N 20 910 20 930 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 960 0 0 {name=MNFLOOR15 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 960 -40 960 {}
N 20 960 60 960 {}
N 20 990 20 1010 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1040 0 0 {name=MNFLOOR16 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1040 -40 1040 {}
N 20 1040 60 1040 {}
N 20 1070 20 1090 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1120 0 0 {name=MNFLOOR17 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1120 -40 1120 {}
N 20 1120 60 1120 {}
N 20 1150 20 1170 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1200 0 0 {name=MNFLOOR18 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1200 -40 1200 {}
N 20 1200 60 1200 {}
N 20 1230 20 1250 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1280 0 0 {name=MNFLOOR19 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1280 -40 1280 {}
N 20 1280 60 1280 {}
N 20 1310 20 1330 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1360 0 0 {name=MNFLOOR20 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1360 -40 1360 {}
N 20 1360 60 1360 {}
N 20 1390 20 1410 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1440 0 0 {name=MNFLOOR21 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1440 -40 1440 {}
N 20 1440 60 1440 {}
N 20 1470 20 1490 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1520 0 0 {name=MNFLOOR22 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1520 -40 1520 {}
N 20 1520 60 1520 {}
N 20 1550 20 1570 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1600 0 0 {name=MNFLOOR23 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1600 -40 1600 {}
N 20 1600 60 1600 {}
N 20 1630 20 1650 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 1680 0 0 {name=MNFLOOR24 W=1 L=8 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N -20 1680 -40 1680 {}
N 20 1680 60 1680 {}
N 20 -240 20 -190 {}
N 20 1710 20 1760 {}
N -40 -160 -40 1760 {}
N 60 -160 60 1760 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=MNREP W=0.63 L=0.15 nf=1 mult=64
ad="'0.63*0.29'" pd="'2*(0.63+0.29)'" as="'0.63*0.29'" ps="'2*(0.63+0.29)'"
nrd="'0.29/0.63'" nrs="'0.29/0.63'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 -190 260 -240 {}
N 220 -160 200 -160 {}
N 200 -160 200 -100 {}
N 200 -100 260 -100 {}
N 260 -130 260 -100 {}
N 260 -160 290 -160 {}
N 290 -160 290 -100 {}
N 290 -100 260 -100 {}
N 260 -100 260 1760 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MPCOPY1 W=0.42 L=2 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 -300 520 -300 {}
N 580 -300 620 -300 {}
N 580 -270 580 -250 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -220 0 0 {name=MPCOPY2 W=0.42 L=2 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 -220 520 -220 {}
N 580 -220 620 -220 {}
N 580 -190 580 -170 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -140 0 0 {name=MPCOPY3 W=0.42 L=2 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 540 -140 520 -140 {}
N 580 -140 620 -140 {}
N 580 -330 580 -400 {}
N 520 -300 520 -140 {}
N 620 -400 620 -140 {}
N 580 -110 580 -40 {}
N 580 -40 800 -40 {}

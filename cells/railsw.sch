v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {railsw  stack rail switch with body switch} -200 -760 0 0 0.6 0.6 {}
T {Turn-off is fast and turn-on slow, so a switch breaks before the other makes and VSTK slews in about 50 ns.} -200 -680 0 0 0.25 0.25 {}
T {VDD-absent detector} -200 -580 0 0 0.35 0.35 {}
T {MH gate shifter, 0..VMAX} 600 -580 0 0 0.35 0.35 {}
T {ML gate shifter, 0..VMAX} 2000 -580 0 0 0.35 0.35 {}
T {stack rail switches} 3400 -580 0 0 0.35 0.35 {}
T {body switch, VMAX the highest of VDDH, VSTK and VDD} 4200 -580 0 0 0.35 0.35 {}
T {VDDH good} 5700 -580 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -400 0 0 {name=MH W=10 L=0.5 nf=1 mult=10
ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'"
nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 -400 0 0 {name=ML W=10 L=0.5 nf=1 mult=10
ad="'10*0.29'" pd="'2*(10+0.29)'" as="'10*0.29'" ps="'2*(10+0.29)'"
nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 -400 0 0 {name=MPMAXH W=2 L=0.5 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 -400 0 0 {name=MPMAXHON W=2 L=0.5 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 -400 0 0 {name=MPMAXS W=2 L=0.5 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 -400 0 0 {name=MPMAXD W=2 L=0.5 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 -280 0 0 {name=MPMAXDS W=2 L=0.5 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -400 0 0 {name=MPNOVDD W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -280 0 0 {name=MPNOVDDS W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=MNNOVDD W=0.42 L=1 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 -50 0 0 {name=CMAX model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPINVH W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNINVH W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 100 0 1 {name=MNSETH W=1 L=0.5 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 100 0 0 {name=MNRSTH W=1 L=0.5 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -400 0 0 {name=MPHOLDBH W=0.42 L=1 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 1 {name=MPHOLDH W=0.42 L=1 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -40 0 0 {name=MNCLAMPH W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 -400 0 0 {name=MPOFFH W=4 L=0.5 nf=1 mult=1
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 100 0 0 {name=MNONH W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=MPINVL W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MNINVL W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 100 0 1 {name=MNSETL W=1 L=0.5 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2460 100 0 0 {name=MNRSTL W=1 L=0.5 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -400 0 0 {name=MPHOLDBL W=0.42 L=1 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -400 0 1 {name=MPHOLDL W=0.42 L=1 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 -40 0 0 {name=MNCLAMPL W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -400 0 0 {name=MPOFFL W=4 L=0.5 nf=1 mult=1
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 100 0 0 {name=MNONL W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5800 -400 0 0 {name=MPSENSE W=0.42 L=1 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 100 0 0 {name=MNSENSE W=0.42 L=20 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6100 -400 0 0 {name=MPOKB W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6100 100 0 0 {name=MNOKB W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -400 0 0 {name=MPOK W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6400 100 0 0 {name=MNOK W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 3400 -480 0 1 {name=p1 lab=VDDH}
C {iopin.sym} -200 -150 0 1 {name=p2 lab=VDD}
C {iopin.sym} -200 240 0 1 {name=p3 lab=VSS}
C {iopin.sym} 4000 -150 0 0 {name=p4 lab=VSTK}
C {iopin.sym} 5500 -150 0 0 {name=p5 lab=VMAX}
C {ipin.sym} 560 -150 0 0 {name=p6 lab=MHON}
C {ipin.sym} 1960 -150 0 0 {name=p7 lab=MLON}
C {opin.sym} 6560 -150 0 0 {name=p8 lab=VHOK}
N -200 240 6440 240 {}
N 0 -480 180 -480 {}
C {lab_pin.sym} 0 -480 0 0 {name=l1 lab=VMAX}
N 120 -430 120 -480 {}
N 120 -400 140 -400 {}
N 140 -400 140 -480 {}
N 120 -280 140 -280 {}
N 140 -280 140 -400 {}
N 120 -370 120 -310 {}
N 120 -250 120 -20 {}
N 120 -20 120 70 {}
N 120 -20 220 -20 {}
C {lab_pin.sym} 220 -20 0 1 {name=l2 lab=NOVDD}
N 120 130 120 240 {}
N 120 100 140 100 {}
N 140 100 140 240 {}
N 80 -400 60 -400 {}
N 80 -280 60 -280 {}
N 80 100 60 100 {}
N 60 -400 60 -150 {}
N 60 -150 60 100 {}
N -200 -150 60 -150 {}
T {MPNOVDD, MPNOVDDS 0.42/20,
weak pull-up, two in series
keep the load on VMAX small} 170 -230 0 0 0.2 0.2 {}
T {MNNOVDD 0.42/1, VDD
present pulls NOVDD low} 170 150 0 0 0.2 0.2 {}
N 620 -480 780 -480 {}
C {lab_pin.sym} 620 -480 0 0 {name=l3 lab=VDD}
N 720 -430 720 -480 {}
N 720 -400 740 -400 {}
N 740 -400 740 -480 {}
N 720 130 720 240 {}
N 720 100 740 100 {}
N 740 100 740 240 {}
N 680 -400 660 -400 {}
N 660 -400 660 -150 {}
N 660 -150 660 100 {}
N 660 100 680 100 {}
N 560 -150 660 -150 {}
N 720 -370 720 20 {}
N 720 20 720 70 {}
N 720 20 1020 20 {}
N 1020 20 1020 100 {}
N 1020 100 1040 100 {}
T {MPINVH, MNINVH 0.42/0.15,
input inverter} 750 -270 0 0 0.2 0.2 {}
N 1000 -480 1760 -480 {}
C {lab_pin.sym} 1000 -480 0 0 {name=l4 lab=VMAX}
N 1080 -430 1080 -480 {}
N 1080 -400 1060 -400 {}
N 1060 -400 1060 -480 {}
N 1080 130 1080 240 {}
N 1080 100 1100 100 {}
N 1100 100 1100 240 {}
N 1080 -370 1080 70 {}
N 1320 -430 1320 -480 {}
N 1320 -400 1340 -400 {}
N 1340 -400 1340 -480 {}
N 1320 130 1320 240 {}
N 1320 100 1300 100 {}
N 1300 100 1300 240 {}
N 1320 -370 1320 70 {}
N 1360 100 1380 100 {}
C {lab_pin.sym} 1380 100 0 1 {name=l5 lab=MHON}
N 1120 -400 1140 -400 {}
N 1140 -400 1140 -330 {}
N 1140 -330 1320 -330 {}
N 1280 -400 1260 -400 {}
N 1260 -400 1260 -310 {}
N 1260 -310 1080 -310 {}
T {MPHOLDH, MPHOLDBH
0.42/1, weak
cross-coupled load} 1100 -290 0 0 0.2 0.2 {}
T {MNSETH, MNRSTH
1/0.5, DCVS pull-
downs beat MPHOLD} 1120 150 0 0 0.2 0.2 {}
N 1080 -200 1500 -200 {}
N 1500 -200 1640 -200 {}
N 1500 -70 1500 -200 {}
N 1500 -10 1500 20 {}
N 1500 20 1500 240 {}
N 1500 -40 1520 -40 {}
N 1520 -40 1520 20 {}
N 1520 20 1500 20 {}
N 1460 -40 1440 -40 {}
C {lab_pin.sym} 1440 -40 0 0 {name=l6 lab=NOVDD}
T {MNCLAMPH 0.42/0.5
holds the switch
open without VDD} 1340 150 0 0 0.2 0.2 {}
N 1640 -400 1640 -200 {}
N 1640 -200 1640 100 {}
N 1660 -400 1640 -400 {}
N 1660 100 1640 100 {}
N 1700 -430 1700 -480 {}
N 1700 -400 1720 -400 {}
N 1720 -400 1720 -480 {}
N 1700 130 1700 240 {}
N 1700 100 1720 100 {}
N 1720 100 1720 240 {}
N 1700 -370 1700 -150 {}
N 1700 -150 1700 70 {}
N 1700 -150 1800 -150 {}
C {lab_pin.sym} 1800 -150 0 1 {name=l7 lab=GH}
T {MPOFFH 4/0.5,
strong, fast
turn-off} 1730 -330 0 0 0.2 0.2 {}
T {MNONH 0.42/8,
weak, slow turn-on
sets the VSTK slew} 1730 150 0 0 0.2 0.2 {}
N 2020 -480 2180 -480 {}
C {lab_pin.sym} 2020 -480 0 0 {name=l8 lab=VDD}
N 2120 -430 2120 -480 {}
N 2120 -400 2140 -400 {}
N 2140 -400 2140 -480 {}
N 2120 130 2120 240 {}
N 2120 100 2140 100 {}
N 2140 100 2140 240 {}
N 2080 -400 2060 -400 {}
N 2060 -400 2060 -150 {}
N 2060 -150 2060 100 {}
N 2060 100 2080 100 {}
N 1960 -150 2060 -150 {}
N 2120 -370 2120 20 {}
N 2120 20 2120 70 {}
N 2120 20 2420 20 {}
N 2420 20 2420 100 {}
N 2420 100 2440 100 {}
T {MPINVL, MNINVL 0.42/0.15,
input inverter} 2150 -270 0 0 0.2 0.2 {}
N 2400 -480 3160 -480 {}
C {lab_pin.sym} 2400 -480 0 0 {name=l9 lab=VMAX}
N 2480 -430 2480 -480 {}
N 2480 -400 2460 -400 {}
N 2460 -400 2460 -480 {}
N 2480 130 2480 240 {}
N 2480 100 2500 100 {}
N 2500 100 2500 240 {}
N 2480 -370 2480 70 {}
N 2720 -430 2720 -480 {}
N 2720 -400 2740 -400 {}
N 2740 -400 2740 -480 {}
N 2720 130 2720 240 {}
N 2720 100 2700 100 {}
N 2700 100 2700 240 {}
N 2720 -370 2720 70 {}
N 2760 100 2780 100 {}
C {lab_pin.sym} 2780 100 0 1 {name=l10 lab=MLON}
N 2520 -400 2540 -400 {}
N 2540 -400 2540 -330 {}
N 2540 -330 2720 -330 {}
N 2680 -400 2660 -400 {}
N 2660 -400 2660 -310 {}
N 2660 -310 2480 -310 {}
T {MPHOLDL, MPHOLDBL
0.42/1, weak
cross-coupled load} 2500 -290 0 0 0.2 0.2 {}
T {MNSETL, MNRSTL
1/0.5, DCVS pull-
downs beat MPHOLD} 2520 150 0 0 0.2 0.2 {}
N 2480 -200 2900 -200 {}
N 2900 -200 3040 -200 {}
N 2900 -70 2900 -200 {}
N 2900 -10 2900 20 {}
N 2900 20 2900 240 {}
N 2900 -40 2920 -40 {}
N 2920 -40 2920 20 {}
N 2920 20 2900 20 {}
N 2860 -40 2840 -40 {}
C {lab_pin.sym} 2840 -40 0 0 {name=l11 lab=NOVDD}
T {MNCLAMPL 0.42/0.5
holds the switch
open without VDD} 2740 150 0 0 0.2 0.2 {}
N 3040 -400 3040 -200 {}
N 3040 -200 3040 100 {}
N 3060 -400 3040 -400 {}
N 3060 100 3040 100 {}
N 3100 -430 3100 -480 {}
N 3100 -400 3120 -400 {}
N 3120 -400 3120 -480 {}
N 3100 130 3100 240 {}
N 3100 100 3120 100 {}
N 3120 100 3120 240 {}
N 3100 -370 3100 -150 {}
N 3100 -150 3100 70 {}
N 3100 -150 3200 -150 {}
C {lab_pin.sym} 3200 -150 0 1 {name=l12 lab=GL}
T {MPOFFL 4/0.5,
strong, fast
turn-off} 3130 -330 0 0 0.2 0.2 {}
T {MNONL 0.42/8,
weak, slow turn-on
sets the VSTK slew} 3130 150 0 0 0.2 0.2 {}
N 3400 -480 3600 -480 {}
N 3520 -430 3520 -480 {}
N 3480 -400 3460 -400 {}
C {lab_pin.sym} 3460 -400 0 0 {name=l13 lab=GH}
N 3520 -400 3560 -400 {}
N 3560 -400 3560 -320 {}
C {lab_pin.sym} 3560 -320 0 1 {name=l14 lab=VMAX}
N 3520 -370 3520 -150 {}
N 3720 -480 3900 -480 {}
C {lab_pin.sym} 3720 -480 0 0 {name=l15 lab=VDD}
N 3820 -430 3820 -480 {}
N 3780 -400 3760 -400 {}
C {lab_pin.sym} 3760 -400 0 0 {name=l16 lab=GL}
N 3820 -400 3860 -400 {}
N 3860 -400 3860 -320 {}
C {lab_pin.sym} 3860 -320 0 1 {name=l17 lab=VMAX}
N 3820 -370 3820 -150 {}
N 3520 -150 3820 -150 {}
N 3820 -150 4000 -150 {}
T {MH 10/0.5 x10, 100 um,
200 uA with little drop} 3460 -100 0 0 0.2 0.2 {}
T {ML as MH, from
the sleep supply} 3760 -100 0 0 0.2 0.2 {}
N 4200 -480 4700 -480 {}
C {lab_pin.sym} 4200 -480 0 0 {name=l18 lab=VDDH}
N 4320 -430 4320 -480 {}
N 4280 -400 4260 -400 {}
C {lab_pin.sym} 4260 -400 0 0 {name=l19 lab=GH}
N 4320 -370 4320 -300 {}
N 4320 -300 4320 -150 {}
N 4320 -400 4340 -400 {}
N 4340 -400 4340 -300 {}
N 4340 -300 4320 -300 {}
N 4620 -430 4620 -480 {}
N 4580 -400 4560 -400 {}
C {lab_pin.sym} 4560 -400 0 0 {name=l20 lab=VSTK}
N 4620 -370 4620 -300 {}
N 4620 -300 4620 -150 {}
N 4620 -400 4640 -400 {}
N 4640 -400 4640 -300 {}
N 4640 -300 4620 -300 {}
N 4920 -430 4920 -480 {}
N 4880 -400 4860 -400 {}
C {lab_pin.sym} 4860 -400 0 0 {name=l21 lab=VDDH}
N 4920 -370 4920 -300 {}
N 4920 -300 4920 -150 {}
N 4920 -400 4940 -400 {}
N 4940 -400 4940 -300 {}
N 4940 -300 4920 -300 {}
N 4820 -480 4980 -480 {}
C {lab_pin.sym} 4820 -480 0 0 {name=l22 lab=VSTK}
N 5120 -480 5280 -480 {}
C {lab_pin.sym} 5120 -480 0 0 {name=l23 lab=VDD}
N 5220 -430 5220 -480 {}
N 5180 -400 5160 -400 {}
C {lab_pin.sym} 5160 -400 0 0 {name=l24 lab=VDDH}
N 5220 -370 5220 -310 {}
N 5180 -280 5160 -280 {}
C {lab_pin.sym} 5160 -280 0 0 {name=l25 lab=VSTK}
N 5220 -400 5240 -400 {}
N 5240 -400 5240 -280 {}
N 5220 -280 5240 -280 {}
N 5240 -280 5240 -200 {}
N 5240 -200 5220 -200 {}
N 5220 -250 5220 -200 {}
N 5220 -200 5220 -150 {}
N 4320 -150 4620 -150 {}
N 4620 -150 4920 -150 {}
N 4920 -150 5220 -150 {}
N 5220 -150 5400 -150 {}
N 5400 -150 5500 -150 {}
N 5400 -80 5400 -150 {}
N 5400 -20 5400 240 {}
T {MPMAXHON 2/0.5 ties
VMAX to VDDH while MH
is on, so the detector's
pull-up cannot sag it} 4240 -110 0 0 0.2 0.2 {}
T {MPMAXH 2/0.5, VMAX
from VDDH when
it is highest} 4540 -110 0 0 0.2 0.2 {}
T {MPMAXS 2/0.5, VMAX
from VSTK when
it is highest} 4840 -110 0 0 0.2 0.2 {}
T {MPMAXD, MPMAXDS
2/0.5 in series,
VMAX from VDD at
power-up, off once
VSTK is up} 5140 -110 0 0 0.2 0.2 {}
T {CMAX 30x30 MIM,
1.8 pF, holds VMAX
while both switches
are off} 5520 -60 0 0 0.2 0.2 {}
N 5700 -480 5900 -480 {}
C {lab_pin.sym} 5700 -480 0 0 {name=l26 lab=VDDH}
N 5820 -430 5820 -480 {}
N 5820 -400 5860 -400 {}
N 5860 -400 5860 -320 {}
C {lab_pin.sym} 5860 -320 0 1 {name=l27 lab=VMAX}
N 5820 130 5820 240 {}
N 5820 100 5840 100 {}
N 5840 100 5840 240 {}
N 5780 -400 5760 -400 {}
N 5760 -400 5760 -150 {}
N 5760 -150 5760 100 {}
N 5760 100 5780 100 {}
N 5760 -150 5720 -150 {}
C {lab_pin.sym} 5720 -150 0 0 {name=l28 lab=VDD}
N 5820 -370 5820 -150 {}
N 5820 -150 5820 70 {}
N 5820 -150 6060 -150 {}
T {MPSENSE 0.42/1 on
above VDD + |Vtp|} 5840 -290 0 0 0.2 0.2 {}
T {MNSENSE 0.42/20,
weak sink sets
the trip point} 5850 150 0 0 0.2 0.2 {}
N 6020 -480 6560 -480 {}
C {lab_pin.sym} 6020 -480 0 0 {name=l29 lab=VDD}
N 6120 -430 6120 -480 {}
N 6120 -400 6140 -400 {}
N 6140 -400 6140 -480 {}
N 6120 130 6120 240 {}
N 6120 100 6140 100 {}
N 6140 100 6140 240 {}
N 6080 -400 6060 -400 {}
N 6060 -400 6060 -150 {}
N 6060 -150 6060 100 {}
N 6060 100 6080 100 {}
N 6120 -370 6120 -150 {}
N 6120 -150 6120 70 {}
N 6120 -150 6360 -150 {}
N 6420 -430 6420 -480 {}
N 6420 -400 6440 -400 {}
N 6440 -400 6440 -480 {}
N 6420 130 6420 240 {}
N 6420 100 6440 100 {}
N 6440 100 6440 240 {}
N 6380 -400 6360 -400 {}
N 6360 -400 6360 -150 {}
N 6360 -150 6360 100 {}
N 6360 100 6380 100 {}
N 6420 -370 6420 -150 {}
N 6420 -150 6420 70 {}
N 6420 -150 6560 -150 {}
T {MPOKB, MNOKB 0.42/0.5,
thick gates take
SENSE up to VDDH} 6150 -300 0 0 0.2 0.2 {}
T {MPOK, MNOK
0.42/0.15,
output inverter} 6450 -300 0 0 0.2 0.2 {}

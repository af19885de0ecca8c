v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_lo  lower-window StrongARM with set/reset latch on VDD} -120 -680 0 0 0.6 0.6 {}
T {StrongARM with NMOS inputs at the VMID common mode} -120 -580 0 0 0.35 0.35 {}
T {set/reset latch} 1160 -580 0 0 0.35 0.35 {}
T {MPRXL, MPRXR 0.5/0.15 reset
XL and XR while SAE is low} -50 -322 0 0 0.2 0.2 {}
T {MPRL, MPRR 0.5/0.15 reset
OUTN and OUTP} 720 -322 0 0 0.2 0.2 {}
T {latch 1/0.15, light
load on OUTN, OUTP} 400 -322 0 0 0.2 0.2 {}
T {input pair 2/0.3,
L 0.3 for offset} 440 -146 0 0 0.2 0.2 {}
T {tail 2/0.15 sets
the resolve current} 600 -30 0 0 0.2 0.2 {}
T {set NAND 1/0.15,
drives the output mux} 1280 -322 0 0 0.2 0.2 {}
T {reset NAND 0.5/0.15,
internal node only} 1720 -322 0 0 0.2 0.2 {}
C {ipin.sym} -120 -160 0 0 {name=p1 lab=BL}
C {ipin.sym} 780 -160 0 1 {name=p2 lab=BLB}
C {ipin.sym} -120 -40 0 0 {name=p3 lab=SAE}
C {opin.sym} 1360 -150 0 0 {name=p4 lab=Q}
C {iopin.sym} -120 -480 0 1 {name=p5 lab=VDD}
C {iopin.sym} -120 240 0 1 {name=p6 lab=VSS}
N -120 -480 2000 -480 {lab=VDD}
N -120 240 2000 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 -400 0 0 {name=MPRXL W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -60 -430 -60 -480 {lab=VDD}
N -60 -400 40 -400 {lab=VDD}
N 40 -400 40 -480 {lab=VDD}
N -100 -400 -120 -400 {lab=SAE}
C {lab_pin.sym} -120 -400 0 0 {name=l1 sig_type=std_logic lab=SAE}
N -60 -370 -60 -210 {lab=XL}
N -60 -210 340 -210 {lab=XL}
C {sky130_fd_pr/pfet_01v8.sym} 140 -400 0 0 {name=MPRL W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 160 -430 160 -480 {lab=VDD}
N 160 -400 250 -400 {lab=VDD}
N 250 -400 250 -480 {lab=VDD}
N 120 -400 100 -400 {lab=SAE}
C {lab_pin.sym} 100 -400 0 0 {name=l2 sig_type=std_logic lab=SAE}
N 160 -370 160 -340 {lab=OUTN}
N 160 -340 340 -340 {lab=OUTN}
C {lab_pin.sym} 160 -340 0 0 {name=l3 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 1 {name=MPXL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 340 -430 340 -480 {lab=VDD}
N 340 -400 250 -400 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPXR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -430 620 -480 {lab=VDD}
N 620 -400 710 -400 {lab=VDD}
N 710 -400 710 -480 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -400 0 1 {name=MPRR W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 -430 800 -480 {lab=VDD}
N 800 -400 710 -400 {lab=VDD}
N 840 -400 860 -400 {lab=SAE}
C {lab_pin.sym} 860 -400 0 1 {name=l4 sig_type=std_logic lab=SAE}
N 800 -370 800 -340 {lab=OUTP}
N 800 -340 620 -340 {lab=OUTP}
C {lab_pin.sym} 800 -340 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -400 0 1 {name=MPRXR W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -430 1020 -480 {lab=VDD}
N 1020 -400 920 -400 {lab=VDD}
N 920 -400 920 -480 {lab=VDD}
N 1060 -400 1080 -400 {lab=SAE}
C {lab_pin.sym} 1080 -400 0 1 {name=l6 sig_type=std_logic lab=SAE}
N 1020 -370 1020 -210 {lab=XR}
N 1020 -210 620 -210 {lab=XR}
C {sky130_fd_pr/nfet_01v8.sym} 360 -280 0 1 {name=MNXL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 -280 320 -280 {lab=VSS}
N 320 -280 320 -240 {lab=VSS}
C {lab_pin.sym} 320 -240 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MNXR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -280 640 -280 {lab=VSS}
N 640 -280 640 -240 {lab=VSS}
C {lab_pin.sym} 640 -240 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 340 -370 340 -310 {lab=OUTN}
N 620 -370 620 -310 {lab=OUTP}
N 380 -400 380 -280 {lab=OUTP}
N 580 -400 580 -280 {lab=OUTN}
N 340 -350 580 -350 {lab=OUTN}
N 380 -330 620 -330 {lab=OUTP}
N 340 -250 340 -190 {lab=XL}
N 620 -250 620 -190 {lab=XR}
C {sky130_fd_pr/nfet_01v8.sym} 320 -160 0 0 {name=MNIL W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 -160 360 -160 {lab=VSS}
N 360 -160 360 -120 {lab=VSS}
C {lab_pin.sym} 360 -120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 -160 0 1 {name=MNIR W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -160 600 -160 {lab=VSS}
N 600 -160 600 -120 {lab=VSS}
C {lab_pin.sym} 600 -120 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -120 -160 300 -160 {lab=BL}
N 660 -160 780 -160 {lab=BLB}
C {lab_pin.sym} -60 -210 0 0 {name=l32 sig_type=std_logic lab=XL}
C {lab_pin.sym} 1020 -210 0 1 {name=l33 sig_type=std_logic lab=XR}
C {lab_pin.sym} 340 -90 0 0 {name=l34 sig_type=std_logic lab=TAIL}
N 340 -130 340 -90 {lab=TAIL}
N 340 -90 620 -90 {lab=TAIL}
N 620 -90 620 -130 {lab=TAIL}
N 480 -90 480 -70 {lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 460 -40 0 0 {name=MNT W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 -40 580 -40 {lab=VSS}
N 580 -40 580 240 {lab=VSS}
N 480 -10 480 240 {lab=VSS}
N -120 -40 440 -40 {lab=SAE}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -400 0 0 {name=MPSA W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1260 -430 1260 -480 {lab=VDD}
N 1260 -400 1360 -400 {lab=VDD}
N 1360 -400 1360 -480 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -400 0 1 {name=MPSB W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1460 -430 1460 -480 {lab=VDD}
N 1460 -400 1360 -400 {lab=VDD}
N 1260 -370 1260 -30 {lab=Q}
N 1460 -370 1460 -340 {lab=Q}
N 1460 -340 1260 -340 {lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MNSA W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1260 0 1280 0 {lab=VSS}
N 1280 0 1280 -40 {lab=VSS}
C {lab_pin.sym} 1280 -40 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 1 {name=MNSB W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1260 100 1240 100 {lab=VSS}
N 1240 100 1240 150 {lab=VSS}
C {lab_pin.sym} 1240 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 1260 30 1260 70 {lab=NS}
N 1260 130 1260 240 {lab=VSS}
N 1220 -400 1200 -400 {lab=OUTN}
N 1200 -400 1200 0 {lab=OUTN}
N 1200 0 1220 0 {lab=OUTN}
N 1500 -400 1520 -400 {lab=QB}
N 1520 -400 1520 100 {lab=QB}
N 1520 100 1300 100 {lab=QB}
N 1260 -250 1620 -250 {lab=Q}
N 1260 -150 1360 -150 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -400 0 0 {name=MPRB W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1700 -430 1700 -480 {lab=VDD}
N 1700 -400 1800 -400 {lab=VDD}
N 1800 -400 1800 -480 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -400 0 1 {name=MPRA W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1900 -430 1900 -480 {lab=VDD}
N 1900 -400 1800 -400 {lab=VDD}
N 1700 -370 1700 -30 {lab=QB}
N 1900 -370 1900 -340 {lab=QB}
N 1900 -340 1700 -340 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 1 {name=MNRA W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 0 1680 0 {lab=VSS}
N 1680 0 1680 -40 {lab=VSS}
C {lab_pin.sym} 1680 -40 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNRB W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1700 100 1720 100 {lab=VSS}
N 1720 100 1720 150 {lab=VSS}
C {lab_pin.sym} 1720 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1700 30 1700 70 {lab=NR}
N 1700 130 1700 240 {lab=VSS}
N 1660 -400 1620 -400 {lab=Q}
N 1620 -400 1620 100 {lab=Q}
N 1620 100 1660 100 {lab=Q}
N 1700 -200 1520 -200 {lab=QB}
N 1940 -400 1960 -400 {lab=OUTP}
N 1960 -400 1960 0 {lab=OUTP}
N 1960 0 1740 0 {lab=OUTP}
N 1200 -50 1180 -50 {lab=OUTN}
C {lab_pin.sym} 1180 -50 0 0 {name=l30 sig_type=std_logic lab=OUTN}
N 1960 -50 1980 -50 {lab=OUTP}
C {lab_pin.sym} 1980 -50 0 1 {name=l31 sig_type=std_logic lab=OUTP}
T {MNDL, MNDR 2/0.15 (two fingers each),
the drawn input-pair dummies, X to
TAIL and off on VSS, so XL and XR
see the same gate edges; minimum L
to fit the cell width} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MNDL W=2 L=0.15 nf=1 mult=1
ad="0" pd="0" as="'2*0.29'" ps="'2*(1+2*0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 50 160 50 {lab=XL}
C {lab_pin.sym} 160 50 0 1 {name=l35 sig_type=std_logic lab=XL}
N 120 110 160 110 {lab=TAIL}
C {lab_pin.sym} 160 110 0 1 {name=l36 sig_type=std_logic lab=TAIL}
N 80 80 60 80 {lab=VSS}
C {lab_pin.sym} 60 80 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 120 80 140 80 {lab=VSS}
C {lab_pin.sym} 140 80 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MNDR W=2 L=0.15 nf=1 mult=1
ad="0" pd="0" as="'0.3'" ps="'2*0.3'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 50 360 50 {lab=XR}
N 320 110 360 110 {lab=TAIL}
C {lab_pin.sym} 360 50 0 1 {name=l39 sig_type=std_logic lab=XR}
C {lab_pin.sym} 360 110 0 1 {name=l42 sig_type=std_logic lab=TAIL}
N 280 80 260 80 {lab=VSS}
C {lab_pin.sym} 260 80 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 320 80 340 80 {lab=VSS}
C {lab_pin.sym} 340 80 0 1 {name=l41 sig_type=std_logic lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_hi  upper-window StrongARM with its shift down to VDD} -120 -680 0 0 0.6 0.6 {}
T {StrongARM, thin devices between VMID and VSTK} -120 -580 0 0 0.35 0.35 {}
T {shift down, g5v0d10v5 only} 1200 -580 0 0 0.35 0.35 {}
T {SAED inverter and set/reset latch on VDD} 1640 -580 0 0 0.35 0.35 {}
T {MPRXL, MPRXR 0.42/0.15 reset
XL and XR while SAE is low} -50 -322 0 0 0.2 0.2 {}
T {MPRL, MPRR 0.42/0.15 reset OUTN
and OUTP, minimum because the
shifted SAE drives 16 columns} 720 -322 0 0 0.2 0.2 {}
T {latch 1/0.15, light
load on OUTN, OUTP} 400 -322 0 0 0.2 0.2 {}
T {input pair 2/0.3,
L 0.3 for offset} 440 -146 0 0 0.2 0.2 {}
T {tail 1/0.15, two in series for low
sleep leakage into VMID, small
because the shifted SAE drives
16 columns} 600 -30 0 0 0.2 0.2 {}
T {MPHS, MPHR 0.42/0.5,
minimum: their gate
charge on OUTN and
OUTP goes into VMID
on each read} 1300 -345 0 0 0.2 0.2 {}
T {MNRS, MNRR 0.42/0.5
clear YS and YR
while SAED is low} 1300 -30 0 0 0.2 0.2 {}
T {SAED inverter} 1745 -40 0 0 0.2 0.2 {}
T {thick gates take YS
up to VSTK, minimum
size on VDD} 1930 -320 0 0 0.2 0.2 {}
T {thick gates take YR
up to VSTK} 3050 -320 0 0 0.2 0.2 {}
T {set NAND 1/0.15,
drives the output mux} 2180 -322 0 0 0.2 0.2 {}
T {reset NAND 0.5/0.15,
internal node only} 2620 -322 0 0 0.2 0.2 {}
C {ipin.sym} -120 -160 0 0 {name=p1 lab=BL}
C {ipin.sym} 780 -160 0 1 {name=p2 lab=BLB}
C {ipin.sym} -120 10 0 0 {name=p3 lab=SAE}
C {ipin.sym} 1620 -100 0 0 {name=p4 lab=SAED}
C {opin.sym} 2260 -150 0 0 {name=p5 lab=Q}
C {iopin.sym} -120 -480 0 1 {name=p6 lab=VSTK}
C {iopin.sym} -120 160 0 1 {name=p7 lab=VMID}
C {iopin.sym} 3100 -480 0 0 {name=p8 lab=VDD}
C {iopin.sym} 3100 240 0 0 {name=p9 lab=VSS}
N -120 -480 1520 -480 {lab=VSTK}
N -120 160 580 160 {lab=VMID}
N 1720 -480 3100 -480 {lab=VDD}
N 1280 240 3100 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 -400 0 0 {name=MPRXL W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -60 -430 -60 -480 {lab=VSTK}
N -60 -400 40 -400 {lab=VSTK}
N 40 -400 40 -480 {lab=VSTK}
N -100 -400 -120 -400 {lab=SAE}
C {lab_pin.sym} -120 -400 0 0 {name=l1 sig_type=std_logic lab=SAE}
N -60 -370 -60 -210 {lab=XL}
N -60 -210 340 -210 {lab=XL}
C {sky130_fd_pr/pfet_01v8.sym} 140 -400 0 0 {name=MPRL W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 160 -430 160 -480 {lab=VSTK}
N 160 -400 250 -400 {lab=VSTK}
N 250 -400 250 -480 {lab=VSTK}
N 120 -400 100 -400 {lab=SAE}
C {lab_pin.sym} 100 -400 0 0 {name=l2 sig_type=std_logic lab=SAE}
N 160 -370 160 -340 {lab=OUTN}
N 160 -340 340 -340 {lab=OUTN}
C {lab_pin.sym} 160 -340 0 0 {name=l3 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 1 {name=MPXL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 340 -430 340 -480 {lab=VSTK}
N 340 -400 250 -400 {lab=VSTK}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPXR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -430 620 -480 {lab=VSTK}
N 620 -400 710 -400 {lab=VSTK}
N 710 -400 710 -480 {lab=VSTK}
C {sky130_fd_pr/pfet_01v8.sym} 820 -400 0 1 {name=MPRR W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 -430 800 -480 {lab=VSTK}
N 800 -400 710 -400 {lab=VSTK}
N 840 -400 860 -400 {lab=SAE}
C {lab_pin.sym} 860 -400 0 1 {name=l4 sig_type=std_logic lab=SAE}
N 800 -370 800 -340 {lab=OUTP}
N 800 -340 620 -340 {lab=OUTP}
C {lab_pin.sym} 800 -340 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -400 0 1 {name=MPRXR W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -430 1020 -480 {lab=VSTK}
N 1020 -400 920 -400 {lab=VSTK}
N 920 -400 920 -480 {lab=VSTK}
N 1060 -400 1080 -400 {lab=SAE}
C {lab_pin.sym} 1080 -400 0 1 {name=l6 sig_type=std_logic lab=SAE}
N 1020 -370 1020 -210 {lab=XR}
N 1020 -210 620 -210 {lab=XR}
C {sky130_fd_pr/nfet_01v8.sym} 360 -280 0 1 {name=MNXL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 -280 320 -280 {lab=VMID}
N 320 -280 320 -240 {lab=VMID}
C {lab_pin.sym} 320 -240 0 0 {name=l7 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MNXR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -280 640 -280 {lab=VMID}
N 640 -280 640 -240 {lab=VMID}
C {lab_pin.sym} 640 -240 0 1 {name=l8 sig_type=std_logic lab=VMID}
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
N 340 -160 360 -160 {lab=VMID}
N 360 -160 360 -120 {lab=VMID}
C {lab_pin.sym} 360 -120 0 1 {name=l9 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 640 -160 0 1 {name=MNIR W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -160 600 -160 {lab=VMID}
N 600 -160 600 -120 {lab=VMID}
C {lab_pin.sym} 600 -120 0 0 {name=l10 sig_type=std_logic lab=VMID}
N -120 -160 300 -160 {lab=BL}
N 660 -160 780 -160 {lab=BLB}
C {lab_pin.sym} -60 -210 0 0 {name=l24 sig_type=std_logic lab=XL}
C {lab_pin.sym} 1020 -210 0 1 {name=l25 sig_type=std_logic lab=XR}
C {lab_pin.sym} 340 -90 0 0 {name=l26 sig_type=std_logic lab=TAIL}
N 340 -130 340 -90 {lab=TAIL}
N 340 -90 620 -90 {lab=TAIL}
N 620 -90 620 -130 {lab=TAIL}
N 480 -90 480 -70 {lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 460 -40 0 0 {name=MNT W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 -40 580 -40 {lab=VMID}
N 580 -40 580 160 {lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=MNTS W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 480 60 580 60 {lab=VMID}
N 480 -10 480 30 {lab=TS}
N 480 90 480 160 {lab=VMID}
N 440 -40 420 -40 {lab=SAE}
N 420 -40 420 60 {lab=SAE}
N 420 60 440 60 {lab=SAE}
N -120 10 420 10 {lab=SAE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -400 0 0 {name=MPHS W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1280 -430 1280 -480 {lab=VSTK}
N 1280 -400 1300 -400 {lab=VSTK}
N 1300 -400 1300 -480 {lab=VSTK}
N 1240 -400 1220 -400 {lab=OUTN}
C {lab_pin.sym} 1220 -400 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -400 0 0 {name=MPHR W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1500 -430 1500 -480 {lab=VSTK}
N 1500 -400 1520 -400 {lab=VSTK}
N 1520 -400 1520 -480 {lab=VSTK}
N 1460 -400 1440 -400 {lab=OUTP}
C {lab_pin.sym} 1440 -400 0 0 {name=l12 sig_type=std_logic lab=OUTP}
N 1280 -370 1280 70 {lab=YS}
N 1280 -200 1320 -200 {lab=YS}
C {lab_pin.sym} 1320 -200 0 1 {name=l13 sig_type=std_logic lab=YS}
N 1500 -370 1500 70 {lab=YR}
N 1500 -200 1540 -200 {lab=YR}
C {lab_pin.sym} 1540 -200 0 1 {name=l14 sig_type=std_logic lab=YR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 100 0 0 {name=MNRS W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1280 100 1300 100 {lab=VSS}
N 1300 100 1300 240 {lab=VSS}
N 1240 100 1220 100 {lab=SAEDB}
C {lab_pin.sym} 1220 100 0 0 {name=l15 sig_type=std_logic lab=SAEDB}
N 1280 130 1280 240 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 100 0 0 {name=MNRR W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1500 100 1520 100 {lab=VSS}
N 1520 100 1520 240 {lab=VSS}
N 1460 100 1440 100 {lab=SAEDB}
C {lab_pin.sym} 1440 100 0 0 {name=l16 sig_type=std_logic lab=SAEDB}
N 1500 130 1500 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MPID W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" pd="'2*(0.84+0.29)'" as="'0.84*0.29'" ps="'2*(0.84+0.29)'"
nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1720 -430 1720 -480 {lab=VDD}
N 1720 -400 1740 -400 {lab=VDD}
N 1740 -400 1740 -480 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNID W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1720 100 1740 100 {lab=VSS}
N 1740 100 1740 240 {lab=VSS}
N 1720 130 1720 240 {lab=VSS}
N 1680 -400 1660 -400 {lab=SAED}
N 1660 -400 1660 100 {lab=SAED}
N 1660 100 1680 100 {lab=SAED}
N 1620 -100 1660 -100 {lab=SAED}
N 1720 -370 1720 70 {lab=SAEDB}
N 1720 -250 1760 -250 {lab=SAEDB}
C {lab_pin.sym} 1760 -250 0 1 {name=l17 sig_type=std_logic lab=SAEDB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -400 0 0 {name=MPIS W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1920 -430 1920 -480 {lab=VDD}
N 1920 -400 1940 -400 {lab=VDD}
N 1940 -400 1940 -480 {lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 100 0 0 {name=MNIS W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1920 100 1940 100 {lab=VSS}
N 1940 100 1940 240 {lab=VSS}
N 1920 130 1920 240 {lab=VSS}
N 1880 -400 1860 -400 {lab=YS}
N 1860 -400 1860 100 {lab=YS}
N 1860 100 1880 100 {lab=YS}
N 1860 -150 1840 -150 {lab=YS}
C {lab_pin.sym} 1840 -150 0 0 {name=l18 sig_type=std_logic lab=YS}
N 1920 -370 1920 70 {lab=SB}
N 1920 -50 2100 -50 {lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -400 0 0 {name=MPSA W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2160 -430 2160 -480 {lab=VDD}
N 2160 -400 2260 -400 {lab=VDD}
N 2260 -400 2260 -480 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -400 0 1 {name=MPSB W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2360 -430 2360 -480 {lab=VDD}
N 2360 -400 2260 -400 {lab=VDD}
N 2160 -370 2160 -30 {lab=Q}
N 2360 -370 2360 -340 {lab=Q}
N 2360 -340 2160 -340 {lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 2140 0 0 0 {name=MNSA W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 0 2180 0 {lab=VSS}
N 2180 0 2180 -40 {lab=VSS}
C {lab_pin.sym} 2180 -40 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 100 0 1 {name=MNSB W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 100 2140 100 {lab=VSS}
N 2140 100 2140 150 {lab=VSS}
C {lab_pin.sym} 2140 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 2160 30 2160 70 {lab=NS}
N 2160 130 2160 240 {lab=VSS}
N 2120 -400 2100 -400 {lab=SB}
N 2100 -400 2100 0 {lab=SB}
N 2100 0 2120 0 {lab=SB}
N 2400 -400 2420 -400 {lab=QB}
N 2420 -400 2420 100 {lab=QB}
N 2420 100 2200 100 {lab=QB}
N 2160 -250 2520 -250 {lab=Q}
N 2160 -150 2260 -150 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -400 0 0 {name=MPRB W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2600 -430 2600 -480 {lab=VDD}
N 2600 -400 2700 -400 {lab=VDD}
N 2700 -400 2700 -480 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -400 0 1 {name=MPRA W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2800 -430 2800 -480 {lab=VDD}
N 2800 -400 2700 -400 {lab=VDD}
N 2600 -370 2600 -30 {lab=QB}
N 2800 -370 2800 -340 {lab=QB}
N 2800 -340 2600 -340 {lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 2620 0 0 1 {name=MNRA W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2600 0 2580 0 {lab=VSS}
N 2580 0 2580 -40 {lab=VSS}
C {lab_pin.sym} 2580 -40 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=MNRB W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2600 100 2620 100 {lab=VSS}
N 2620 100 2620 150 {lab=VSS}
C {lab_pin.sym} 2620 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 2600 30 2600 70 {lab=NR}
N 2600 130 2600 240 {lab=VSS}
N 2560 -400 2520 -400 {lab=Q}
N 2520 -400 2520 100 {lab=Q}
N 2520 100 2560 100 {lab=Q}
N 2600 -200 2420 -200 {lab=QB}
N 2840 -400 2860 -400 {lab=RB}
N 2860 -400 2860 0 {lab=RB}
N 2860 0 2640 0 {lab=RB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -400 0 1 {name=MPIR W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2980 -430 2980 -480 {lab=VDD}
N 2980 -400 2960 -400 {lab=VDD}
N 2960 -400 2960 -480 {lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 100 0 1 {name=MNIR2 W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2980 100 2960 100 {lab=VSS}
N 2960 100 2960 240 {lab=VSS}
N 2980 130 2980 240 {lab=VSS}
N 3020 -400 3040 -400 {lab=YR}
N 3040 -400 3040 100 {lab=YR}
N 3040 100 3020 100 {lab=YR}
N 3040 -150 3060 -150 {lab=YR}
C {lab_pin.sym} 3060 -150 0 1 {name=l23 sig_type=std_logic lab=YR}
N 2980 -370 2980 70 {lab=RB}
N 2980 -50 2860 -50 {lab=RB}
T {MNDL, MNDR 2/0.15 (two fingers each),
the drawn input-pair dummies, X to
TAIL and off on VMID, so XL and XR
see the same gate edges; minimum L
to fit the cell width} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MNDL W=2 L=0.15 nf=1 mult=1
ad="0" pd="0" as="'2*0.29'" ps="'2*(1+2*0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 50 160 50 {lab=XL}
C {lab_pin.sym} 160 50 0 1 {name=l27 sig_type=std_logic lab=XL}
N 120 110 160 110 {lab=TAIL}
C {lab_pin.sym} 160 110 0 1 {name=l28 sig_type=std_logic lab=TAIL}
N 80 80 60 80 {lab=VMID}
C {lab_pin.sym} 60 80 0 0 {name=l29 sig_type=std_logic lab=VMID}
N 120 80 140 80 {lab=VMID}
C {lab_pin.sym} 140 80 0 1 {name=l30 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MNDR W=2 L=0.15 nf=1 mult=1
ad="0" pd="0" as="'0.3'" ps="'2*0.3'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 50 360 50 {lab=XR}
N 320 110 360 110 {lab=TAIL}
C {lab_pin.sym} 360 50 0 1 {name=l31 sig_type=std_logic lab=XR}
C {lab_pin.sym} 360 110 0 1 {name=l34 sig_type=std_logic lab=TAIL}
N 280 80 260 80 {lab=VMID}
C {lab_pin.sym} 260 80 0 0 {name=l32 sig_type=std_logic lab=VMID}
N 320 80 340 80 {lab=VMID}
C {lab_pin.sym} 340 80 0 1 {name=l33 sig_type=std_logic lab=VMID}

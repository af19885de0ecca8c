v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_hi.sch  StrongARM sense amplifier with shift down to VDD} -200 -460 0 0 0.4 0.4 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=BL}
C {ipin.sym} -380 -380 0 0 {name=p2 lab=BLB}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=SAE}
C {opin.sym} -380 -340 0 0 {name=p4 lab=Q}
C {iopin.sym} -380 -320 0 0 {name=p5 lab=VSTK}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VMID}
C {iopin.sym} -380 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -380 -260 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNT W=4 L=0.15 nf=1 mult=1
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l_MNT_20_-230 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l_MNT_-20_-200 lab=SAE}
C {lab_pin.sym} 20 -170 0 0 {name=l_MNT_20_-170 lab=TS}
C {lab_pin.sym} 20 -200 0 0 {name=l_MNT_20_-200 lab=VMID}
T {tail, stacked for sleep leakage into VMID} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MNTS W=4 L=0.15 nf=1 mult=1
ad="'4*0.29'" pd="'2*(4+0.29)'" as="'4*0.29'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l_MNTS_320_-230 lab=TS}
C {lab_pin.sym} 280 -200 0 0 {name=l_MNTS_280_-200 lab=SAE}
C {lab_pin.sym} 320 -170 0 0 {name=l_MNTS_320_-170 lab=VMID}
C {lab_pin.sym} 320 -200 0 0 {name=l_MNTS_320_-200 lab=VMID}
T {tail, stacked for sleep leakage into VMID} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNIL W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l_MNIL_620_-230 lab=XL}
C {lab_pin.sym} 580 -200 0 0 {name=l_MNIL_580_-200 lab=BL}
C {lab_pin.sym} 620 -170 0 0 {name=l_MNIL_620_-170 lab=TAIL}
C {lab_pin.sym} 620 -200 0 0 {name=l_MNIL_620_-200 lab=VMID}
T {input pair, L 0.3 for offset} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MNIR W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l_MNIR_920_-230 lab=XR}
C {lab_pin.sym} 880 -200 0 0 {name=l_MNIR_880_-200 lab=BLB}
C {lab_pin.sym} 920 -170 0 0 {name=l_MNIR_920_-170 lab=TAIL}
C {lab_pin.sym} 920 -200 0 0 {name=l_MNIR_920_-200 lab=VMID}
T {input pair, L 0.3 for offset} 840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNXL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MNXL_20_-30 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l_MNXL_-20_0 lab=OUTP}
C {lab_pin.sym} 20 30 0 0 {name=l_MNXL_20_30 lab=XL}
C {lab_pin.sym} 20 0 0 0 {name=l_MNXL_20_0 lab=VMID}
T {latch NMOS} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNXR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_MNXR_320_-30 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l_MNXR_280_0 lab=OUTN}
C {lab_pin.sym} 320 30 0 0 {name=l_MNXR_320_30 lab=XR}
C {lab_pin.sym} 320 0 0 0 {name=l_MNXR_320_0 lab=VMID}
T {latch NMOS} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPXL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MPXL_620_-30 lab=VSTK}
C {lab_pin.sym} 580 0 0 0 {name=l_MPXL_580_0 lab=OUTP}
C {lab_pin.sym} 620 30 0 0 {name=l_MPXL_620_30 lab=OUTN}
C {lab_pin.sym} 620 0 0 0 {name=l_MPXL_620_0 lab=VSTK}
T {latch PMOS} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPXR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_MPXR_920_-30 lab=VSTK}
C {lab_pin.sym} 880 0 0 0 {name=l_MPXR_880_0 lab=OUTN}
C {lab_pin.sym} 920 30 0 0 {name=l_MPXR_920_30 lab=OUTP}
C {lab_pin.sym} 920 0 0 0 {name=l_MPXR_920_0 lab=VSTK}
T {latch PMOS} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPRL W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l_MPRL_20_170 lab=VSTK}
C {lab_pin.sym} -20 200 0 0 {name=l_MPRL_-20_200 lab=SAE}
C {lab_pin.sym} 20 230 0 0 {name=l_MPRL_20_230 lab=OUTN}
C {lab_pin.sym} 20 200 0 0 {name=l_MPRL_20_200 lab=VSTK}
T {output reset} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPRR W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l_MPRR_320_170 lab=VSTK}
C {lab_pin.sym} 280 200 0 0 {name=l_MPRR_280_200 lab=SAE}
C {lab_pin.sym} 320 230 0 0 {name=l_MPRR_320_230 lab=OUTP}
C {lab_pin.sym} 320 200 0 0 {name=l_MPRR_320_200 lab=VSTK}
T {output reset} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPRXL W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l_MPRXL_620_170 lab=VSTK}
C {lab_pin.sym} 580 200 0 0 {name=l_MPRXL_580_200 lab=SAE}
C {lab_pin.sym} 620 230 0 0 {name=l_MPRXL_620_230 lab=XL}
C {lab_pin.sym} 620 200 0 0 {name=l_MPRXL_620_200 lab=VSTK}
T {internal node reset} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPRXR W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l_MPRXR_920_170 lab=VSTK}
C {lab_pin.sym} 880 200 0 0 {name=l_MPRXR_880_200 lab=SAE}
C {lab_pin.sym} 920 230 0 0 {name=l_MPRXR_920_230 lab=XR}
C {lab_pin.sym} 920 200 0 0 {name=l_MPRXR_920_200 lab=VSTK}
T {internal node reset} 840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPHS W=8 L=0.5 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l_MPHS_20_370 lab=VSTK}
C {lab_pin.sym} -20 400 0 0 {name=l_MPHS_-20_400 lab=OUTN}
C {lab_pin.sym} 20 430 0 0 {name=l_MPHS_20_430 lab=YS}
C {lab_pin.sym} 20 400 0 0 {name=l_MPHS_20_400 lab=VSTK}
T {5 V, sees VSTK when off} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=MPHR W=8 L=0.5 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l_MPHR_320_370 lab=VSTK}
C {lab_pin.sym} 280 400 0 0 {name=l_MPHR_280_400 lab=OUTP}
C {lab_pin.sym} 320 430 0 0 {name=l_MPHR_320_430 lab=YR}
C {lab_pin.sym} 320 400 0 0 {name=l_MPHR_320_400 lab=VSTK}
T {5 V, sees VSTK when off} 240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 600 400 0 0 {name=MNCS W=8 L=0.9 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l_MNCS_620_370 lab=YS}
C {lab_pin.sym} 580 400 0 0 {name=l_MNCS_580_400 lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l_MNCS_620_430 lab=ZS}
C {lab_pin.sym} 620 400 0 0 {name=l_MNCS_620_400 lab=VSS}
T {native clamp, passes to 1.2 V, keeps VSTK off the latch} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 900 400 0 0 {name=MNCR W=8 L=0.9 nf=1 mult=1
ad="'8*0.29'" pd="'2*(8+0.29)'" as="'8*0.29'" ps="'2*(8+0.29)'"
nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l_MNCR_920_370 lab=YR}
C {lab_pin.sym} 880 400 0 0 {name=l_MNCR_880_400 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l_MNCR_920_430 lab=ZR}
C {lab_pin.sym} 920 400 0 0 {name=l_MNCR_920_400 lab=VSS}
T {native clamp, passes to 1.2 V, keeps VSTK off the latch} 840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNLS W=0.42 L=1 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MNLS_20_570 lab=ZS}
C {lab_pin.sym} -20 600 0 0 {name=l_MNLS_-20_600 lab=ZR}
C {lab_pin.sym} 20 630 0 0 {name=l_MNLS_20_630 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l_MNLS_20_600 lab=VSS}
T {long L, the shifter overpowers it} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNLR W=0.42 L=1 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l_MNLR_320_570 lab=ZR}
C {lab_pin.sym} 280 600 0 0 {name=l_MNLR_280_600 lab=ZS}
C {lab_pin.sym} 320 630 0 0 {name=l_MNLR_320_630 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l_MNLR_320_600 lab=VSS}
T {long L, the shifter overpowers it} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPLS W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MPLS_620_570 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l_MPLS_580_600 lab=ZR}
C {lab_pin.sym} 620 630 0 0 {name=l_MPLS_620_630 lab=ZS}
C {lab_pin.sym} 620 600 0 0 {name=l_MPLS_620_600 lab=VDD}
T {holds Q while the StrongARM resets} 540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPLR W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l_MPLR_920_570 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l_MPLR_880_600 lab=ZS}
C {lab_pin.sym} 920 630 0 0 {name=l_MPLR_920_630 lab=ZR}
C {lab_pin.sym} 920 600 0 0 {name=l_MPLR_920_600 lab=VDD}
T {holds Q while the StrongARM resets} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPO W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l_MPO_20_770 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l_MPO_-20_800 lab=ZR}
C {lab_pin.sym} 20 830 0 0 {name=l_MPO_20_830 lab=Q}
C {lab_pin.sym} 20 800 0 0 {name=l_MPO_20_800 lab=VDD}
T {output, drives the output mux} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNO W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l_MNO_320_770 lab=Q}
C {lab_pin.sym} 280 800 0 0 {name=l_MNO_280_800 lab=ZR}
C {lab_pin.sym} 320 830 0 0 {name=l_MNO_320_830 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l_MNO_320_800 lab=VSS}
T {output, drives the output mux} 240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPOD W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l_MPOD_620_770 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l_MPOD_580_800 lab=ZS}
C {lab_pin.sym} 620 830 0 0 {name=l_MPOD_620_830 lab=QD}
C {lab_pin.sym} 620 800 0 0 {name=l_MPOD_620_800 lab=VDD}
T {dummy, balances the latch load} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNOD W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l_MNOD_920_770 lab=QD}
C {lab_pin.sym} 880 800 0 0 {name=l_MNOD_880_800 lab=ZS}
C {lab_pin.sym} 920 830 0 0 {name=l_MNOD_920_830 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l_MNOD_920_800 lab=VSS}
T {dummy, balances the latch load} 840 850 0 0 0.2 0.2 {}

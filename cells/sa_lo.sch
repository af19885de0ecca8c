v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_lo.sch  StrongARM sense amplifier with SR latch} -200 -460 0 0 0.4 0.4 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=BL}
C {ipin.sym} -380 -380 0 0 {name=p2 lab=BLB}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=SAE}
C {opin.sym} -380 -340 0 0 {name=p4 lab=Q}
C {iopin.sym} -380 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNT W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l_MNT_20_-230 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l_MNT_-20_-200 lab=SAE}
C {lab_pin.sym} 20 -170 0 0 {name=l_MNT_20_-170 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=l_MNT_20_-200 lab=VSS}
T {tail, sets the resolve current} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MNIL W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l_MNIL_320_-230 lab=XL}
C {lab_pin.sym} 280 -200 0 0 {name=l_MNIL_280_-200 lab=BL}
C {lab_pin.sym} 320 -170 0 0 {name=l_MNIL_320_-170 lab=TAIL}
C {lab_pin.sym} 320 -200 0 0 {name=l_MNIL_320_-200 lab=VSS}
T {input pair, L 0.3 for offset} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNIR W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" pd="'2*(2+0.29)'" as="'2*0.29'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l_MNIR_620_-230 lab=XR}
C {lab_pin.sym} 580 -200 0 0 {name=l_MNIR_580_-200 lab=BLB}
C {lab_pin.sym} 620 -170 0 0 {name=l_MNIR_620_-170 lab=TAIL}
C {lab_pin.sym} 620 -200 0 0 {name=l_MNIR_620_-200 lab=VSS}
T {input pair, L 0.3 for offset} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MNXL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l_MNXL_920_-230 lab=OUTN}
C {lab_pin.sym} 880 -200 0 0 {name=l_MNXL_880_-200 lab=OUTP}
C {lab_pin.sym} 920 -170 0 0 {name=l_MNXL_920_-170 lab=XL}
C {lab_pin.sym} 920 -200 0 0 {name=l_MNXL_920_-200 lab=VSS}
T {latch NMOS} 840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNXR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MNXR_20_-30 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l_MNXR_-20_0 lab=OUTN}
C {lab_pin.sym} 20 30 0 0 {name=l_MNXR_20_30 lab=XR}
C {lab_pin.sym} 20 0 0 0 {name=l_MNXR_20_0 lab=VSS}
T {latch NMOS} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPXL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_MPXL_320_-30 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l_MPXL_280_0 lab=OUTP}
C {lab_pin.sym} 320 30 0 0 {name=l_MPXL_320_30 lab=OUTN}
C {lab_pin.sym} 320 0 0 0 {name=l_MPXL_320_0 lab=VDD}
T {latch PMOS} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPXR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MPXR_620_-30 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l_MPXR_580_0 lab=OUTN}
C {lab_pin.sym} 620 30 0 0 {name=l_MPXR_620_30 lab=OUTP}
C {lab_pin.sym} 620 0 0 0 {name=l_MPXR_620_0 lab=VDD}
T {latch PMOS} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPRL W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l_MPRL_920_-30 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l_MPRL_880_0 lab=SAE}
C {lab_pin.sym} 920 30 0 0 {name=l_MPRL_920_30 lab=OUTN}
C {lab_pin.sym} 920 0 0 0 {name=l_MPRL_920_0 lab=VDD}
T {output reset} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPRR W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l_MPRR_20_170 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l_MPRR_-20_200 lab=SAE}
C {lab_pin.sym} 20 230 0 0 {name=l_MPRR_20_230 lab=OUTP}
C {lab_pin.sym} 20 200 0 0 {name=l_MPRR_20_200 lab=VDD}
T {output reset} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPRXL W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l_MPRXL_320_170 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l_MPRXL_280_200 lab=SAE}
C {lab_pin.sym} 320 230 0 0 {name=l_MPRXL_320_230 lab=XL}
C {lab_pin.sym} 320 200 0 0 {name=l_MPRXL_320_200 lab=VDD}
T {internal node reset} 240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPRXR W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l_MPRXR_620_170 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l_MPRXR_580_200 lab=SAE}
C {lab_pin.sym} 620 230 0 0 {name=l_MPRXR_620_230 lab=XR}
C {lab_pin.sym} 620 200 0 0 {name=l_MPRXR_620_200 lab=VDD}
T {internal node reset} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPSA W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l_MPSA_920_170 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l_MPSA_880_200 lab=OUTN}
C {lab_pin.sym} 920 230 0 0 {name=l_MPSA_920_230 lab=Q}
C {lab_pin.sym} 920 200 0 0 {name=l_MPSA_920_200 lab=VDD}
T {set NAND} 840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPSB W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l_MPSB_20_370 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l_MPSB_-20_400 lab=QB}
C {lab_pin.sym} 20 430 0 0 {name=l_MPSB_20_430 lab=Q}
C {lab_pin.sym} 20 400 0 0 {name=l_MPSB_20_400 lab=VDD}
T {set NAND} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNSA W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l_MNSA_320_370 lab=Q}
C {lab_pin.sym} 280 400 0 0 {name=l_MNSA_280_400 lab=OUTN}
C {lab_pin.sym} 320 430 0 0 {name=l_MNSA_320_430 lab=NS}
C {lab_pin.sym} 320 400 0 0 {name=l_MNSA_320_400 lab=VSS}
T {set NAND, drives the output mux} 240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNSB W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l_MNSB_620_370 lab=NS}
C {lab_pin.sym} 580 400 0 0 {name=l_MNSB_580_400 lab=QB}
C {lab_pin.sym} 620 430 0 0 {name=l_MNSB_620_430 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l_MNSB_620_400 lab=VSS}
T {set NAND, drives the output mux} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPRA W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l_MPRA_920_370 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l_MPRA_880_400 lab=OUTP}
C {lab_pin.sym} 920 430 0 0 {name=l_MPRA_920_430 lab=QB}
C {lab_pin.sym} 920 400 0 0 {name=l_MPRA_920_400 lab=VDD}
T {reset NAND, internal} 840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPRB W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MPRB_20_570 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l_MPRB_-20_600 lab=Q}
C {lab_pin.sym} 20 630 0 0 {name=l_MPRB_20_630 lab=QB}
C {lab_pin.sym} 20 600 0 0 {name=l_MPRB_20_600 lab=VDD}
T {reset NAND, internal} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNRA W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l_MNRA_320_570 lab=QB}
C {lab_pin.sym} 280 600 0 0 {name=l_MNRA_280_600 lab=OUTP}
C {lab_pin.sym} 320 630 0 0 {name=l_MNRA_320_630 lab=NR}
C {lab_pin.sym} 320 600 0 0 {name=l_MNRA_320_600 lab=VSS}
T {reset NAND, internal} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNRB W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_MNRB_620_570 lab=NR}
C {lab_pin.sym} 580 600 0 0 {name=l_MNRB_580_600 lab=Q}
C {lab_pin.sym} 620 630 0 0 {name=l_MNRB_620_630 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l_MNRB_620_600 lab=VSS}
T {reset NAND, internal} 540 650 0 0 0.2 0.2 {}

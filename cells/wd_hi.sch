v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wd_hi.sch  write driver to VMID} -200 -460 0 0 0.4 0.4 {}
C {iopin.sym} -380 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -380 -380 0 0 {name=p2 lab=BLB}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=D}
C {ipin.sym} -380 -340 0 0 {name=p4 lab=DB}
C {ipin.sym} -380 -320 0 0 {name=p5 lab=DEN}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=VLO}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNENL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l_MNENL_20_-230 lab=BL}
C {lab_pin.sym} -20 -200 0 0 {name=l_MNENL_-20_-200 lab=DEN}
C {lab_pin.sym} 20 -170 0 0 {name=l_MNENL_20_-170 lab=NL}
C {lab_pin.sym} 20 -200 0 0 {name=l_MNENL_20_-200 lab=VLO}
T {stack of two, flips a cell in 1 ns} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MNDL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l_MNDL_320_-230 lab=NL}
C {lab_pin.sym} 280 -200 0 0 {name=l_MNDL_280_-200 lab=DB}
C {lab_pin.sym} 320 -170 0 0 {name=l_MNDL_320_-170 lab=VLO}
C {lab_pin.sym} 320 -200 0 0 {name=l_MNDL_320_-200 lab=VLO}
T {stacked, so off-state leakage stays low} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNENR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l_MNENR_620_-230 lab=BLB}
C {lab_pin.sym} 580 -200 0 0 {name=l_MNENR_580_-200 lab=DEN}
C {lab_pin.sym} 620 -170 0 0 {name=l_MNENR_620_-170 lab=NR}
C {lab_pin.sym} 620 -200 0 0 {name=l_MNENR_620_-200 lab=VLO}
T {stack of two, flips a cell in 1 ns} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MNDR W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l_MNDR_920_-230 lab=NR}
C {lab_pin.sym} 880 -200 0 0 {name=l_MNDR_880_-200 lab=D}
C {lab_pin.sym} 920 -170 0 0 {name=l_MNDR_920_-170 lab=VLO}
C {lab_pin.sym} 920 -200 0 0 {name=l_MNDR_920_-200 lab=VLO}
T {stacked, so off-state leakage stays low} 840 -150 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pre_lo.sch  bit-line precharge to VMID} -200 -460 0 0 0.4 0.4 {}
C {iopin.sym} -380 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -380 -380 0 0 {name=p2 lab=BLB}
C {ipin.sym} -380 -360 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -380 -340 0 0 {name=p4 lab=VHI}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPBL W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l_MPBL_20_-230 lab=VHI}
C {lab_pin.sym} -20 -200 0 0 {name=l_MPBL_-20_-200 lab=PRE_N}
C {lab_pin.sym} 20 -170 0 0 {name=l_MPBL_20_-170 lab=BL}
C {lab_pin.sym} 20 -200 0 0 {name=l_MPBL_20_-200 lab=VHI}
T {restores a written bit line in 0.3 ns} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPBLB W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" pd="'2*(1+0.29)'" as="'1*0.29'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l_MPBLB_320_-230 lab=VHI}
C {lab_pin.sym} 280 -200 0 0 {name=l_MPBLB_280_-200 lab=PRE_N}
C {lab_pin.sym} 320 -170 0 0 {name=l_MPBLB_320_-170 lab=BLB}
C {lab_pin.sym} 320 -200 0 0 {name=l_MPBLB_320_-200 lab=VHI}
T {restores a written bit line in 0.3 ns} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPEQ W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" pd="'2*(0.5+0.29)'" as="'0.5*0.29'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l_MPEQ_620_-230 lab=BLB}
C {lab_pin.sym} 580 -200 0 0 {name=l_MPEQ_580_-200 lab=PRE_N}
C {lab_pin.sym} 620 -170 0 0 {name=l_MPEQ_620_-170 lab=BL}
C {lab_pin.sym} 620 -200 0 0 {name=l_MPEQ_620_-200 lab=VHI}
T {equaliser, half the precharge} 540 -150 0 0 0.2 0.2 {}

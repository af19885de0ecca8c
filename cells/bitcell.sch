v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch  6T cell of a stacked pair} -200 -460 0 0 0.4 0.4 {}
T {lvt pull-up, long L so the sleep trip point is not pulled high} 60 -240 0 0 0.2 0.2 {}
T {pull-down 2.4x access for read stability} 60 -80 0 0 0.2 0.2 {}
T {access at minimum width} -460 -110 0 0 0.2 0.2 {}
C {iopin.sym} -380 -400 0 0 {name=p1 lab=VHI}
C {iopin.sym} -380 -380 0 0 {name=p2 lab=VLO}
C {iopin.sym} -380 -360 0 0 {name=p3 lab=NB}
C {iopin.sym} -380 -340 0 0 {name=p4 lab=PB}
C {iopin.sym} -380 -320 0 0 {name=p5 lab=BL}
C {iopin.sym} -380 -300 0 0 {name=p6 lab=BLB}
C {ipin.sym} -380 -280 0 0 {name=p7 lab=WL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPL W=0.42 L=1.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VHI}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNL W=1.0 L=0.15 nf=1 mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=VLO}
C {lab_pin.sym} 20 -40 0 0 {name=l8 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MPR W=0.42 L=1.5 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=VHI}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MNR W=1.0 L=0.15 nf=1 mult=1
ad="'1.0*0.29'" pd="'2*(1.0+0.29)'" as="'1.0*0.29'" ps="'2*(1.0+0.29)'"
nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 280 -40 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 320 -10 0 0 {name=l15 lab=VLO}
C {lab_pin.sym} 320 -40 0 0 {name=l16 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} -200 -40 0 0 {name=MAL W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -70 0 0 {name=l17 lab=BL}
C {lab_pin.sym} -220 -40 0 0 {name=l18 lab=WL}
C {lab_pin.sym} -180 -10 0 0 {name=l19 lab=Q}
C {lab_pin.sym} -180 -40 0 0 {name=l20 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=MAR W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" pd="'2*(0.42+0.29)'" as="'0.42*0.29'" ps="'2*(0.42+0.29)'"
nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 480 -40 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 520 -10 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 520 -40 0 0 {name=l24 lab=NB}

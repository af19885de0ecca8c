v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmid  mid-rail capacitor, split equally between VSS and VSTK} 0 -560 0 0 0.5 0.5 {}
T {Both halves are the same nfet at |Vgs| = VSTK/2 in every state, so VMID
follows VSTK/2 by division through a rail step and a VDD change in sleep.} 0 -500 0 0 0.25 0.25 {}
T {MNHI 10 x 20/10 nfet_01v8 in the isolated p-well:
gate on VSTK, source, drain and body on VMID.
Inverted at Vgs = 0.81 V, as MNLO, where a pfet
with its gate on VMID is depleted.} 400 -300 0 0 0.2 0.2 {}
T {MNLO 10 x 20/10 nfet_01v8: gate on VMID,
source, drain and body on VSS. About 15 pF;
L 10 um keeps the channel RC below 1 ns.} 400 140 0 0 0.2 0.2 {}
T {CMHI 20x20 MIM x 5 over MNHI,
about 4 pF} 700 -250 0 0 0.2 0.2 {}
T {CMLO equal to CMHI, over MNLO} 700 190 0 0 0.2 0.2 {}
T {the p-well and deep n-well junctions of MNHI are in wires.spice (cmidwells)} 0 460 0 0 0.2 0.2 {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=VSTK}
C {iopin.sym} 0 0 0 1 {name=p2 lab=VMID}
C {iopin.sym} 0 400 0 1 {name=p3 lab=VSS}
N 0 -400 600 -400 {}
N 0 0 600 0 {}
N 0 400 600 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MNHI W=20 L=10 nf=1 mult=10
ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'"
nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 -200 200 -200 {}
N 200 -200 200 -400 {}
N 320 -230 360 -230 {}
N 320 -200 360 -200 {}
N 320 -170 360 -170 {}
N 360 -230 360 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNLO W=20 L=10 nf=1 mult=10
ad="'20*0.29'" pd="'2*(20+0.29)'" as="'20*0.29'" ps="'2*(20+0.29)'"
nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 200 200 200 {}
N 200 200 200 0 {}
N 320 170 360 170 {}
N 320 200 360 200 {}
N 320 230 360 230 {}
N 360 170 360 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CMHI model=cap_mim_m3_1 W=20 L=20 MF=5 spiceprefix=X}
N 600 -230 600 -400 {}
N 600 -170 600 0 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CMLO model=cap_mim_m3_1 W=20 L=20 MF=5 spiceprefix=X}
N 600 170 600 0 {}
N 600 230 600 400 {}

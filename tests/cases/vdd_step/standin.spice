* stand-in for the VDD step bench: VMID at VDD/2 plus a known offset
* The offset is 5 mV, with a pulse of {down} after the down step and one of
* {up} after the up step. CMID is two plain capacitors, 10 pF up, 15 pF down.

.subckt cellhi vhi vlo
rq  q  vhi 1k
rqb qb vlo 1k
.ends cellhi
.subckt cello vhi vlo
rq  q  vlo 1k
rqb qb vhi 1k
.ends cello
.subckt pairhi top mid bot
xu top mid cellhi
xl mid bot cellhi
.ends pairhi
.subckt pairlo top mid bot
xu top mid cello
xl mid bot cello
.ends pairlo
.subckt cmid VSTK VMID VSS
chi VSTK VMID 10p
clo VMID VSS  15p
.ends cmid

vvdd  vdd 0 pwl(0 1.98 1m 1.98 1.01m 1.62 4.01 1.62 4.01001 1.98 8.02 1.98)
vqs   vdd hst 0
rqs   hst 0 1e9
voff  off 0 pwl(0 0.005 2 0.005 2.1 {down} 2.2 0.005 6 0.005 6.1 {up} 6.2 0.005 8.02 0.005)
bmid  vmid 0 v = v(vdd) / 2 + v(off)
xp1   vdd vmid 0 pairhi
xp2   vdd vmid 0 pairlo
xp3   vdd vmid 0 pairhi
xp4   vdd vmid 0 pairlo

vcstk cstk  0 1.62
vcmid cmidn 0 dc 0.81 ac 1
vcss  css   0 0
xcmidc cstk cmidn css cmid

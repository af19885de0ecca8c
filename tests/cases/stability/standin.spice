* stand-in for the stability bench: analytic two-pole loops
* SENSE drives node n1 (R1 || C1) through gm1, n1 pulls VMID (R2 || C2)
* through gm2, so T(s) = K gm1 R1 gm2 R2 / ((1 + s R1 C1)(1 + s R2 C2)).
* On the active copy K = 1 + TIB0 + 2 TIB1. Its VMID rests at VSTK/2 plus
* mida_offset, the level that its loop regulates to.
.param mida_offset = 0
.param q_access = 1.02p
.csparam q_access = q_access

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

* ---- active copy
vstka  vstka 0 3.3
vqa    vstka hsta 0
rqa    hsta 0 330k
vdda   vdda 0 1.8
vtib0a tib0a 0 1.8
vtib1a tib1a 0 0
vcella mida 0 1
xpa1 vstka mida 0 pairhi
xpa2 vstka mida 0 pairlo
xpa3 vstka mida 0 pairhi
xpa4 vstka mida 0 pairlo
vtiana vmida sensea dc 0 ac 0
itiana 0 sensea dc 0 ac 0
vrefa  refa 0 {1.65 + mida_offset}
vhalfa halfa 0 1.65
ba1    0 n1a i = {gm1a} * (1 + v(tib0a) / 1.8 + 2 * v(tib1a) / 1.8) * (v(sensea) - v(refa))
r1a    n1a 0 {r1a}
c1a    n1a 0 {c1a}
g2a    vmida 0 n1a 0 1e-3
r2a    vmida halfa 1k
c2a    vmida 0 {c2a}
istepa 0 vmida dc 0 pulse(0 0 1e6 1 1 1e6 2e6)
vtrain vmida trn 0
itra   0 trn dc 0 pulse(0 0 1e6 1 1 1e6 2e6)
itrb   0 trn dc 0 pulse(0 0 1e6 1 1 1e6 2e6)
itrc   0 trn dc 0 pulse(0 0 1e6 1 1 1e6 2e6)

* ---- sleep copy
vstks  vstks 0 1.8
vqs    vstks hsts 0
rqs    hsts 0 1.8e10
vcells mids 0 0.5
xps1 vstks mids 0 pairhi
xps2 vstks mids 0 pairlo
xps3 vstks mids 0 pairhi
xps4 vstks mids 0 pairlo
vtians vmids senses dc 0 ac 0
itians 0 senses dc 0 ac 0
g1s    0 n1s senses 0 {gm1s}
r1s    n1s 0 {r1s}
c1s    n1s 0 {c1s}
g2s    vmids 0 n1s 0 1e-3
r2s    vmids 0 1k
c2s    vmids 0 {c2s}
isteps 0 vmids dc 0 pulse(0 0 1e6 1 1 1e6 2e6)

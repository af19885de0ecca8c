* stand-in blocks for the midop measurement tests
* Every block draws a known current from its high supplies: the holder
* 20 uA at 3.3 V, midref 1 uA, the rail switch 1 uA from VDDH and 0.5 uA from
* VSTK, the wells 0.05 uA into VMID and 0.1 uA to VSS. Cells are latches of
* two steep behavioural inverters, so the data ties pick their state.
.param vdd=1.8 vddh=3.3 rcell=1.8e9

.subckt bitcell vhi vlo nb pb bl blb wl
rcell vhi vlo {rcell}
bq  qd  vlo V=(v(vhi)-v(vlo)) * 0.5 * (1 - tanh(40 * (v(qb)-v(vlo) - 0.5*(v(vhi)-v(vlo))) / (v(vhi)-v(vlo)+1e-3)))
bqb qbd vlo V=(v(vhi)-v(vlo)) * 0.5 * (1 - tanh(40 * (v(q)-v(vlo) - 0.5*(v(vhi)-v(vlo))) / (v(vhi)-v(vlo)+1e-3)))
rq  qd  q  1meg
rqb qbd qb 1meg
cq  q   vlo 1f
cqb qb  vlo 1f
.ends bitcell

.subckt midref vstk vss vref
rtop vstk vref 1.65meg
rbot vref vss  1.65meg
.ends midref

.subckt holder vstk vmid vss vdd vref sense hba tib0 tib1 ibias
ehold vmid vss vref vss 1
rdraw vstk vss 165k
rgn   gn   vss 1meg
rgp   gp   vss 1meg
.ends holder

.subckt nbias vdd vss ibias
.ends nbias

.subckt railsw vddh vdd vss vstk vmax mhon mlon vhok
rmh   vddh vstk 1k
rsens vddh vss  3.3meg
rmax  vstk vss  6.6meg
rmaxl vmax vss  1meg
rok   vhok vss  1meg
.ends railsw

.subckt cmid vstk vmid vss
chi vstk vmid 18p
clo vmid vss  18p
.ends cmid

.subckt cmidwells vstk vmid vss
rpwdn vstk vmid 1e15
rdnsub vstk vss 1e15
.ends cmidwells

.subckt wells vstk vmid vss
rpwdn vstk vmid 33meg
rdnsub vstk vss 33meg
.ends wells

* stand-in blocks for the leakage measurement tests
* A cell draws VHI-VLO over RCELL and stores its bit in a latch of two steep
* behavioural inverters that reach the rails, so .nodeset and the data ties
* pick its state as in the real cell.
.param vdd=1.8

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
rtop vstk vref 1.8e9
rbot vref vss  1.8e9
.ends midref

.subckt holder vstk vmid vss vdd vref sense hba tib0 tib1 ibias
ehold vmid vss vref vss 1
.ends holder

.subckt nbias vdd vss ibias
.ends nbias

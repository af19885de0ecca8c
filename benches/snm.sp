hold snm bench
* ============================================================================
* snm.sp  hold SNM of both cells of a stacked pair
* ============================================================================
* Pair hi has VMID displaced up, so its upper cell holds at vdd/2 - 75 mV.
* Pair lo has VMID displaced down for its lower cell. Both VTCs of a cell
* come from the same instance: the forward sweep drives Q through 1 Ohm and
* reads QB, the reverse one drives QB and reads Q.

.include $ROOT/spice/pair.spice

.param shift  = 0.075
.param cell   = {vdd/2 - shift}
.param big    = 1e12

* ---- supplies
vstk   vstk   0     {vdd}
vmidhi midhi  0     {vdd/2 + shift}
vmidlo midlo  0     {vdd/2 - shift}

* ---- pairs, bit lines at precharge, word lines off
xhi    vstk midhi 0  vstk vstk midhi midhi  midhi 0  pair
xlo    vstk midlo 0  vstk vstk midlo midlo  midlo 0  pair

* ---- forcing sources in each cell's own frame
vsweep sweep  0     0
eup    fup    midhi sweep 0 {cell}
elow   flow   0     sweep 0 {cell}
rupq   fup    xhi.xu.q   1
rupqb  fup    xhi.xu.qb  {big}
rlowq  flow   xlo.xl.q   1
rlowqb flow   xlo.xl.qb  {big}

.control
* forward: Q forced, QB read
dc vsweep 0 1 1m
let xup  = v(fup) - v(midhi)
let yup  = v(xhi.xu.qb) - v(midhi)
let xlow = v(flow)
let ylow = v(xlo.xl.qb)
wrdata snm_forward.txt xup yup xlow ylow

* reverse: QB forced, Q read
alter rupq  = 1e12
alter rupqb = 1
alter rlowq  = 1e12
alter rlowqb = 1
dc vsweep 0 1 1m
let xup  = v(fup) - v(midhi)
let yup  = v(xhi.xu.q) - v(midhi)
let xlow = v(flow)
let ylow = v(xlo.xl.q)
wrdata snm_reverse.txt xup yup xlow ylow
.endc
.end

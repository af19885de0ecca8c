* vdd_step.sp  mid rail through a VDD step in quiet sleep
* ============================================================================

* ---- VDD of its own, every corner
* 1.98 V from the operating point, down to 1.62 V in 10 us at 1 ms, back up
* in 10 us at 4.01 s, then held to 8.02 s. Each level is held 4 s, over six
* time constants of the slowest sleep loop (crossover 0.26 Hz at slow_cold,
* 0.6 s), so that the drift to the new settled offset is seen whole and not
* only the division at the edge.
vvdd     vdd   0  pwl(0 1.98 1m 1.98 1.01m 1.62 4.01 1.62 4.01001 1.98 8.02 1.98)
vqs      vdd   hst  0

* ---- quiet sleep: VSTK on VDD, HBA low
rhba     0     hba   1k
rtib0    vdd   tib0  1k
rtib1    0     tib1  1k
xnbias   vdd   0 ibias nbias
xref     vdd   0 vref midref
xhold    hst   vmid 0 vdd vref vmid hba tib0 tib1 ibias holder
xcmid    vdd   vmid 0 cmid
xcwell   vdd   vmid 0 cmidwells
xp1      vdd   vmid 0 vdd vdd vmid vmid vmid 0 pair
xp2      vdd   vmid 0 vdd vdd vmid vmid vmid 0 pair
xp3      vdd   vmid 0 vdd vdd vmid vmid vmid 0 pair
xp4      vdd   vmid 0 vdd vdd vmid vmid vmid 0 pair

* ---- cell data
* Each cell has its rail-side storage node tied to that rail through 1 kOhm,
* so the operating point cannot settle on a metastable cell.
rku1     xp1.xu.q   vdd  1k
rkl1     xp1.xl.qb  0    1k
rku2     xp2.xu.qb  vdd  1k
rkl2     xp2.xl.q   0    1k
rku3     xp3.xu.q   vdd  1k
rkl3     xp3.xl.qb  0    1k
rku4     xp4.xu.qb  vdd  1k
rkl4     xp4.xl.q   0    1k

* ---- CMID alone for its halves
* VMID carries the small signal; each half's current is taken from its own
* plate source. With every node of the copy on a source, the transient's
* time step stalled in the flat sleep before the step; 1 TOhm on VMID, less
* than 1 pA and no reactive current, keeps it moving.
vcstk    cstk  0  1.62
vcmid    cmidn 0  dc 0.81 ac 1
vcss     css   0  0
rcmid    cmidn 0  1e12
xcmidc   cstk  cmidn css cmid

.nodeset v(vmid)=0.99 v(vref)=0.99 v(xhold.gn)=1.19 v(xhold.gp)=0.54

.include $ROOT/spice/pair.spice
.include $ROOT/spice/wires.spice
.option gmin=1e-15 abstol=1e-16 itl1=1000

.control
save v(vdd) v(vmid) i(vqs) v(xp1.xu.q) v(xp1.xu.qb) v(xp2.xu.q) v(xp2.xu.qb) v(xp3.xu.q) v(xp3.xu.qb) v(xp4.xu.q) v(xp4.xu.qb) v(xp1.xl.q) v(xp1.xl.qb) v(xp2.xl.q) v(xp2.xl.qb) v(xp3.xl.q) v(xp3.xl.qb) v(xp4.xl.q) v(xp4.xl.qb) i(vcstk) i(vcss)

* ---- CMID halves at VSTK 1.62, 1.98 and 3.6 V, VMID at VSTK/2
* C = Im(I) / (2 pi f) at 1 kHz, far below the channel corner.
foreach level 162 198 360
  let stack = $level / 100
  let half = stack / 2
  alter vcstk dc = stack
  alter vcmid dc = half
  ac lin 1 1k 1k
  let c_hi = 1e12 * abs(imag(i(vcstk))) / (2 * pi * 1e3)
  let c_lo = 1e12 * abs(imag(i(vcss))) / (2 * pi * 1e3)
  if $level = 162
    echo "c_mid_hi_pf_1v62 = $&c_hi"
    echo "c_mid_lo_pf_1v62 = $&c_lo"
  end
  if $level = 198
    echo "c_mid_hi_pf_1v98 = $&c_hi"
    echo "c_mid_lo_pf_1v98 = $&c_lo"
  end
  if $level = 360
    echo "c_mid_hi_pf_3v6 = $&c_hi"
    echo "c_mid_lo_pf_3v6 = $&c_lo"
  end
end
alter vcstk dc = 1.62
alter vcmid dc = 0.81

* ---- settled sleep at 1.98 V, then both steps
tran 1u 8.02 0 20m
let held = (v(xp1.xu.q) gt v(xp1.xu.qb)) + (v(xp2.xu.q) lt v(xp2.xu.qb)) + (v(xp3.xu.q) gt v(xp3.xu.qb)) + (v(xp4.xu.q) lt v(xp4.xu.qb))
let held = held + (v(xp1.xl.q) gt v(xp1.xl.qb)) + (v(xp2.xl.q) lt v(xp2.xl.qb)) + (v(xp3.xl.q) gt v(xp3.xl.qb)) + (v(xp4.xl.q) lt v(xp4.xl.qb))
let heldmin = vecmin(held)
echo "cells_held = $&heldmin"
if heldmin < 8
  echo "a cell lost its data, so no figures"
  quit 1
end

* ---- worst offset from VSTK/2 after each edge, with its sign
* A failed meas keeps its old value, so each starts at 1 V and counts only
* once it has moved.
let offset = v(vmid) - 0.5 * v(vdd)
let start = offset[0]
let down_hi = 1
let down_lo = 1
let up_hi = 1
let up_lo = 1
meas tran down_hi max offset from=1m to=4.01
meas tran down_lo min offset from=1m to=4.01
meas tran up_hi max offset from=4.01 to=8.02
meas tran up_lo min offset from=4.01 to=8.02
let found = (abs(down_hi) lt 0.9) + (abs(down_lo) lt 0.9) + (abs(up_hi) lt 0.9) + (abs(up_lo) lt 0.9)
if found < 4
  echo "an offset measurement failed, so no step figures"
  quit 1
end
let down = down_hi
if abs(down_lo) gt abs(down_hi)
  let down = down_lo
end
let up = up_hi
if abs(up_lo) gt abs(up_hi)
  let up = up_lo
end
let worst = down
if abs(up) gt abs(down)
  let worst = up
end
let mid_start_mv = 1e3 * start
let mid_down_mv = 1e3 * down
let mid_up_mv = 1e3 * up
let mid_step_mv = 1e3 * worst
let settled_low = offset[0]
let settled_high = offset[0]
meas tran settled_low find offset at=4.0
meas tran settled_high find offset at=8.02
let mid_settled_low_mv = 1e3 * settled_low
let mid_settled_high_mv = 1e3 * settled_high
echo "mid_start_mv = $&mid_start_mv"
echo "mid_down_mv = $&mid_down_mv"
echo "mid_up_mv = $&mid_up_mv"
echo "mid_settled_low_mv = $&mid_settled_low_mv"
echo "mid_settled_high_mv = $&mid_settled_high_mv"
echo "mid_step_mv = $&mid_step_mv"
.endc
.end

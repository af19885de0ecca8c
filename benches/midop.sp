* midop.sp  mid-rail operating point in sleep and active, mismatch
* ============================================================================

* ---- active copy, VSTK at VDDH, HBA high
vstka    vstka  0  {vddh}
vqa      vstka  hsta  0
vdda     vdda   0  {vdd}
rhbaa    vdda   hbaa  1k
vtib0a   tib0a  0  {vdd}
vtib1a   tib1a  0  0
xnbiasa  vdda 0 iba nbias
vqra     vstka  hrefa  0
xrefa    hrefa 0 vrefa midref
xholda   hsta vmida 0 vdda vrefa sensea hbaa tib0a tib1a iba holder
vsensea  vmida  sensea  0
xcmida   vstka vmida 0 cmid
xcwella  vstka vmida 0 cmidwells
xpa1     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa2     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa3     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa4     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair

* ---- sleep copy, VSTK at VDD, HBA low
vstks    vstks  0  {vdd}
vqs      vstks  hsts  0
rhbas    0      hbas  1k
vtib0s   tib0s  0  {vdd}
vtib1s   tib1s  0  0
xnbiass  vstks 0 ibs nbias
xrefs    vstks 0 vrefs midref
xholds   hsts vmids 0 vstks vrefs senses hbas tib0s tib1s ibs holder
vsenses  vmids  senses  0
xcmids   vstks vmids 0 cmid
xcwells  vstks vmids 0 cmidwells
xps1     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps2     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps3     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps4     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair

* ---- cell data
* Each cell has its rail-side storage node tied to that rail through 1 kOhm,
* so the operating point cannot settle on a metastable cell. A held cell
* has that node at the rail already, so the resistor carries no current.
rkua1   xpa1.xu.q   vstka  1k
rkla1   xpa1.xl.qb  0      1k
rkua2   xpa2.xu.qb  vstka  1k
rkla2   xpa2.xl.q   0      1k
rkua3   xpa3.xu.q   vstka  1k
rkla3   xpa3.xl.qb  0      1k
rkua4   xpa4.xu.qb  vstka  1k
rkla4   xpa4.xl.q   0      1k
rkus1   xps1.xu.q   vstks  1k
rkls1   xps1.xl.qb  0      1k
rkus2   xps2.xu.qb  vstks  1k
rkls2   xps2.xl.q   0      1k
rkus3   xps3.xu.q   vstks  1k
rkls3   xps3.xl.qb  0      1k
rkus4   xps4.xu.qb  vstks  1k
rkls4   xps4.xl.q   0      1k

* ---- rail switch and wells, active, on supplies of their own
* VDDH and VSTK are equal, so MH carries nothing and both sources see only
* what the switch itself draws. They come after both copies, so that the
* copies keep their mismatch draws.
vddhr    vddhr  0  {vddh}
vstkr    vstkr  0  {vddh}
rmhonr   vdda   mhonr  1k
rmlonr   0      mlonr  1k
xrswa    vddhr  vdda 0 vstkr vmaxr mhonr mlonr vhokr railsw
vstkw    vstkw  0  {vddh}
vmidw    vmidw  0  {vddh/2}
xwellsa  vstkw  vmidw 0 wells

* ---- holder nodes, so that Newton finds the loop without gmin stepping
.nodeset v(vmida)={vddh/2} v(vrefa)={vddh/2} v(xholda.gn)={vddh/2+0.2} v(xholda.gp)={vddh/2-0.45}
.nodeset v(vmids)={vdd/2} v(vrefs)={vdd/2} v(xholds.gn)={vdd/2+0.2} v(xholds.gp)={vdd/2-0.45}

.include $ROOT/spice/pair.spice
.include $ROOT/spice/wires.spice
.option gmin=1e-15 abstol=1e-16 itl1=1000

.control
op
let held = (v(xpa1.xu.q) gt v(xpa1.xu.qb)) + (v(xpa2.xu.q) lt v(xpa2.xu.qb)) + (v(xpa3.xu.q) gt v(xpa3.xu.qb)) + (v(xpa4.xu.q) lt v(xpa4.xu.qb))
let held = held + (v(xpa1.xl.q) gt v(xpa1.xl.qb)) + (v(xpa2.xl.q) lt v(xpa2.xl.qb)) + (v(xpa3.xl.q) gt v(xpa3.xl.qb)) + (v(xpa4.xl.q) lt v(xpa4.xl.qb))
let held = held + (v(xps1.xu.q) gt v(xps1.xu.qb)) + (v(xps2.xu.q) lt v(xps2.xu.qb)) + (v(xps3.xu.q) gt v(xps3.xu.qb)) + (v(xps4.xu.q) lt v(xps4.xu.qb))
let held = held + (v(xps1.xl.q) gt v(xps1.xl.qb)) + (v(xps2.xl.q) lt v(xps2.xl.qb)) + (v(xps3.xl.q) gt v(xps3.xl.qb)) + (v(xps4.xl.q) lt v(xps4.xl.qb))
echo "cells_held = $&held"
if held < 16
  echo "a cell lost its data, so no figures"
  quit 1
end
let mid_sleep_mv = 1e3 * (v(vmids) - 0.5 * v(vstks))
let mid_active_mv = 1e3 * (v(vmida) - 0.5 * v(vstka))
let ref_sleep_mv = 1e3 * (v(vrefs) - 0.5 * v(vstks))
let iq_sleep_pa = 1e12 * i(vqs)
let iq_active_ua = 1e6 * i(vqa)
echo "mid_sleep_mv = $&mid_sleep_mv"
echo "mid_active_mv = $&mid_active_mv"
echo "ref_sleep_mv = $&ref_sleep_mv"
echo "iq_sleep_pa = $&iq_sleep_pa"
echo "iq_active_ua = $&iq_active_ua"

* ---- VSTK and VDDH current of the active blocks outside the access bench
* A let on a missing source keeps the old value, so each starts at 1 kA and
* counts only once it has moved.
let i_stk_holder_ua = 1e9
let i_stk_midref_ua = 1e9
let i_stk_railsw_ua = 1e9
let i_stk_wells_ua = 1e9
let i_stk_holder_ua = 1e6 * i(vqa)
let i_stk_midref_ua = 1e6 * i(vqra)
let i_stk_railsw_ua = -1e6 * (i(vddhr) + i(vstkr))
let i_stk_wells_ua = -1e6 * i(vstkw)
let found = 0
let found = (abs(i_stk_holder_ua) lt 1e8) + (abs(i_stk_midref_ua) lt 1e8) + (abs(i_stk_railsw_ua) lt 1e8) + (abs(i_stk_wells_ua) lt 1e8)
if found = 4
  let i_stk_quiescent_ua = i_stk_holder_ua + i_stk_midref_ua + i_stk_railsw_ua + i_stk_wells_ua
  echo "i_stk_holder_ua = $&i_stk_holder_ua"
  echo "i_stk_midref_ua = $&i_stk_midref_ua"
  echo "i_stk_railsw_ua = $&i_stk_railsw_ua"
  echo "i_stk_wells_ua = $&i_stk_wells_ua"
  echo "i_stk_quiescent_ua = $&i_stk_quiescent_ua"
else
  echo "active block currents incomplete"
end
.endc
.end

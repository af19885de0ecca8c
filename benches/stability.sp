* stability.sp  mid-rail holder load-step response
* ============================================================================

* ---- active copy, VSTK at VDDH, HBA high
vstka    vstka  0  {vddh}
vdda     vdda   0  {vdd}
rhbaa    vdda   hbaa  1k
chbaa    hbaa   0     2f
vtib0a   tib0a  0  {vdd}
vtib1a   tib1a  0  0
xnbiasa  vdda 0 ibta ibba iboa nbias
xrefa    vstka 0 vrefa midref
xholda   vstka vmida 0 vdda vrefa hbaa tib0a tib1a ibta ibba iboa holder
xcmidla  vmida 0     sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xcmidha  vstka vmida sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xpa1     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa2     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa3     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa4     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
istepa   0 vmida pwl(0 0 1u 0 1.001u 2u)

* ---- sleep copy, VSTK at VDD, HBA low
vstks    vstks  0  {vdd}
rhbas    0      hbas  1k
chbas    hbas   0     2f
vtib0s   tib0s  0  {vdd}
vtib1s   tib1s  0  0
xnbiass  vstks 0 ibts ibbs ibos nbias
xrefs    vstks 0 vrefs midref
xholds   vstks vmids 0 vstks vrefs hbas tib0s tib1s ibts ibbs ibos holder
xcmidls  vmids 0     sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xcmidhs  vstks vmids sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
xps1     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps2     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps3     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps4     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
isteps   0 vmids pwl(0 0 1m 0 1.001m 10p)

* ---- cell data, so that no cell sits at its metastable point
.nodeset v(xpa1.xu.q)={vddh} v(xpa1.xu.qb)={vddh/2}
.nodeset v(xpa1.xl.q)={vddh/2} v(xpa1.xl.qb)=0
.nodeset v(xpa2.xu.q)={vddh/2} v(xpa2.xu.qb)={vddh}
.nodeset v(xpa2.xl.q)=0 v(xpa2.xl.qb)={vddh/2}
.nodeset v(xpa3.xu.q)={vddh} v(xpa3.xu.qb)={vddh/2}
.nodeset v(xpa3.xl.q)={vddh/2} v(xpa3.xl.qb)=0
.nodeset v(xpa4.xu.q)={vddh/2} v(xpa4.xu.qb)={vddh}
.nodeset v(xpa4.xl.q)=0 v(xpa4.xl.qb)={vddh/2}
.nodeset v(xps1.xu.q)={vdd} v(xps1.xu.qb)={vdd/2}
.nodeset v(xps1.xl.q)={vdd/2} v(xps1.xl.qb)=0
.nodeset v(xps2.xu.q)={vdd/2} v(xps2.xu.qb)={vdd}
.nodeset v(xps2.xl.q)=0 v(xps2.xl.qb)={vdd/2}
.nodeset v(xps3.xu.q)={vdd} v(xps3.xu.qb)={vdd/2}
.nodeset v(xps3.xl.q)={vdd/2} v(xps3.xl.qb)=0
.nodeset v(xps4.xu.q)={vdd/2} v(xps4.xu.qb)={vdd}
.nodeset v(xps4.xl.q)=0 v(xps4.xl.qb)={vdd/2}

.include $ROOT/spice/pair.spice
.option gmin=1e-15 abstol=1e-16

* The sleep step waits for a follower whose time constant is milliseconds,
* so each state gets its own transient.
.control
save v(vmida) v(vmids)
tran 2n 6u
meas tran a0 find v(vmida) at=0.99u
meas tran af find v(vmida) at=6u
meas tran amax max v(vmida) from=1u to=6u
let overshoot_active_pct = 100 * (amax - af) / (af - a0)
echo "overshoot_active_pct = $&overshoot_active_pct"
let step_active_mv = 1e3 * (af - a0)
echo "step_active_mv = $&step_active_mv"

tran 20u 100m
meas tran s0 find v(vmids) at=0.99m
meas tran sf find v(vmids) at=100m
meas tran smax max v(vmids) from=1m to=100m
let overshoot_sleep_pct = 100 * (smax - sf) / (sf - s0)
echo "overshoot_sleep_pct = $&overshoot_sleep_pct"
let step_sleep_mv = 1e3 * (sf - s0)
echo "step_sleep_mv = $&step_sleep_mv"
.endc
.end

* startup.sp  sleep bias start-up from a VDD ramp
* ============================================================================

* ---- supply ramp, stack held at VDD as in reset
vdd      vdd    0  pwl(0 0 10u {vdd})
vbias    vbias  0  pwl(0 0 10u {vdd})
vhba     hba    0  0
vtib0    tib0   0  0
vtib1    tib1   0  0

* ---- bias, reference and holder
xnbias   vbias 0 ibias nbias
xmidref  vdd 0 vref midref
xholder  vdd vmid 0 vdd vref vmid hba tib0 tib1 ibias holder
xcmid    vdd vmid 0 cmid
xcwell   vdd vmid 0 cmidwells

.include $ROOT/spice/wires.spice
.option gmin=1e-15 abstol=1e-16

* Start from zero on every node, so that the bias has to come up by itself.
* The figure is the bias supply current, taken from its own ramp source.
.control
save i(vbias)
tran 1u 3m uic
meas tran ifinal avg i(vbias) from=2.5m to=3m
meas tran iearly avg i(vbias) from=2m to=2.5m
let err = abs(i(vbias) - ifinal) - 0.1 * abs(ifinal)
let tset = 0
meas tran tset when err=0 fall=last
let t_start_us = 1e6 * tset
let i_bias_pa = -1e12 * ifinal
let drift_pct = 100 * abs(iearly - ifinal) / abs(ifinal)
echo "i_bias_pa = $&i_bias_pa"
echo "drift_pct = $&drift_pct"
echo "t_start_us = $&t_start_us"
.endc
.end

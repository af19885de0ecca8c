* stability.sp  mid-rail holder loop gain and load-step response
* ============================================================================

* ---- active copy, VSTK at VDDH, HBA high
vstka    vstka  0  {vddh}
vqa      vstka  hsta  0
vdda     vdda   0  {vdd}
rhbaa    vdda   hbaa  1k
vtib0a   tib0a  0  {vdd}
vtib1a   tib1a  0  0
xnbiasa  vdda 0 iba nbias
xrefa    vstka 0 vrefa midref
xholda   hsta vmida 0 vdda vrefa sensea hbaa tib0a tib1a iba holder
vtiana   vmida  sensea  dc 0 ac 0
itiana   0      sensea  dc 0 ac 0
xcmida   vstka vmida 0 cmid
xcwella  vstka vmida 0 cmidwells
xpa1     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa2     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa3     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
xpa4     vstka vmida 0 vstka vstka vmida vmida vmida 0 pair
istepa   0 vmida dc 0 pulse(0 0 1e6 1 1 1e6 2e6)

* ---- one-window access train on the active copy
* Sixteen accesses at 20 MHz from 1 us, each putting q_access into VMID
* in three lobes shaped after an upper read at fast_hot in the access bench:
* 0.75 from 0.3 to 2.7 ns after EN rises, then -0.29 and +0.54 from 25.85
* to 27 ns, as EN falls. The control block sets the lobes, and the mirror
* image for the other sign; until then they idle. The charge is the largest
* of any access, an upper write at fs_hot with VDDH 3.6 V in the access bench
* (notes/write_charge_cancel.md).
.param q_access = 1.28p
.csparam q_access = q_access
vtrain   vmida  trn  0
itra     0 trn  dc 0 pulse(0 0 1e6 1 1 1e6 2e6)
itrb     0 trn  dc 0 pulse(0 0 1e6 1 1 1e6 2e6)
itrc     0 trn  dc 0 pulse(0 0 1e6 1 1 1e6 2e6)

* ---- sleep copy, VSTK at VDD, HBA low
vstks    vstks  0  {vdd}
vqs      vstks  hsts  0
rhbas    0      hbas  1k
vtib0s   tib0s  0  {vdd}
vtib1s   tib1s  0  0
xnbiass  vstks 0 ibs nbias
xrefs    vstks 0 vrefs midref
xholds   hsts vmids 0 vstks vrefs senses hbas tib0s tib1s ibs holder
vtians   vmids  senses  dc 0 ac 0
itians   0      senses  dc 0 ac 0
xcmids   vstks vmids 0 cmid
xcwells  vstks vmids 0 cmidwells
xps1     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps2     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps3     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
xps4     vstks vmids 0 vstks vstks vmids vmids vmids 0 pair
isteps   0 vmids dc 0 pulse(0 0 1e6 1 1 1e6 2e6)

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

* ---- holder nodes, so that Newton finds the loop without gmin stepping
.nodeset v(vmida)={vddh/2} v(vrefa)={vddh/2} v(xholda.gn)={vddh/2+0.2} v(xholda.gp)={vddh/2-0.45}
.nodeset v(vmids)={vdd/2} v(vrefs)={vdd/2} v(xholds.gn)={vdd/2+0.2} v(xholds.gp)={vdd/2-0.45}

.include $ROOT/spice/pair.spice
.include $ROOT/spice/wires.spice
.option gmin=1e-15 abstol=1e-16 itl1=1000

* Loop gain by Tian's method at the servo input: run 1 injects a voltage
* (vtian), run 2 a current (itian) into SENSE. With v = V(VMID) and i the
* current from VMID towards SENSE, T = 1/D - 1 where
* D = 2 (i1 v2 - v1 i2) + v1 + i2. Code 4 is the sleep copy, codes 0 to 3
* are TIB[1:0] on the active copy.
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
let iq_active_ua = 1e6 * i(vqa)
let iq_sleep_pa = 1e12 * i(vqs)
echo "iq_active_ua = $&iq_active_ua"
echo "iq_sleep_pa = $&iq_sleep_pa"
set iqactive = "$&iq_active_ua"
set iqsleep = "$&iq_sleep_pa"
let vsup = v(vdda)
set supply = "$&vsup"

* ---- loop gain, sleep first, then TIB 00 01 10 11
set pmworst = 1000
set fusleep = 0
set fuactive = 0
foreach code 4 0 1 2 3
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  let level0 = bit0 * $supply
  let level1 = bit1 * $supply
  let sleeping = floor($code / 4)
  set sleep = "$&sleeping"
  set tib = "$&bit1$&bit0"
  alter vtib0a dc = level0
  alter vtib1a dc = level1
  if $sleep > 0
    set copy = s
  else
    set copy = a
  end
  alter vtian$copy acmag = 1
  alter itian$copy acmag = 0
  ac dec 20 1e-4 1e9
  let vprobe = v(vmid$copy)
  let iprobe = -i(vtian$copy)
  set first = "$curplot"
  alter vtian$copy acmag = 0
  alter itian$copy acmag = 1
  ac dec 20 1e-4 1e9
  let vprobe = v(vmid$copy)
  let iprobe = -i(vtian$copy)
  alter itian$copy acmag = 0
  let d = 2 * ({$first}.iprobe * vprobe - {$first}.vprobe * iprobe) + {$first}.vprobe + iprobe
  let loop = 1 / d - 1
  let loopmag = mag(loop)
  let loopphase = 180 / pi * cph(loop)
  let fu = -1
  meas ac fu when loopmag=1 fall=1
  if fu < 0
    echo "no unity-gain crossing, so no phase margin"
    quit 1
  end
  meas ac phase find loopphase at=fu
  let pm = 180 + phase
  let gain0 = loopmag[0]
  if $sleep > 0
    echo "pm_sleep_deg = $&pm"
    echo "fu_sleep_hz = $&fu"
    echo "dc_gain_sleep = $&gain0"
    echo "f_cross_sleep_hz = $&fu"
    set fusleep = "$&fu"
  else
    echo "pm_active_deg_tib$tib = $&pm"
    echo "fu_active_hz_tib$tib = $&fu"
    if $code = 1
      set fuactive = "$&fu"
    end
  end
  if pm < $pmworst
    set pmworst = "$&pm"
  end
end
echo "pm_min_deg = $pmworst"

* ---- load steps from the operating point, default trim
* The step is a quarter of the holder's own supply current, so that it is
* small-signal yet far above drift, and each run lasts ten loop time
* constants. The overshoot is the excursion past the settled value that
* follows the first peak, as a share of that peak. The trough is taken from
* the first peak on, because a loop of low DC gain settles away from the
* level before the step, and that static error is not overshoot.
alter vtib0a dc = $supply
alter vtib1a dc = 0
foreach which 0 1
  if $which = 0
    set copy = s
    let amplitude = 0.25 * $iqsleep * 1e-12
    let fu = $fusleep
  else
    set copy = a
    let amplitude = 0.25 * $iqactive * 1e-6
    let fu = $fuactive
  end
  let delay = 0.5 / fu
  let stop = delay + 10 / fu
  let maxstep = 0.01 / fu
  let rise = 0.001 / fu
  set tdelay = "$&delay"
  set tstop = "$&stop"
  set tmax = "$&maxstep"
  set trise = "$&rise"
  set istep = "$&amplitude"
  if $which = 0
    alter @isteps[pulse] = [ 0 $istep $tdelay $trise $trise $tstop $tstop ]
  else
    alter @istepa[pulse] = [ 0 $istep $tdelay $trise $trise $tstop $tstop ]
  end
  tran $tmax $tstop 0 $tmax
  let before = v(vmid$copy)[0]
  let settled = v(vmid$copy)[length(time) - 1]
  let deviation = v(vmid$copy) - settled
  meas tran peak max deviation from=$tdelay to=$tstop
  let nearpeak = 0.99 * peak
  meas tran tnear when deviation=nearpeak rise=1 from=$tdelay
  set tfrom = "$&tnear"
  meas tran trough min deviation from=$tfrom to=$tstop
  let past = -trough * (trough lt 0)
  let overshoot = 100 * past / peak
  let step_mv = 1e3 * peak
  let settled_mv = 1e3 * (settled - before)
  if $which = 0
    echo "overshoot_sleep_pct = $&overshoot"
    echo "step_sleep_mv = $&step_mv"
    echo "settled_sleep_mv = $&settled_mv"
  else
    echo "overshoot_active_pct = $&overshoot"
    echo "step_active_mv = $&step_mv"
    echo "settled_active_mv = $&settled_mv"
  end
  alter @isteps[pulse] = [ 0 0 1e6 1 1 1e6 2e6 ]
  alter @istepa[pulse] = [ 0 0 1e6 1 1 1e6 2e6 ]
end
* ---- access train, both signs, default trim
* The run lasts twenty active loop periods after the last access, so that a
* string integrator that winds up shows its late peak. The charge taken from
* vtrain over the train is checked against 16 q_access before any figure.
* Vectors live in each run's plot, so the worst is carried in variables.
let stop = 1.8e-6 + 20 / $fuactive
set tstop = "$&stop"
set worst = 0
set worstafter = 0
foreach sign 1 -1
  let lobe_a = $sign * 0.75 * q_access / 1.7e-9
  let lobe_b = -$sign * 0.29 * q_access / 0.125e-9
  let lobe_c = $sign * 0.54 * q_access / 0.725e-9
  set amp_a = "$&lobe_a"
  set amp_b = "$&lobe_b"
  set amp_c = "$&lobe_c"
  alter @itra[pulse] = [ 0 $amp_a 1.0003e-6 0.6e-9 0.8e-9 1.0e-9 50e-9 16 ]
  alter @itrb[pulse] = [ 0 $amp_b 1.02585e-6 0.075e-9 0.075e-9 0.05e-9 50e-9 16 ]
  alter @itrc[pulse] = [ 0 $amp_c 1.02605e-6 0.2e-9 0.25e-9 0.5e-9 50e-9 16 ]
  tran 0.1n $tstop 0 1n
  let offset = v(vmida) - 0.5 * v(vstka)
  let base = offset[0]
  let last = offset[length(time) - 1]
  let qin = 0
  let hi = 10
  let lo = 10
  let thi = -1
  let tlo = -1
  meas tran qin integ i(vtrain) from=0.99e-6 to=1.8e-6
  meas tran hi max offset from=1e-6 to=$tstop
  meas tran lo min offset from=1e-6 to=$tstop
  meas tran thi max_at offset from=1e-6 to=$tstop
  meas tran tlo min_at offset from=1e-6 to=$tstop
  let want = -16 * $sign * q_access
  if abs(qin - want) gt 0.05 * abs(want)
    echo "the train put $&qin C through vtrain, not $&want, so no train figures"
    quit 1
  end
  if (abs(hi) gt 5) or (abs(lo) gt 5) or (thi lt 0) or (tlo lt 0)
    echo "a train measurement failed, so no train figures"
    quit 1
  end
  let peak = hi
  let tpeak = thi
  if abs(lo) gt abs(hi)
    let peak = lo
    let tpeak = tlo
  end
  let peak_mv = 1e3 * peak
  let after_ns = 1e9 * (tpeak - 1.8e-6)
  let base_mv = 1e3 * base
  let end_mv = 1e3 * last
  if $sign > 0
    echo "train_up_mv = $&peak_mv"
    echo "train_up_after_ns = $&after_ns"
    echo "train_up_end_mv = $&end_mv"
  else
    echo "train_down_mv = $&peak_mv"
    echo "train_down_after_ns = $&after_ns"
    echo "train_down_end_mv = $&end_mv"
  end
  if abs(peak_mv) gt abs($worst)
    set worst = "$&peak_mv"
    set worstafter = "$&after_ns"
  end
  set base = "$&base_mv"
end
echo "train_base_mv = $base"
echo "train_mv = $worst"
echo "train_after_ns = $worstafter"
.endc
.end

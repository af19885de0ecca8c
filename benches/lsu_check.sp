* lsu level shifter at slow_cold and with VSTK at VDD
* ============================================================================
* lsu_check.sp  lsu delay, levels and static current
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include cells/lsu.spice
.temp 0
.param vdd_v=1.62 vstk_v=3.0 vmid_v=1.5

* ---- supplies, ramped together with IN low
vdd  vdd  0 pwl(0 0 1u {vdd_v})
vstk vstk 0 pwl(0 0 1u {vstk_v})
vmid vmid 0 pwl(0 0 1u {vmid_v})

* ---- stimulus through 1 kohm
vin  src 0 pulse(0 {vdd_v} 1.2u 0.1n 0.1n 100n 200n)
rin  src in 1k
cin  in 0 2f

* ---- device and loads
xdut in out outb vdd 0 vstk vmid lsu
cout  out  0 0.3p
coutb outb 0 0.05p

.control
set num_threads=1
save in out outb vdd vstk vmid vstk#branch vdd#branch
let runs = 0
while runs < 2
  if runs = 1
    alterparam vstk_v=1.62
    alterparam vmid_v=0.81
    reset
    echo "---- sleep, VSTK at VDD 1.62 V, VMID 0.81 V"
  else
    echo "---- active, VDD 1.62 V, VSTK 3.0 V, VMID 1.5 V, ss, 0 C"
  end
  tran 10p 1.4u 1.19u
  meas tran up_out   find v(out)  at=1.199u
  meas tran up_outb  find v(outb) at=1.199u
  meas tran vt       find v(vstk) at=1.199u
  meas tran vm       find v(vmid) at=1.199u
  let half = (vt + vm) / 2
  meas tran t_rise   trig v(in) val=0.81 rise=1 targ v(out)  val=half rise=1
  meas tran t_fall   trig v(in) val=0.81 fall=1 targ v(out)  val=half fall=1
  meas tran tb_fall  trig v(in) val=0.81 rise=1 targ v(outb) val=half fall=1
  meas tran tb_rise  trig v(in) val=0.81 fall=1 targ v(outb) val=half rise=1
  meas tran out_hi   find v(out)  at=1.299u
  meas tran outb_lo  find v(outb) at=1.299u
  meas tran out_lo   find v(out)  at=1.399u
  meas tran outb_hi  find v(outb) at=1.399u
  meas tran istk_hi  avg vstk#branch from=1.29u to=1.299u
  meas tran istk_lo  avg vstk#branch from=1.39u to=1.399u
  meas tran idd_hi   avg vdd#branch  from=1.29u to=1.299u
  meas tran idd_lo   avg vdd#branch  from=1.39u to=1.399u
  echo "power-up with IN low: out = $&up_out outb = $&up_outb (V)"
  echo "delay out rise, fall = $&t_rise $&t_fall  outb fall, rise = $&tb_fall $&tb_rise (s)"
  echo "IN high: out = $&out_hi outb = $&outb_lo  IN low: out = $&out_lo outb = $&outb_hi (V)"
  echo "static current vstk = $&istk_hi $&istk_lo  vdd = $&idd_hi $&idd_lo (A, IN high, low)"
  let runs = runs + 1
end
.endc
.end

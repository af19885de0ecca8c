* ============================================================================
* access_meas.spice  read checks and access time of the access bench
* ============================================================================
* Reads at 150, 250, 350 ns (upper window) and 450, 550, 650 ns (lower)
* expect 1, 0, 1. Access time is word line 50 % to Q 50 %, on the reads
* whose Q must move: 250 (fall) and 350 (rise) ns upper, 550 and 650 ns lower.

.control
meas tran vdd_at  find v(vdd)  at=1n
meas tran vstk_at find v(vstk) at=1n
meas tran vmid_at find v(vmid) at=1n
let half  = 0.5 * vdd_at
let uhalf = 0.5 * (vstk_at + vmid_at)
let lhalf = 0.5 * vmid_at

* ---- read data, taken before EN falls
meas tran s1 find v(q) at=174n
meas tran s3 find v(q) at=274n
meas tran s5 find v(q) at=374n
meas tran s7 find v(q) at=474n
meas tran s9 find v(q) at=574n
meas tran s11 find v(q) at=674n
let errors = -1
let errors = abs((s1 gt half) - 1) + abs((s3 gt half) - 0) + abs((s5 gt half) - 1) + abs((s7 gt half) - 1) + abs((s9 gt half) - 0) + abs((s11 gt half) - 1)

* ---- word line to Q
meas tran w3  when v(wlu)=uhalf rise=1 from=250n
meas tran q3  when v(q)=half fall=1 from=250n
meas tran w5  when v(wlu)=uhalf rise=1 from=350n
meas tran q5  when v(q)=half rise=1 from=350n
meas tran w9  when v(wll)=lhalf rise=1 from=550n
meas tran q9  when v(q)=half fall=1 from=550n
meas tran w11 when v(wll)=lhalf rise=1 from=650n
meas tran q11 when v(q)=half rise=1 from=650n
let a3 = q3 - w3
let a5 = q5 - w5
let a9 = q9 - w9
let a11 = q11 - w11
let timed = 0
let timed = (a3 gt -1) + (a5 gt -1) + (a9 gt -1) + (a11 gt -1)
compose access values $&a3 $&a5 $&a9 $&a11
let t_access_ns = 1e9 * vecmax(access)

* ---- charge the upper read leaves in VMID
meas tran q_mid integ i(vmid) from=250n to=300n
let q_read_pc = 1e12 * q_mid

if errors ge 0
  echo "errors = $&errors"
end
if timed = 4
  echo "t_access_ns = $&t_access_ns"
else
  echo "access times incomplete"
end
echo "q_read_pc = $&q_read_pc"
.endc

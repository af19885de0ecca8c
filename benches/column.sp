column bench: bit-line load of the drawn column
* ============================================================================
* column.sp  bit-line load of the drawn column
* ============================================================================
* Both windows are precharged for 5 ns, then every word line, strobe and
* precharge device is off. From 6 ns a 2 uA test current drains each bit
* line, and the load is its charge over the step it makes from 6.5 to 7.5 ns.

* ---- supplies
vvdd   vdd    0  {vdd}
vstk   vstk   0  {vddh}
vmid   vmid   0  {vddh/2}

* ---- precharge for the first 5 ns, through 1 kOhm
vpre0  pre0_s 0  PWL(0 {vddh/2} 5n {vddh/2} 5.1n {vddh})
rpre0  pre0_s pre0_n 1k
vpre1  pre1_s 0  PWL(0 0 5n 0 5.1n {vdd})
rpre1  pre1_s pre1_n 1k

* ---- the column with idle word lines and strobes
xcol vstk vmid 0 vdd vmid vmid vmid vmid vmid vmid vmid vmid 0 0 0 0 0 0 0 0
+ pre0_n pre1_n vmid 0 0 bl0 blb0 bl1 blb1 q0 q1 column
cq0    q0     0  10f
cq1    q1     0  10f

* ---- test current out of each bit line
vpull_bl0  bl0  pull_bl0  0
ipull_bl0  pull_bl0  0 PWL(0 0 6n 0 6.1n 2u)
vpull_blb0 blb0 pull_blb0 0
ipull_blb0 pull_blb0 0 PWL(0 0 6n 0 6.1n 2u)
vpull_bl1  bl1  pull_bl1  0
ipull_bl1  pull_bl1  0 PWL(0 0 6n 0 6.1n 2u)
vpull_blb1 blb1 pull_blb1 0
ipull_blb1 pull_blb1 0 PWL(0 0 6n 0 6.1n 2u)

.save v(bl0) v(blb0) v(bl1) v(blb1) i(vpull_bl0) i(vpull_blb0) i(vpull_bl1) i(vpull_blb1)

.control
set num_threads=1
tran 5p 8n
.endc

.include $ROOT/benches/column_meas.spice
.end

Column bench: bit-line and sense-node loads of the drawn column
* ============================================================================
* column.sp  bit-line and sense-node loads of the drawn column
* ============================================================================
* Both windows are precharged for 5 ns, then every word line, strobe and
* precharge device is off. From 6 ns a 2 uA test current drains each bit
* line, and the load is its charge over the step it makes from 6.5 to 7.5 ns.
*
* At 8 ns the bit lines are clamped to their low rails, so the input pairs
* are off, and at 8.5 ns both strobes rise, which releases the reset of XL
* and XR. From 9 ns a 1 uA test current drains all four X nodes together,
* and each load is read from 9.3 to 9.8 ns, before a node falls far enough
* to turn on its cross-coupled NMOS. The X nodes are named as the flat
* nets of the column's extraction (xsa0_xl), which the schematic does not
* have, so a run with --schematic fails.

* ---- supplies
vvdd   vdd    0  {vdd}
vstk   vstk   0  {vddh}
vmid   vmid   0  {vddh/2}

* ---- precharge for the first 5 ns, through 1 kOhm
vpre0  pre0_s 0  PWL(0 {vddh/2} 5n {vddh/2} 5.1n {vddh})
rpre0  pre0_s pre0_n 1k
vpre1  pre1_s 0  PWL(0 0 5n 0 5.1n {vdd})
rpre1  pre1_s pre1_n 1k

* ---- strobes, up at 8.5 ns
vsae0  sae0   0  PWL(0 {vddh/2} 8.5n {vddh/2} 8.6n {vddh})
vsae1  sae1   0  PWL(0 0 8.5n 0 8.6n {vdd})

* ---- the column with idle word lines
xcol vstk vmid 0 vdd vmid vmid vmid vmid vmid vmid vmid vmid 0 0 0 0 0 0 0 0
+ pre0_n pre1_n sae0 sae1 0 bl0 blb0 bl1 blb1 q0 q1 column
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

* ---- bit lines clamped to their low rails from 8 ns
.model clamp sw vt=0.5 vh=0 ron=100 roff=1e15
vclamp clamp  0  PWL(0 0 8n 0 8.1n 1)
sclamp_bl0  bl0  vmid clamp 0 clamp
sclamp_blb0 blb0 vmid clamp 0 clamp
sclamp_bl1  bl1  0    clamp 0 clamp
sclamp_blb1 blb1 0    clamp 0 clamp

* ---- test current out of each X node
vpull_sahi_xl xcol.xsa0_xl pull_sahi_xl 0
ipull_sahi_xl pull_sahi_xl 0 PWL(0 0 9n 0 9.1n 1u)
vpull_sahi_xr xcol.xsa0_xr pull_sahi_xr 0
ipull_sahi_xr pull_sahi_xr 0 PWL(0 0 9n 0 9.1n 1u)
vpull_salo_xl xcol.xsa1_xl pull_salo_xl 0
ipull_salo_xl pull_salo_xl 0 PWL(0 0 9n 0 9.1n 1u)
vpull_salo_xr xcol.xsa1_xr pull_salo_xr 0
ipull_salo_xr pull_salo_xr 0 PWL(0 0 9n 0 9.1n 1u)

.save v(bl0) v(blb0) v(bl1) v(blb1) i(vpull_bl0) i(vpull_blb0) i(vpull_bl1) i(vpull_blb1)
+ v(pull_sahi_xl) v(pull_sahi_xr) v(pull_salo_xl) v(pull_salo_xr)
+ i(vpull_sahi_xl) i(vpull_sahi_xr) i(vpull_salo_xl) i(vpull_salo_xr)

.control
set num_threads=1
tran 5p 10n
.endc

.include $ROOT/benches/column_meas.spice
.end

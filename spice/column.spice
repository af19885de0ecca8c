* ============================================================================
* column.spice  eight stacked pairs with precharge and sensing
* ============================================================================
* Hand-written. Each pair stacks an upper cell (VMID..VSTK, word 8 + r) on a
* lower cell (VSS..VMID, word r). The upper cell's p-well is VMID and its
* n-well VSTK; the lower cell's p-well is VSS and its n-well VMID.

.subckt column VSTK VMID VSS VDD
+ WL0_0 WL0_1 WL0_2 WL0_3 WL0_4 WL0_5 WL0_6 WL0_7
+ WL1_0 WL1_1 WL1_2 WL1_3 WL1_4 WL1_5 WL1_6 WL1_7
+ PRE0_N PRE1_N SAE0 SAE1 SAED0 BL0 BLB0 BL1 BLB1 Q0 Q1

* ---- stacked pairs
* pair 0, upper cell (word 8)
xupper0  VSTK VMID VMID VSTK  BL0 BLB0  WL0_0  bitcell
* pair 0, lower cell (word 0)
xlower0  VMID VSS  VSS  VMID  BL1 BLB1  WL1_0  bitcell
* pair 1, upper cell (word 9)
xupper1  VSTK VMID VMID VSTK  BL0 BLB0  WL0_1  bitcell
* pair 1, lower cell (word 1)
xlower1  VMID VSS  VSS  VMID  BL1 BLB1  WL1_1  bitcell
* pair 2, upper cell (word 10)
xupper2  VSTK VMID VMID VSTK  BL0 BLB0  WL0_2  bitcell
* pair 2, lower cell (word 2)
xlower2  VMID VSS  VSS  VMID  BL1 BLB1  WL1_2  bitcell
* pair 3, upper cell (word 11)
xupper3  VSTK VMID VMID VSTK  BL0 BLB0  WL0_3  bitcell
* pair 3, lower cell (word 3)
xlower3  VMID VSS  VSS  VMID  BL1 BLB1  WL1_3  bitcell
* pair 4, upper cell (word 12)
xupper4  VSTK VMID VMID VSTK  BL0 BLB0  WL0_4  bitcell
* pair 4, lower cell (word 4)
xlower4  VMID VSS  VSS  VMID  BL1 BLB1  WL1_4  bitcell
* pair 5, upper cell (word 13)
xupper5  VSTK VMID VMID VSTK  BL0 BLB0  WL0_5  bitcell
* pair 5, lower cell (word 5)
xlower5  VMID VSS  VSS  VMID  BL1 BLB1  WL1_5  bitcell
* pair 6, upper cell (word 14)
xupper6  VSTK VMID VMID VSTK  BL0 BLB0  WL0_6  bitcell
* pair 6, lower cell (word 6)
xlower6  VMID VSS  VSS  VMID  BL1 BLB1  WL1_6  bitcell
* pair 7, upper cell (word 15)
xupper7  VSTK VMID VMID VSTK  BL0 BLB0  WL0_7  bitcell
* pair 7, lower cell (word 7)
xlower7  VMID VSS  VSS  VMID  BL1 BLB1  WL1_7  bitcell

* ---- precharge
* upper bit lines to VSTK
xpre0  BL0 BLB0  PRE0_N  VSTK  pre_hi
* lower bit lines to VMID
xpre1  BL1 BLB1  PRE1_N  VMID  pre_lo

* ---- sense amplifiers
* upper window, shifted down to Q0 (SAED0 is SAE0 before its shift up)
xsa0   BL0 BLB0  SAE0 SAED0  Q0  VSTK VMID VDD VSS  sa_hi
* lower window, VDD supply
xsa1   BL1 BLB1  SAE1  Q1  VDD VSS  sa_lo
.ends column

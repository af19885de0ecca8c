* access bench: one column, its drivers and 15 load columns, both windows and data

* ============================================================================
* Column with its write drivers and row 0 of each window
* ============================================================================
* Supplies are ideal at the bench boundary. TSAE is at its default 01.

.include $ROOT/spice/wires.spice

* ---- solver
* KLU stopped this deck at its first time step (timestep too small in a sense
* amplifier's latch) where Sparse 1.3 runs it in about the same time.
.option sparse

* ---- supplies
vvdd  vdd  0 {vdd}
vstk  vstk 0 {vddh}
vmid  vmid 0 {vddh/2}

* ---- access controls through 1 kOhm
* EN rises every 50 ns from 100 ns. Inputs change 2 ns before EN rises.
*   100 write word 8 = 1     150 read word 8
*   200 write word 8 = 0     250 read word 8
*   300 write word 8 = 1     350 read word 8
*   400 write word 0 = 1     450 read word 0
*   500 write word 0 = 0     550 read word 0
*   600 write word 0 = 1     650 read word 0
*   700 write word 8 = 0     750 read word 0, its partner, still 1
*   800 write word 0 = 1     850 read word 8, its partner, still 0
ven  en_s  0 PULSE(0 {vdd} 100n 0.1n 0.1n 24.9n 50n 16)
ren  en_s  en 1k
vwe  we_s  0 PWL(0 {vdd} 148n {vdd} 148.1n 0 198n 0 198.1n {vdd} 248n {vdd} 248.1n 0
+ 298n 0 298.1n {vdd} 348n {vdd} 348.1n 0 398n 0 398.1n {vdd} 448n {vdd} 448.1n 0
+ 498n 0 498.1n {vdd} 548n {vdd} 548.1n 0 598n 0 598.1n {vdd} 648n {vdd} 648.1n 0
+ 698n 0 698.1n {vdd} 748n {vdd} 748.1n 0 798n 0 798.1n {vdd} 848n {vdd} 848.1n 0)
rwe  we_s  we 1k
vd   d_s   0 PWL(0 {vdd} 198n {vdd} 198.1n 0 298n 0 298.1n {vdd} 498n {vdd} 498.1n 0 598n 0 598.1n {vdd}
+ 698n {vdd} 698.1n 0 798n 0 798.1n {vdd})
rd   d_s   d 1k
va3  a3_s  0 PWL(0 {vdd} 398n {vdd} 398.1n 0 698n 0 698.1n {vdd} 748n {vdd} 748.1n 0 848n 0 848.1n {vdd})
ra3  a3_s  a3 1k
racc acc   vdd 1k
rts0 tsae0 vdd 1k
rts1 tsae1 0   1k
rsel sel   vstk 1k
rsll sell  vdd  1k

* ---- VMID through one 0 V sense source per block
* Positive current is charge into VMID.
vqcol  vmid_col  vmid 0
vqcell vmid_cell vmid 0
vqpre  vmid_pre  vmid 0
vqsa   vmid_sa   vmid 0
vqwd   vmid_wd   vmid 0
vqrow  vmid_row  vmid 0
vqlsae vmid_lsae vmid 0
vqlpre vmid_lpre vmid 0
vqlwle vmid_lwle vmid 0
vqlden vmid_lden vmid 0
vqldat vmid_ldat vmid 0

* ---- VSTK through one 0 V sense source per block
* Positive current is drawn from VSTK.
vscol  vstk vstk_col  0
vscell vstk vstk_cell 0
vspre  vstk vstk_pre  0
vssa   vstk vstk_sa   0
vsrow  vstk vstk_row  0
vslsae vstk vstk_lsae 0
vslpre vstk vstk_lpre 0
vslwle vstk vstk_lwle 0
vslden vstk vstk_lden 0
vsldat vstk vstk_ldat 0

* ---- access timer and shifts to the upper window
xctl  en we a3 acc tsae0 tsae1 wle0 wle1 pre0_n pre1_n den0 den1 sae0 sae1 vdd 0 ctl
xswle wle0   wle0u wle0ub vdd 0 vstk_lwle vmid_lwle lsu
xspre pre0_n pre0u pre0ub vdd 0 vstk_lpre vmid_lpre lsu
xssae sae0   sae0u sae0ub vdd 0 vstk_lsae vmid_lsae lsu
xsden den0   den0u den0ub vdd 0 vstk_lden vmid_lden lsu
xweu  we a3 0 0 vdd vdd weu sky130_fd_sc_hd__and2_4
xgd   d weu 0 0 vdd vdd dg sky130_fd_sc_hd__and2_1
xsd   dg     du    dub    vdd 0 vstk_ldat vmid_ldat lsu
xinv  d 0 0 vdd vdd db sky130_fd_sc_hd__inv_1

* ---- row 0 drivers and their 16-column word lines
xrh   sel sel sel wle0u wlu vstk_row vmid_row wld_hi
xrl   sell sell sell wle1 wll vmid_row 0 wld_lo

* ---- rows 1..7, unselected, as load on the word-line enables
xrh1  vmid_row sel sel wle0u wlu1 vstk_row vmid_row wld_hi
xrh2  vmid_row sel sel wle0u wlu2 vstk_row vmid_row wld_hi
xrh3  vmid_row sel sel wle0u wlu3 vstk_row vmid_row wld_hi
xrh4  vmid_row sel sel wle0u wlu4 vstk_row vmid_row wld_hi
xrh5  vmid_row sel sel wle0u wlu5 vstk_row vmid_row wld_hi
xrh6  vmid_row sel sel wle0u wlu6 vstk_row vmid_row wld_hi
xrh7  vmid_row sel sel wle0u wlu7 vstk_row vmid_row wld_hi
xrl1  0 sell sell wle1 wll1 vmid_row 0 wld_lo
xrl2  0 sell sell wle1 wll2 vmid_row 0 wld_lo
xrl3  0 sell sell wle1 wll3 vmid_row 0 wld_lo
xrl4  0 sell sell wle1 wll4 vmid_row 0 wld_lo
xrl5  0 sell sell wle1 wll5 vmid_row 0 wld_lo
xrl6  0 sell sell wle1 wll6 vmid_row 0 wld_lo
xrl7  0 sell sell wle1 wll7 vmid_row 0 wld_lo
xwu   wlu wluf 0 wlwire
xwl   wll wllf 0 wlwire

* ---- control lines along the 16 columns, columns 0..7 near
xwp0  pre0u  pre0f  0 ctlwire
xwp1  pre1_n pre1f  0 ctlwire
xws0  sae0u  sae0f  0 ctlwire
xws1  sae1   sae1f  0 ctlwire
xwsd  sae0   sae0df 0 ctlwire
xwd0  den0u  den0f  0 ctlwire
xwd1  den1   den1f  0 ctlwire

* ---- the column (rows 1..7 idle) and its write drivers
xcol vstk_col vmid_col 0 vdd wlu vmid_row vmid_row vmid_row vmid_row vmid_row vmid_row vmid_row wll 0 0 0 0 0 0 0
+ pre0u pre1_n sae0u sae1 sae0 bl0 blb0 bl1 blb1 q0 q1 column
xwdh bl0 blb0 du dub den0u vmid_wd wd_hi
xwdl bl1 blb1 d db den1 0 wd_lo
xmux q0 q1 a3 q vdd 0 omux
xff  en q 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
cq   q 0 10f

* ============================================================================
* The other 15 columns
* ============================================================================
* Each has the cell of row 0 in both windows on bit lines of its own, with
* the bit-line wire, precharge, sense amplifiers and write drivers of a column.
* One off access device per bit line stands for the drain junctions and gate
* overlap of the seven idle cells.

.subckt loadcol VDD VSS WLU WLL PRE0_N PRE1_N SAE0 SAE1 SAED0 DEN0 DEN1 DU DUB D DB
+ MCELL MPRE MSA MWD MROW SCELL SPRE SSA

* ---- cells of row 0
xupper SCELL MCELL MCELL SCELL bl0 blb0 WLU bitcell
xlower MCELL VSS VSS MCELL bl1 blb1 WLL bitcell
xidlu  bl0  MROW bl0  MCELL sky130_fd_pr__nfet_01v8 L=0.15 W=2.94 nf=1 ad=0.8526 as=0 pd=9.94 ps=0 nrd=0.099 nrs=0.099 sa=0 sb=0 sd=0 mult=1 m=1
xidlub blb0 MROW blb0 MCELL sky130_fd_pr__nfet_01v8 L=0.15 W=2.94 nf=1 ad=0.8526 as=0 pd=9.94 ps=0 nrd=0.099 nrs=0.099 sa=0 sb=0 sd=0 mult=1 m=1
xidll  bl1  VSS  bl1  VSS   sky130_fd_pr__nfet_01v8 L=0.15 W=2.94 nf=1 ad=0.8526 as=0 pd=9.94 ps=0 nrd=0.099 nrs=0.099 sa=0 sb=0 sd=0 mult=1 m=1
xidllb blb1 VSS  blb1 VSS   sky130_fd_pr__nfet_01v8 L=0.15 W=2.94 nf=1 ad=0.8526 as=0 pd=9.94 ps=0 nrd=0.099 nrs=0.099 sa=0 sb=0 sd=0 mult=1 m=1
xwire  bl0 blb0 bl1 blb1 VSS colwire

* ---- precharge, sensing and write drivers
xpre0  bl0 blb0 PRE0_N SPRE pre_hi
xpre1  bl1 blb1 PRE1_N MPRE pre_lo
xsa0   bl0 blb0 SAE0 SAED0 q0 SSA MSA VDD VSS sa_hi
xsa1   bl1 blb1 SAE1 q1 VDD VSS sa_lo
xwdh   bl0 blb0 DU DUB DEN0 MWD wd_hi
xwdl   bl1 blb1 D DB DEN1 VSS wd_lo
.ends loadcol

* ---- columns 1..7 near, 8..15 far
xl1  vdd 0 wlu  wll  pre0u pre1_n sae0u sae1  sae0   den0u den1  du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl2  vdd 0 wlu  wll  pre0u pre1_n sae0u sae1  sae0   den0u den1  du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl3  vdd 0 wlu  wll  pre0u pre1_n sae0u sae1  sae0   den0u den1  du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl4  vdd 0 wlu  wll  pre0u pre1_n sae0u sae1  sae0   den0u den1  du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl5  vdd 0 wlu  wll  pre0u pre1_n sae0u sae1  sae0   den0u den1  du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl6  vdd 0 wlu  wll  pre0u pre1_n sae0u sae1  sae0   den0u den1  du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl7  vdd 0 wlu  wll  pre0u pre1_n sae0u sae1  sae0   den0u den1  du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl8  vdd 0 wluf wllf pre0f pre1f  sae0f sae1f sae0df den0f den1f du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl9  vdd 0 wluf wllf pre0f pre1f  sae0f sae1f sae0df den0f den1f du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl10 vdd 0 wluf wllf pre0f pre1f  sae0f sae1f sae0df den0f den1f du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl11 vdd 0 wluf wllf pre0f pre1f  sae0f sae1f sae0df den0f den1f du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl12 vdd 0 wluf wllf pre0f pre1f  sae0f sae1f sae0df den0f den1f du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl13 vdd 0 wluf wllf pre0f pre1f  sae0f sae1f sae0df den0f den1f du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl14 vdd 0 wluf wllf pre0f pre1f  sae0f sae1f sae0df den0f den1f du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol
xl15 vdd 0 wluf wllf pre0f pre1f  sae0f sae1f sae0df den0f den1f du dub d db vmid_cell vmid_pre vmid_sa vmid_wd vmid_row vstk_cell vstk_pre vstk_sa loadcol

* ============================================================================
* Address and data shifters switched as the pattern bench's bus
* ============================================================================
* The pattern bench drives A and D to the inverse of their valid value
* between accesses, while the bench above holds them. One data shifter
* behind its slice's upper-write gate, with the write driver it feeds, and
* one address shifter with four row gates on each output see that bus 2 ns
* before EN rises and 2 ns after it falls in both read cycles of the
* breakdown. In reads only the address shifter switches. Their supplies are
* their own, so no figure above sees them.

vstkbd vstk_bd 0 {vddh}
vstkba vstk_ba 0 {vddh}
vmidbd vmid_bd 0 {vddh/2}
vmidba vmid_ba 0 {vddh/2}
vbus   bus_s   0 PWL(0 0 248n 0 248.1n {vdd} 277n {vdd} 277.1n 0 548n 0 548.1n {vdd} 577n {vdd} 577.1n 0)
rbusd  bus_s   busd 1k
rbusa  bus_s   busa 1k

* ---- data bit, through the upper write gate as in a slice
xgbd  busd weu 0 0 vdd vdd busdg sky130_fd_sc_hd__and2_1
xsbd  busdg bdu bdub vdd 0 vstk_bd vmid_bd lsu
xwdb  vstk_bd vstk_bd bdu bdub vmid_bd vmid_bd wd_hi

* ---- address bit, WLE low as between accesses
xsba  busa bau baub vdd 0 vstk_ba vmid_ba lsu
xrba0 bau  vstk_ba vstk_ba vmid_ba wlba0 vstk_ba vmid_ba wld_hi
xrba1 bau  vstk_ba vstk_ba vmid_ba wlba1 vstk_ba vmid_ba wld_hi
xrba2 bau  vstk_ba vstk_ba vmid_ba wlba2 vstk_ba vmid_ba wld_hi
xrba3 bau  vstk_ba vstk_ba vmid_ba wlba3 vstk_ba vmid_ba wld_hi
xrba4 baub vstk_ba vstk_ba vmid_ba wlba4 vstk_ba vmid_ba wld_hi
xrba5 baub vstk_ba vstk_ba vmid_ba wlba5 vstk_ba vmid_ba wld_hi
xrba6 baub vstk_ba vstk_ba vmid_ba wlba6 vstk_ba vmid_ba wld_hi
xrba7 baub vstk_ba vstk_ba vmid_ba wlba7 vstk_ba vmid_ba wld_hi

.save v(vdd) v(vstk) v(vmid) v(wlu) v(wll) v(q) i(vmid)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(sae0u) v(sae1)
+ i(vqcol) i(vqcell) i(vqpre) i(vqsa) i(vqwd) i(vqrow) i(vqlsae) i(vqlpre) i(vqlwle) i(vqlden) i(vqldat)
+ i(vstk) i(vscol) i(vscell) i(vspre) i(vssa) i(vsrow) i(vslsae) i(vslpre) i(vslwle) i(vslden) i(vsldat)
+ i(vstkbd) i(vstkba) i(vmidbd) i(vmidba)

.control
set num_threads=1
* The access time scattered by 17 ps at slow_cold, with no trend, across
* step limits of 0.1 to 1 ns, so the 1 ns limit is kept for its cost.
tran 0.01n 900n 0 1n
.endc

.include $ROOT/benches/access_meas.spice
.end

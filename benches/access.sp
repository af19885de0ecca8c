* access bench: one column, its drivers, 16-column word-line load, both windows and data

* ============================================================================
* Column with its write drivers and row 0 of each window
* ============================================================================
* Supplies are ideal at the bench boundary. The other 15 columns appear as
* cells on the same word lines. TSAE is at its default 01.

.include $ROOT/spice/wires.spice

* ---- supplies
vvdd  vdd  0 {vdd}
vstk  vstk 0 {vddh}
vmid  vmid 0 {vddh/2}

* ---- access controls through 1 kOhm
* EN rises every 50 ns from 100 ns. Upper window: write 1, read, write 0,
* read, write 1, read; then the lower window the same. Inputs change 2 ns
* before EN rises.
ven  en_s  0 PULSE(0 {vdd} 100n 0.1n 0.1n 24.9n 50n 12)
ren  en_s  en 1k
vwe  we_s  0 PWL(0 {vdd} 148n {vdd} 148.1n 0 198n 0 198.1n {vdd} 248n {vdd} 248.1n 0
+ 298n 0 298.1n {vdd} 348n {vdd} 348.1n 0 398n 0 398.1n {vdd} 448n {vdd} 448.1n 0
+ 498n 0 498.1n {vdd} 548n {vdd} 548.1n 0 598n 0 598.1n {vdd} 648n {vdd} 648.1n 0)
rwe  we_s  we 1k
vd   d_s   0 PWL(0 {vdd} 198n {vdd} 198.1n 0 298n 0 298.1n {vdd} 498n {vdd} 498.1n 0 598n 0 598.1n {vdd})
rd   d_s   d 1k
va3  a3_s  0 PWL(0 {vdd} 398n {vdd} 398.1n 0)
ra3  a3_s  a3 1k
racc acc   vdd 1k
rts0 tsae0 vdd 1k
rts1 tsae1 0   1k
rsel sel   vstk 1k
rsll sell  vdd  1k

* ---- access timer and shifts to the upper window
xctl  en we a3 acc tsae0 tsae1 wle0 wle1 pre0_n pre1_n den0 den1 sae0 sae1 vdd 0 ctl
xswle wle0   wle0u wle0ub vdd 0 vstk vmid lsu
xspre pre0_n pre0u pre0ub vdd 0 vstk vmid lsu
xssae sae0   sae0u sae0ub vdd 0 vstk vmid lsu
xsden den0   den0u den0ub vdd 0 vstk vmid lsu
xsd   d      du    dub    vdd 0 vstk vmid lsu
xinv  d 0 0 vdd vdd db sky130_fd_sc_hd__inv_1

* ---- row 0 drivers and their 16-column word lines
xrh   sel sel sel wle0u wlu vstk vmid wld_hi
xrl   sell sell sell wle1 wll vmid 0 wld_lo
xwu   wlu wluf 0 wlwire
xwl   wll wllf 0 wlwire

* ---- the column (rows 1..7 idle) and its write drivers
xcol vstk vmid 0 vdd wlu vmid vmid vmid vmid vmid vmid vmid wll 0 0 0 0 0 0 0
+ pre0u pre1_n sae0u sae1 sae0 bl0 blb0 bl1 blb1 q0 q1 column
xbw  bl0 blb0 bl1 blb1 0 colwire
xwdh bl0 blb0 du dub den0u vmid wd_hi
xwdl bl1 blb1 d db den1 0 wd_lo
xmux q0 q1 a3 q vdd 0 omux
xff  en q 0 0 vdd vdd qff sky130_fd_sc_hd__dfxtp_1
cq   q 0 10f

* ---- word-line load of the other 15 columns
xlu1  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu2  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu3  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu4  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu5  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu6  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu7  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu8  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu9  vstk vmid vmid vstk vstk vstk wluf bitcell
xlu10 vstk vmid vmid vstk vstk vstk wluf bitcell
xlu11 vstk vmid vmid vstk vstk vstk wluf bitcell
xlu12 vstk vmid vmid vstk vstk vstk wluf bitcell
xlu13 vstk vmid vmid vstk vstk vstk wluf bitcell
xlu14 vstk vmid vmid vstk vstk vstk wluf bitcell
xlu15 vstk vmid vmid vstk vstk vstk wluf bitcell
xll1  vmid 0 0 vmid vmid vmid wllf bitcell
xll2  vmid 0 0 vmid vmid vmid wllf bitcell
xll3  vmid 0 0 vmid vmid vmid wllf bitcell
xll4  vmid 0 0 vmid vmid vmid wllf bitcell
xll5  vmid 0 0 vmid vmid vmid wllf bitcell
xll6  vmid 0 0 vmid vmid vmid wllf bitcell
xll7  vmid 0 0 vmid vmid vmid wllf bitcell
xll8  vmid 0 0 vmid vmid vmid wllf bitcell
xll9  vmid 0 0 vmid vmid vmid wllf bitcell
xll10 vmid 0 0 vmid vmid vmid wllf bitcell
xll11 vmid 0 0 vmid vmid vmid wllf bitcell
xll12 vmid 0 0 vmid vmid vmid wllf bitcell
xll13 vmid 0 0 vmid vmid vmid wllf bitcell
xll14 vmid 0 0 vmid vmid vmid wllf bitcell
xll15 vmid 0 0 vmid vmid vmid wllf bitcell

.save v(vdd) v(vstk) v(vmid) v(wlu) v(wll) v(q) i(vmid)

.control
set num_threads=1
tran 0.01n 700n 0 0.2n
.endc

.include $ROOT/benches/access_meas.spice
.end

* ============================================================================
* access_meas.spice  read checks and access time of the access bench
* ============================================================================
* Reads at 150, 250, 350 ns (upper window) and 450, 550, 650 ns (lower)
* expect 1, 0, 1. The read of word 0 at 750 ns expects 1 after word 8 was
* written 0, and the read of word 8 at 850 ns expects 0 after word 0 was
* written 1, so a write that reaches its partner word counts as an error.
* Access time is word line 50 % to Q 50 %, on the reads whose Q must move:
* 250 (fall) and 350 (rise) ns upper, 550 and 650 ns lower.
* Charges into VMID and from VSTK are taken over the read cycles at 250 and
* 550 ns, from 1 ns before EN rises until 3 ns before the next cycle's data
* changes. Charges of a write are taken over the writes of 1 at 300 and
* 600 ns, from 1 ns before their inputs change until 1 ns after the next
* cycle's inputs change, since the upper write select falls there.

.control
meas tran vdd_at  find v(vdd)  at=1n
meas tran vstk_at find v(vstk) at=1n
meas tran vmid_at find v(vmid) at=1n
let half  = 0.5 * vdd_at
let uhalf = 0.5 * (vstk_at + vmid_at)
let lhalf = 0.5 * vmid_at

* ---- read data, taken before EN falls
* A read that fails to measure keeps 1 kV and voids the error count.
let samples = 0
foreach read 1 3 5 7 9 11 13 15
  let s$read = 1e3
end
meas tran s1 find v(q) at=174n
meas tran s3 find v(q) at=274n
meas tran s5 find v(q) at=374n
meas tran s7 find v(q) at=474n
meas tran s9 find v(q) at=574n
meas tran s11 find v(q) at=674n
meas tran s13 find v(q) at=774n
meas tran s15 find v(q) at=874n
let samples = (s1 lt 100) + (s3 lt 100) + (s5 lt 100) + (s7 lt 100)
let samples = samples + (s9 lt 100) + (s11 lt 100) + (s13 lt 100) + (s15 lt 100)
let errors = abs((s1 gt half) - 1) + abs((s3 gt half) - 0) + abs((s5 gt half) - 1) + abs((s7 gt half) - 1) + abs((s9 gt half) - 0) + abs((s11 gt half) - 1)
let errors = errors + abs((s13 gt half) - 1) + abs((s15 gt half) - 0)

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
* compose would read a negative entry as a subtraction from the one before
let upper_worst = 0.5 * (a3 + a5 + abs(a3 - a5))
let lower_worst = 0.5 * (a9 + a11 + abs(a9 - a11))
let t_access_ns = 0.5e9 * (upper_worst + lower_worst + abs(upper_worst - lower_worst))

* ---- charge into VMID over one read cycle of each window
* Each block reaches VMID through its own sense source, so the blocks add up
* to the total and q_read_rest_pc shows any connection that bypasses them.
* A failed meas keeps its old value, so each starts at 1 C and counts only
* once it has moved.
let q_up = 1
let q_lo = 1
let qu_col = 1
let qu_cell = 1
let qu_pre = 1
let qu_sa = 1
let qu_wd = 1
let qu_row = 1
let qu_lsae = 1
let qu_lpre = 1
let qu_lwle = 1
let qu_lden = 1
let qu_ldat = 1
let ql_col = 1
let ql_cell = 1
let ql_pre = 1
let ql_sa = 1
let ql_wd = 1
let ql_row = 1
let ql_lsae = 1
let ql_lpre = 1
let ql_lwle = 1
let ql_lden = 1
let ql_ldat = 1
meas tran q_up integ i(vmid) from=249n to=297n
meas tran q_lo integ i(vmid) from=549n to=597n
meas tran qu_col integ i(vqcol) from=249n to=297n
meas tran qu_cell integ i(vqcell) from=249n to=297n
meas tran qu_pre integ i(vqpre) from=249n to=297n
meas tran qu_sa integ i(vqsa) from=249n to=297n
meas tran qu_wd integ i(vqwd) from=249n to=297n
meas tran qu_row integ i(vqrow) from=249n to=297n
meas tran qu_lsae integ i(vqlsae) from=249n to=297n
meas tran qu_lpre integ i(vqlpre) from=249n to=297n
meas tran qu_lwle integ i(vqlwle) from=249n to=297n
meas tran qu_lden integ i(vqlden) from=249n to=297n
meas tran qu_ldat integ i(vqldat) from=249n to=297n
meas tran ql_col integ i(vqcol) from=549n to=597n
meas tran ql_cell integ i(vqcell) from=549n to=597n
meas tran ql_pre integ i(vqpre) from=549n to=597n
meas tran ql_sa integ i(vqsa) from=549n to=597n
meas tran ql_wd integ i(vqwd) from=549n to=597n
meas tran ql_row integ i(vqrow) from=549n to=597n
meas tran ql_lsae integ i(vqlsae) from=549n to=597n
meas tran ql_lpre integ i(vqlpre) from=549n to=597n
meas tran ql_lwle integ i(vqlwle) from=549n to=597n
meas tran ql_lden integ i(vqlden) from=549n to=597n
meas tran ql_ldat integ i(vqldat) from=549n to=597n
let charged = 0
let charged = charged + (abs(q_up) lt 0.5) + (abs(q_lo) lt 0.5) + (abs(qu_col) lt 0.5) + (abs(qu_cell) lt 0.5)
let charged = charged + (abs(qu_pre) lt 0.5) + (abs(qu_sa) lt 0.5) + (abs(qu_wd) lt 0.5) + (abs(qu_row) lt 0.5)
let charged = charged + (abs(qu_lsae) lt 0.5) + (abs(qu_lpre) lt 0.5) + (abs(qu_lwle) lt 0.5) + (abs(qu_lden) lt 0.5)
let charged = charged + (abs(qu_ldat) lt 0.5) + (abs(ql_col) lt 0.5) + (abs(ql_cell) lt 0.5) + (abs(ql_pre) lt 0.5)
let charged = charged + (abs(ql_sa) lt 0.5) + (abs(ql_wd) lt 0.5) + (abs(ql_row) lt 0.5) + (abs(ql_lsae) lt 0.5)
let charged = charged + (abs(ql_lpre) lt 0.5) + (abs(ql_lwle) lt 0.5) + (abs(ql_lden) lt 0.5) + (abs(ql_ldat) lt 0.5)
let q_read_pc = 1e12 * q_up
let q_read_lo_pc = 1e12 * q_lo
let q_read_column_pc = 1e12 * qu_col
let q_read_cells_pc = 1e12 * qu_cell
let q_read_precharge_pc = 1e12 * qu_pre
let q_read_sense_pc = 1e12 * qu_sa
let q_read_write_pc = 1e12 * qu_wd
let q_read_rows_pc = 1e12 * qu_row
let q_read_lsu_sae_pc = 1e12 * qu_lsae
let q_read_lsu_pre_pc = 1e12 * qu_lpre
let q_read_lsu_wle_pc = 1e12 * qu_lwle
let q_read_lsu_den_pc = 1e12 * qu_lden
let q_read_lsu_data_pc = 1e12 * qu_ldat
let q_read_lo_column_pc = 1e12 * ql_col
let q_read_lo_cells_pc = 1e12 * ql_cell
let q_read_lo_precharge_pc = 1e12 * ql_pre
let q_read_lo_sense_pc = 1e12 * ql_sa
let q_read_lo_write_pc = 1e12 * ql_wd
let q_read_lo_rows_pc = 1e12 * ql_row
let q_read_lo_lsu_sae_pc = 1e12 * ql_lsae
let q_read_lo_lsu_pre_pc = 1e12 * ql_lpre
let q_read_lo_lsu_wle_pc = 1e12 * ql_lwle
let q_read_lo_lsu_den_pc = 1e12 * ql_lden
let q_read_lo_lsu_data_pc = 1e12 * ql_ldat
let q_read_rest_pc = q_read_pc - q_read_column_pc - q_read_cells_pc - q_read_precharge_pc - q_read_sense_pc - q_read_write_pc - q_read_rows_pc
let q_read_rest_pc = q_read_rest_pc - q_read_lsu_sae_pc - q_read_lsu_pre_pc - q_read_lsu_wle_pc - q_read_lsu_den_pc - q_read_lsu_data_pc
let q_read_lo_rest_pc = q_read_lo_pc - q_read_lo_column_pc - q_read_lo_cells_pc - q_read_lo_precharge_pc - q_read_lo_sense_pc - q_read_lo_write_pc - q_read_lo_rows_pc
let q_read_lo_rest_pc = q_read_lo_rest_pc - q_read_lo_lsu_sae_pc - q_read_lo_lsu_pre_pc - q_read_lo_lsu_wle_pc - q_read_lo_lsu_den_pc - q_read_lo_lsu_data_pc

* ---- charge into VMID over one write of each window
* The same sense sources as the reads, over the writes of 1 at 300 and 600 ns.
let qw_up = 1
let qw_lo = 1
let qw_up_col = 1
let qw_up_cell = 1
let qw_up_pre = 1
let qw_up_sa = 1
let qw_up_wd = 1
let qw_up_row = 1
let qw_up_lsae = 1
let qw_up_lpre = 1
let qw_up_lwle = 1
let qw_up_lden = 1
let qw_up_ldat = 1
let qw_lo_col = 1
let qw_lo_cell = 1
let qw_lo_pre = 1
let qw_lo_sa = 1
let qw_lo_wd = 1
let qw_lo_row = 1
let qw_lo_lsae = 1
let qw_lo_lpre = 1
let qw_lo_lwle = 1
let qw_lo_lden = 1
let qw_lo_ldat = 1
meas tran qw_up integ i(vmid) from=297n to=349n
meas tran qw_lo integ i(vmid) from=597n to=649n
meas tran qw_up_col integ i(vqcol) from=297n to=349n
meas tran qw_up_cell integ i(vqcell) from=297n to=349n
meas tran qw_up_pre integ i(vqpre) from=297n to=349n
meas tran qw_up_sa integ i(vqsa) from=297n to=349n
meas tran qw_up_wd integ i(vqwd) from=297n to=349n
meas tran qw_up_row integ i(vqrow) from=297n to=349n
meas tran qw_up_lsae integ i(vqlsae) from=297n to=349n
meas tran qw_up_lpre integ i(vqlpre) from=297n to=349n
meas tran qw_up_lwle integ i(vqlwle) from=297n to=349n
meas tran qw_up_lden integ i(vqlden) from=297n to=349n
meas tran qw_up_ldat integ i(vqldat) from=297n to=349n
meas tran qw_lo_col integ i(vqcol) from=597n to=649n
meas tran qw_lo_cell integ i(vqcell) from=597n to=649n
meas tran qw_lo_pre integ i(vqpre) from=597n to=649n
meas tran qw_lo_sa integ i(vqsa) from=597n to=649n
meas tran qw_lo_wd integ i(vqwd) from=597n to=649n
meas tran qw_lo_row integ i(vqrow) from=597n to=649n
meas tran qw_lo_lsae integ i(vqlsae) from=597n to=649n
meas tran qw_lo_lpre integ i(vqlpre) from=597n to=649n
meas tran qw_lo_lwle integ i(vqlwle) from=597n to=649n
meas tran qw_lo_lden integ i(vqlden) from=597n to=649n
meas tran qw_lo_ldat integ i(vqldat) from=597n to=649n
let wcharged = 0
let wcharged = wcharged + (abs(qw_up) lt 0.5) + (abs(qw_lo) lt 0.5) + (abs(qw_up_col) lt 0.5) + (abs(qw_up_cell) lt 0.5)
let wcharged = wcharged + (abs(qw_up_pre) lt 0.5) + (abs(qw_up_sa) lt 0.5) + (abs(qw_up_wd) lt 0.5) + (abs(qw_up_row) lt 0.5)
let wcharged = wcharged + (abs(qw_up_lsae) lt 0.5) + (abs(qw_up_lpre) lt 0.5) + (abs(qw_up_lwle) lt 0.5) + (abs(qw_up_lden) lt 0.5)
let wcharged = wcharged + (abs(qw_up_ldat) lt 0.5) + (abs(qw_lo_col) lt 0.5) + (abs(qw_lo_cell) lt 0.5) + (abs(qw_lo_pre) lt 0.5)
let wcharged = wcharged + (abs(qw_lo_sa) lt 0.5) + (abs(qw_lo_wd) lt 0.5) + (abs(qw_lo_row) lt 0.5) + (abs(qw_lo_lsae) lt 0.5)
let wcharged = wcharged + (abs(qw_lo_lpre) lt 0.5) + (abs(qw_lo_lwle) lt 0.5) + (abs(qw_lo_lden) lt 0.5) + (abs(qw_lo_ldat) lt 0.5)
let q_write_pc = 1e12 * qw_up
let q_write_column_pc = 1e12 * qw_up_col
let q_write_cells_pc = 1e12 * qw_up_cell
let q_write_precharge_pc = 1e12 * qw_up_pre
let q_write_sense_pc = 1e12 * qw_up_sa
let q_write_write_pc = 1e12 * qw_up_wd
let q_write_rows_pc = 1e12 * qw_up_row
let q_write_lsu_sae_pc = 1e12 * qw_up_lsae
let q_write_lsu_pre_pc = 1e12 * qw_up_lpre
let q_write_lsu_wle_pc = 1e12 * qw_up_lwle
let q_write_lsu_den_pc = 1e12 * qw_up_lden
let q_write_lsu_data_pc = 1e12 * qw_up_ldat
let q_write_lo_pc = 1e12 * qw_lo
let q_write_lo_column_pc = 1e12 * qw_lo_col
let q_write_lo_cells_pc = 1e12 * qw_lo_cell
let q_write_lo_precharge_pc = 1e12 * qw_lo_pre
let q_write_lo_sense_pc = 1e12 * qw_lo_sa
let q_write_lo_write_pc = 1e12 * qw_lo_wd
let q_write_lo_rows_pc = 1e12 * qw_lo_row
let q_write_lo_lsu_sae_pc = 1e12 * qw_lo_lsae
let q_write_lo_lsu_pre_pc = 1e12 * qw_lo_lpre
let q_write_lo_lsu_wle_pc = 1e12 * qw_lo_lwle
let q_write_lo_lsu_den_pc = 1e12 * qw_lo_lden
let q_write_lo_lsu_data_pc = 1e12 * qw_lo_ldat
let q_write_rest_pc = q_write_pc - q_write_column_pc - q_write_cells_pc - q_write_precharge_pc - q_write_sense_pc - q_write_write_pc - q_write_rows_pc
let q_write_rest_pc = q_write_rest_pc - q_write_lsu_sae_pc - q_write_lsu_pre_pc - q_write_lsu_wle_pc - q_write_lsu_den_pc - q_write_lsu_data_pc
let q_write_lo_rest_pc = q_write_lo_pc - q_write_lo_column_pc - q_write_lo_cells_pc - q_write_lo_precharge_pc - q_write_lo_sense_pc - q_write_lo_write_pc - q_write_lo_rows_pc
let q_write_lo_rest_pc = q_write_lo_rest_pc - q_write_lo_lsu_sae_pc - q_write_lo_lsu_pre_pc - q_write_lo_lsu_wle_pc - q_write_lo_lsu_den_pc - q_write_lo_lsu_data_pc

* ---- bit-line split at the strobe
* BL minus BLB at the 50 % point of the strobe that fires each window's sense
* amplifier (the shifted SAE0 at the column, SAE1), signed so that a split
* toward the stored value is positive. Each window's worst of its read of 0
* and its read of 1 is kept. A missed crossing leaves 1 kV, which is refused.
let bu3 = 1e3
let bbu3 = 1e3
let bu5 = 1e3
let bbu5 = 1e3
let bl9 = 1e3
let bbl9 = 1e3
let bl11 = 1e3
let bbl11 = 1e3
meas tran bu3  find v(bl0)  when v(sae0u)=uhalf rise=1 from=250n
meas tran bbu3 find v(blb0) when v(sae0u)=uhalf rise=1 from=250n
meas tran bu5  find v(bl0)  when v(sae0u)=uhalf rise=1 from=350n
meas tran bbu5 find v(blb0) when v(sae0u)=uhalf rise=1 from=350n
meas tran bl9  find v(bl1)  when v(sae1)=half rise=1 from=550n
meas tran bbl9 find v(blb1) when v(sae1)=half rise=1 from=550n
meas tran bl11  find v(bl1)  when v(sae1)=half rise=1 from=650n
meas tran bbl11 find v(blb1) when v(sae1)=half rise=1 from=650n
let strobed = 0
let strobed = (bu3 lt 100) + (bbu3 lt 100) + (bu5 lt 100) + (bbu5 lt 100)
let strobed = strobed + (bl9 lt 100) + (bbl9 lt 100) + (bl11 lt 100) + (bbl11 lt 100)
let split_u3 = 1e3 * (bbu3 - bu3)
let split_u5 = 1e3 * (bu5 - bbu5)
let split_l9 = 1e3 * (bbl9 - bl9)
let split_l11 = 1e3 * (bl11 - bbl11)
let split_sae_hi_mv = 0.5 * (split_u3 + split_u5 - abs(split_u3 - split_u5))
let split_sae_lo_mv = 0.5 * (split_l9 + split_l11 - abs(split_l9 - split_l11))

* ---- VSTK current by block over a pair of reads, upper then lower
* Each block's charge from VSTK over both read cycles is divided by the
* pair's 100 ns at 20 MHz, since the 2 ns left out of each cycle hold only
* the next cycle's data change, which a pair of reads does not have.
* Figures are scaled to the macro's counts: 16/15 for the blocks of the 15
* load columns, 16 data shifters, and the bus shifters by transition. Their
* charge per transition is the mean of a rise and a fall in each window,
* and in the alternating reads every data bit switches 1.5 times a cycle
* and the row address bits 1.5, 1.75 and 1.875 times. The data bus reaches
* its shifter through the upper-write gate, so in reads that term holds only
* what the gate lets through.
let su_tot = 1
let sl_tot = 1
let su_col = 1
let sl_col = 1
let su_cell = 1
let sl_cell = 1
let su_pre = 1
let sl_pre = 1
let su_sa = 1
let sl_sa = 1
let su_row = 1
let sl_row = 1
let su_lsae = 1
let sl_lsae = 1
let su_lpre = 1
let sl_lpre = 1
let su_lwle = 1
let sl_lwle = 1
let su_lden = 1
let sl_lden = 1
let su_ldat = 1
let sl_ldat = 1
let sb_du = 1
let sb_dl = 1
let sb_au = 1
let sb_al = 1
let mb_du = 1
let mb_dl = 1
let mb_au = 1
let mb_al = 1
meas tran su_tot integ i(vstk) from=249n to=297n
meas tran sl_tot integ i(vstk) from=549n to=597n
meas tran su_col integ i(vscol) from=249n to=297n
meas tran sl_col integ i(vscol) from=549n to=597n
meas tran su_cell integ i(vscell) from=249n to=297n
meas tran sl_cell integ i(vscell) from=549n to=597n
meas tran su_pre integ i(vspre) from=249n to=297n
meas tran sl_pre integ i(vspre) from=549n to=597n
meas tran su_sa integ i(vssa) from=249n to=297n
meas tran sl_sa integ i(vssa) from=549n to=597n
meas tran su_row integ i(vsrow) from=249n to=297n
meas tran sl_row integ i(vsrow) from=549n to=597n
meas tran su_lsae integ i(vslsae) from=249n to=297n
meas tran sl_lsae integ i(vslsae) from=549n to=597n
meas tran su_lpre integ i(vslpre) from=249n to=297n
meas tran sl_lpre integ i(vslpre) from=549n to=597n
meas tran su_lwle integ i(vslwle) from=249n to=297n
meas tran sl_lwle integ i(vslwle) from=549n to=597n
meas tran su_lden integ i(vslden) from=249n to=297n
meas tran sl_lden integ i(vslden) from=549n to=597n
meas tran su_ldat integ i(vsldat) from=249n to=297n
meas tran sl_ldat integ i(vsldat) from=549n to=597n
meas tran sb_du integ i(vstkbd) from=247n to=297n
meas tran sb_dl integ i(vstkbd) from=547n to=597n
meas tran sb_au integ i(vstkba) from=247n to=297n
meas tran sb_al integ i(vstkba) from=547n to=597n
meas tran mb_du integ i(vmidbd) from=247n to=297n
meas tran mb_dl integ i(vmidbd) from=547n to=597n
meas tran mb_au integ i(vmidba) from=247n to=297n
meas tran mb_al integ i(vmidba) from=547n to=597n
let drawn = 0
let drawn = drawn + (abs(su_tot) lt 0.5) + (abs(sl_tot) lt 0.5) + (abs(su_col) lt 0.5) + (abs(sl_col) lt 0.5)
let drawn = drawn + (abs(su_cell) lt 0.5) + (abs(sl_cell) lt 0.5) + (abs(su_pre) lt 0.5) + (abs(sl_pre) lt 0.5)
let drawn = drawn + (abs(su_sa) lt 0.5) + (abs(sl_sa) lt 0.5) + (abs(su_row) lt 0.5) + (abs(sl_row) lt 0.5)
let drawn = drawn + (abs(su_lsae) lt 0.5) + (abs(sl_lsae) lt 0.5) + (abs(su_lpre) lt 0.5) + (abs(sl_lpre) lt 0.5)
let drawn = drawn + (abs(su_lwle) lt 0.5) + (abs(sl_lwle) lt 0.5) + (abs(su_lden) lt 0.5) + (abs(sl_lden) lt 0.5)
let drawn = drawn + (abs(su_ldat) lt 0.5) + (abs(sl_ldat) lt 0.5) + (abs(sb_du) lt 0.5) + (abs(sb_dl) lt 0.5)
let drawn = drawn + (abs(sb_au) lt 0.5) + (abs(sb_al) lt 0.5) + (abs(mb_du) lt 0.5) + (abs(mb_dl) lt 0.5)
let drawn = drawn + (abs(mb_au) lt 0.5) + (abs(mb_al) lt 0.5) + (abs(q_up) lt 0.5) + (abs(q_lo) lt 0.5)
let drawn = drawn + (abs(qu_ldat) lt 0.5) + (abs(ql_ldat) lt 0.5)
let pair = 100e-9
let cycle = 50e-9
let data_switch = -0.25 * (sb_du + sb_dl)
let address_switch = -0.25 * (sb_au + sb_al)
let i_stk_cells_ua = 1e6 * (16 / 15) * (su_cell + sl_cell) / pair
let i_stk_precharge_ua = 1e6 * (16 / 15) * (su_pre + sl_pre) / pair
let i_stk_sense_ua = 1e6 * (16 / 15) * (su_sa + sl_sa) / pair
let i_stk_rows_ua = 1e6 * (su_row + sl_row) / pair
let i_stk_lsu_sae_ua = 1e6 * (su_lsae + sl_lsae) / pair
let i_stk_lsu_pre_ua = 1e6 * (su_lpre + sl_lpre) / pair
let i_stk_lsu_wle_ua = 1e6 * (su_lwle + sl_lwle) / pair
let i_stk_lsu_den_ua = 1e6 * (su_lden + sl_lden) / pair
let i_stk_lsu_data_ua = 1e6 * (16 * (su_ldat + sl_ldat) / pair + 16 * 1.5 * data_switch / cycle)
let i_stk_lsu_address_ua = 1e6 * (1.5 + 1.75 + 1.875) * address_switch / cycle
let i_stk_read_pair_ua = i_stk_cells_ua + i_stk_precharge_ua + i_stk_sense_ua + i_stk_rows_ua
let i_stk_read_pair_ua = i_stk_read_pair_ua + i_stk_lsu_sae_ua + i_stk_lsu_pre_ua + i_stk_lsu_wle_ua + i_stk_lsu_den_ua
let i_stk_read_pair_ua = i_stk_read_pair_ua + i_stk_lsu_data_ua + i_stk_lsu_address_ua
let i_stk_column_ua = 1e6 * (su_col + sl_col) / pair
let sensed = su_col + sl_col + su_cell + sl_cell + su_pre + sl_pre + su_sa + sl_sa + su_row + sl_row
let sensed = sensed + su_lsae + sl_lsae + su_lpre + sl_lpre + su_lwle + sl_lwle + su_lden + sl_lden + su_ldat + sl_ldat
let i_stk_rest_ua = -1e6 * (su_tot + sl_tot + sensed) / pair

* ---- net current into VMID over the pair, macro counts
* The holder sinks it to VSS when positive and sources it from VSTK when
* negative. The bench holds one of the 16 data shifters.
let i_mid_net_ua = (q_up + q_lo + 15 * (qu_ldat + ql_ldat)) / pair
let i_mid_net_ua = 1e6 * (i_mid_net_ua + (16 * 1.5 * (mb_du + mb_dl) + (1.5 + 1.75 + 1.875) * (mb_au + mb_al)) / (4 * cycle))

if samples = 8
  echo "errors = $&errors"
else
  echo "read data incomplete"
end
if timed = 4
  echo "t_access_ns = $&t_access_ns"
else
  echo "access times incomplete"
end
if charged = 24
  echo "q_read_pc = $&q_read_pc"
  echo "q_read_column_pc = $&q_read_column_pc"
  echo "q_read_cells_pc = $&q_read_cells_pc"
  echo "q_read_precharge_pc = $&q_read_precharge_pc"
  echo "q_read_sense_pc = $&q_read_sense_pc"
  echo "q_read_write_pc = $&q_read_write_pc"
  echo "q_read_rows_pc = $&q_read_rows_pc"
  echo "q_read_lsu_sae_pc = $&q_read_lsu_sae_pc"
  echo "q_read_lsu_pre_pc = $&q_read_lsu_pre_pc"
  echo "q_read_lsu_wle_pc = $&q_read_lsu_wle_pc"
  echo "q_read_lsu_den_pc = $&q_read_lsu_den_pc"
  echo "q_read_lsu_data_pc = $&q_read_lsu_data_pc"
  echo "q_read_rest_pc = $&q_read_rest_pc"
  echo "q_read_lo_pc = $&q_read_lo_pc"
  echo "q_read_lo_column_pc = $&q_read_lo_column_pc"
  echo "q_read_lo_cells_pc = $&q_read_lo_cells_pc"
  echo "q_read_lo_precharge_pc = $&q_read_lo_precharge_pc"
  echo "q_read_lo_sense_pc = $&q_read_lo_sense_pc"
  echo "q_read_lo_write_pc = $&q_read_lo_write_pc"
  echo "q_read_lo_rows_pc = $&q_read_lo_rows_pc"
  echo "q_read_lo_lsu_sae_pc = $&q_read_lo_lsu_sae_pc"
  echo "q_read_lo_lsu_pre_pc = $&q_read_lo_lsu_pre_pc"
  echo "q_read_lo_lsu_wle_pc = $&q_read_lo_lsu_wle_pc"
  echo "q_read_lo_lsu_den_pc = $&q_read_lo_lsu_den_pc"
  echo "q_read_lo_lsu_data_pc = $&q_read_lo_lsu_data_pc"
  echo "q_read_lo_rest_pc = $&q_read_lo_rest_pc"
else
  echo "charges into VMID incomplete"
end
if wcharged = 24
  echo "q_write_pc = $&q_write_pc"
  echo "q_write_column_pc = $&q_write_column_pc"
  echo "q_write_cells_pc = $&q_write_cells_pc"
  echo "q_write_precharge_pc = $&q_write_precharge_pc"
  echo "q_write_sense_pc = $&q_write_sense_pc"
  echo "q_write_write_pc = $&q_write_write_pc"
  echo "q_write_rows_pc = $&q_write_rows_pc"
  echo "q_write_lsu_sae_pc = $&q_write_lsu_sae_pc"
  echo "q_write_lsu_pre_pc = $&q_write_lsu_pre_pc"
  echo "q_write_lsu_wle_pc = $&q_write_lsu_wle_pc"
  echo "q_write_lsu_den_pc = $&q_write_lsu_den_pc"
  echo "q_write_lsu_data_pc = $&q_write_lsu_data_pc"
  echo "q_write_rest_pc = $&q_write_rest_pc"
  echo "q_write_lo_pc = $&q_write_lo_pc"
  echo "q_write_lo_column_pc = $&q_write_lo_column_pc"
  echo "q_write_lo_cells_pc = $&q_write_lo_cells_pc"
  echo "q_write_lo_precharge_pc = $&q_write_lo_precharge_pc"
  echo "q_write_lo_sense_pc = $&q_write_lo_sense_pc"
  echo "q_write_lo_write_pc = $&q_write_lo_write_pc"
  echo "q_write_lo_rows_pc = $&q_write_lo_rows_pc"
  echo "q_write_lo_lsu_sae_pc = $&q_write_lo_lsu_sae_pc"
  echo "q_write_lo_lsu_pre_pc = $&q_write_lo_lsu_pre_pc"
  echo "q_write_lo_lsu_wle_pc = $&q_write_lo_lsu_wle_pc"
  echo "q_write_lo_lsu_den_pc = $&q_write_lo_lsu_den_pc"
  echo "q_write_lo_lsu_data_pc = $&q_write_lo_lsu_data_pc"
  echo "q_write_lo_rest_pc = $&q_write_lo_rest_pc"
else
  echo "charges of the writes incomplete"
end
if strobed = 8
  echo "split_sae_hi_mv = $&split_sae_hi_mv"
  echo "split_sae_lo_mv = $&split_sae_lo_mv"
else
  echo "splits at the strobe incomplete"
end
if drawn = 34
  echo "i_stk_cells_ua = $&i_stk_cells_ua"
  echo "i_stk_precharge_ua = $&i_stk_precharge_ua"
  echo "i_stk_sense_ua = $&i_stk_sense_ua"
  echo "i_stk_rows_ua = $&i_stk_rows_ua"
  echo "i_stk_lsu_sae_ua = $&i_stk_lsu_sae_ua"
  echo "i_stk_lsu_pre_ua = $&i_stk_lsu_pre_ua"
  echo "i_stk_lsu_wle_ua = $&i_stk_lsu_wle_ua"
  echo "i_stk_lsu_den_ua = $&i_stk_lsu_den_ua"
  echo "i_stk_lsu_data_ua = $&i_stk_lsu_data_ua"
  echo "i_stk_lsu_address_ua = $&i_stk_lsu_address_ua"
  echo "i_stk_read_pair_ua = $&i_stk_read_pair_ua"
  echo "i_stk_column_ua = $&i_stk_column_ua"
  echo "i_stk_rest_ua = $&i_stk_rest_ua"
  echo "i_mid_net_ua = $&i_mid_net_ua"
else
  echo "currents from VSTK incomplete"
end
.endc

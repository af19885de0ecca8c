# Active VDDH current by block

The pattern bench gave 171.7 uA from VDDH over the alternating reads at tt in the last whole run,
and an earlier cut 188 uA, of which the budget explained about 40 uA. The access bench and the
midop bench now print the share of every block on VSTK or VDDH, scaled to the macro's counts, as
`i_stk_<block>_ua`. The access bench takes each block's charge from VSTK over one upper and one
lower read cycle and divides it by the pair's 100 ns. It holds A and D steady, which the pattern
bench does not: between accesses the pattern bench drives every address and data bit to the
inverse of its valid value. Two extra shifters on supplies of their own stand for that bus. One
data shifter drives the write driver of a slice, and one address shifter drives four row gates on
each output. Each switches 2 ns before EN rises and 2 ns after it falls. In the alternating reads
each data bit switches 1.5 times a cycle, and A0, A1 and A2 switch 1.5, 1.75 and 1.875 times, so
the bench counts 24 data and 5.125 address edges a cycle.

The table below gives the figures of `signoff sim` at tt with `--samples 0`, run between 06:00 and
06:30 UTC on 2026-12-25. The full column of the access bench is the extracted column. The load
columns, shifters, row drivers, holder, midref and rail switch are schematics.

| Block | In the macro | Bench | Figure | uA |
|---|---|---|---|---|
| data shifters, switched by the bus | 16 | access | `i_stk_lsu_data_ua` | 101.3 |
| row address shifters, switched by the bus | 3 | access | `i_stk_lsu_address_ua` | 23.5 |
| PRE0_N shifter and line | 1 | access | `i_stk_lsu_pre_ua` | 10.5 |
| WLE0 shifter and row gates | 1 | access | `i_stk_lsu_wle_ua` | 9.3 |
| upper precharge | 16 | access | `i_stk_precharge_ua` | 6.5 |
| sa_hi | 16 | access | `i_stk_sense_ua` | 6.0 |
| SAE0 shifter and line | 1 | access | `i_stk_lsu_sae_ua` | 5.7 |
| upper row drivers | 8 | access | `i_stk_rows_ua` | 1.6 |
| DEN0 shifter, upper cells | 1, 128 | access | `i_stk_lsu_den_ua`, `i_stk_cells_ua` | 0.0 |
| read pair | | access | `i_stk_read_pair_ua` | 164.4 |
| holder, active, no load | 1 | midop | `i_stk_holder_ua` | 22.4 |
| rail switch, all from VDDH | 1 | midop | `i_stk_railsw_ua` | 0.91 |
| midref | 1 | midop | `i_stk_midref_ua` | 0.012 |
| wells | 1 | midop | `i_stk_wells_ua` | 0.000 |
| quiescent blocks | | midop | `i_stk_quiescent_ua` | 23.3 |

nbias, ctl, omux, the sequencer and both lower-window domains draw nothing from VDDH. The full
column alone drew 0.85 uA (`i_stk_column_ua`), against 0.78 uA for the mean load column. The
current from VSTK that bypassed every sense source was -0.007 uA (`i_stk_rest_ua`).

The sum of 187.7 uA is 16 uA above the pattern bench, because the holder is not at its quiescent
point during reads. The read pair puts a net 47.0 uA into VMID (`i_mid_net_ua`), mostly from the
output stages of the upper shifters, and the holder's PMOS output sinks it to VSS. Its translinear
pair then backs the NMOS output off. A copy of the tt midop deck, not committed, with a DC source
into the active VMID gave the holder's current from VSTK below.

| Current into VMID (uA) | 0 | 10 | 20 | 47 |
|---|---|---|---|---|
| Holder from VSTK (uA) | 22.4 | 16.5 | 11.9 | 6.0 |

With the holder at 6.0 uA the blocks add up to 171.3 uA, 0.4 uA below the pattern bench. That
remainder is within what the stand-ins leave out, namely the kit buffers before the address
shifters, the drop across MH, and the first read of the segment, which follows a write.

Cause of the unexplained share: the row was budgeted on the access bench's figures with A and D
held. The upper data and address shifters draw 0.21 and 0.23 pC from VSTK on every edge of their
input, which is the fight in the DCVS stage and the thick-oxide gates switched at VSTK. About 29
edges a cycle give 125 uA, three quarters of the row.

The row is met with 28 uA to spare, so nothing was changed. If the margin is needed, the data
shifters can be gated by the write, so that D is shifted only on write cycles. That would remove
most of their 101 uA, less what the holder draws back as the net load on VMID falls.

The data shifters were then gated by the upper write select (`notes/data_shift_gating.md`). The
access bench at tt gave 0.99 uA for them and 64.1 uA for the read pair, and the pattern bench
111.3 uA for `i_vddh_ua`.

# Data shifters switched by every bus edge

The breakdown of the active current (`notes/active_current_breakdown.md`) put 101 of the 171.7 uA
of `pattern.i_vddh_ua` at tt into the 16 upper data shifters. Each slice fed its D pin straight
into its lsu, so every edge of the data bus, in reads as well as writes, cost about 0.21 pC from
VSTK in the shifter's DCVS stage, and its output stage put about half of that into VMID. The
pattern bench drives D to the inverse of its last value between accesses, which is within the
pin's rules, so the bus alone moved VMID by about 1.3 pC a cycle against 0.92 pC for an upper
read.

Cause: the upper write path had no qualifier before the shift, although its data is used only in
an upper write.

Fix: each slice passes D through an and2 with the upper write select (WE and A3, one and2_4 for
the macro, wired to the far columns like A3). WE and A3 have the same setup to EN as D, so the
data reaches the write driver as before, and in reads and lower writes the shifter input stays
low. The access bench carries the same gate on its data path and on its stand-in for the data
bus.

The table below gives the access bench before and after the change (`signoff sim` with
`--samples 0` at every corner, 06:50 UTC on 2026-12-25, extracted column, other blocks from
their schematics).

| Corner | errors | t_access_ns | `i_stk_lsu_data_ua` before | after | `i_stk_read_pair_ua` after | `i_mid_net_ua` after |
|---|---|---|---|---|---|---|
| tt | 0 | 2.055 | 101.3 | 0.99 | 64.1 | 20.5 |
| slow_cold | 0 | 3.192 | | 0.17 | 58.0 | 18.1 |
| fast_hot | 0 | 1.553 | | 1.62 | 73.4 | 24.3 |
| sf_cold | 0 | 2.847 | | 1.42 | 56.2 | 18.2 |
| fs_hot | 0 | 2.493 | | 0.09 | 62.8 | 19.5 |

At tt the read pair fell from 164.4 to 64.1 uA and the net current into VMID from 47.0 to
20.5 uA. The upper address shifters still switch with the bus (23.5 uA at tt), because the upper
rows need A0 to A2 in every upper access.

The whole pattern bench at tt (`signoff sim`, `--samples 0`, started 06:54 UTC, 50 CPU minutes,
schematic leaves with the extracted column) gave the figures below against the clean-clone whole
run started 02:04 UTC on the same day.

| Figure | Before | After |
|---|---|---|
| `errors` | 0 | 0 |
| `i_vddh_ua` | 171.7 | 111.3 |
| `mid_read_mv` | 86 | 47.7 |
| `mid_read_after_wake` (mV) | | 46.9 |
| `t_wake_ns` | 362 | 362.2 |
| `mid_sleep_mv` | | -33.4 |

The bus charge into VMID had been the larger part of the read excursion, so this is the fourth
attempt at `mid_reads` and the first that removes a source of charge rather than sinking it
faster.

The other corners ran in single runs started between 07:46 and 07:58 UTC (same netlists, before
the pattern deck's solver and host changes of `notes/pattern_bench_cost.md`). `mid_reads` is met
at every corner, with 1 mV to spare at sf_cold.

| Corner | errors | `mid_read_mv` before | after | worst phase | `i_vddh_ua` | `t_wake_ns` |
|---|---|---|---|---|---|---|
| tt | 0 | 86 | 47.7 | alternating, bursts and after wake within 1 mV | 111.3 | 362.2 |
| slow_cold | 0 | 98 | 65.1 | first burst read | 97.9 | 413.2 |
| fast_hot | 0 | 77 | 60.9 | alternating | 131.1 | 361.7 |
| sf_cold | 0 | 99 | 74.0 | first burst read | 94.8 | 362.9 |
| fs_hot | 0 | 93 | 69.6 | first burst read | 105.7 | 362.7 |

The first read of the one-window bursts follows eight upper and eight lower writes, and VMID still
carries their residue there. The upper writes still switch the data shifters of the bits written
as 1, which the gate does not avoid.

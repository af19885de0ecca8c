# Sleep state: operating point against long transients

The sleep bench's settled figures were compared once with an operating point of the sleep state
and with transients that run the sleep state to 100 ms. Every run is a copy of the deck that
`signoff sim signoff/khastack.toml sleep --corner tt --samples 0 --at temp=27` wrote in the run
started 05:48 UTC on 2026-12-25 (schematic blocks, extracted column, no mismatch), run by hand
with ngspice one at a time, with `.temp` changed for 0 C and 70 C. The long transient is the
same deck with the run extended to 100 ms and steps of up to 500 us, so CLK stops at 2 us as in
the bench. The operating points come from `benches/sleep_op.tcl` on those folders, with the
options given in the table (`notes/sleep_settled_op.md`). This record is not a sign-off, and CI
does not run it.

## 1 Settled offset and current

The table gives VMID - VSTK/2 and the VDD current averaged over each window, and the operating
points' values.

| Window | Offset, 27 C (mV) | Current, 27 C (nA) | Offset, 70 C (mV) | Current, 70 C (nA) |
|---|---|---|---|---|
| 1.8 to 2 ms (the former bench's `mid_settled_mv`, `i_vdd_settled_ua`) | +8.33 | 15.30 | +7.04 | 279.47 |
| 9 to 10 ms | +8.57 | 15.28 | +6.15 | 279.46 |
| 18 to 20 ms | +7.98 | 15.28 | +5.48 | 279.46 |
| 45 to 50 ms | +7.21 | 15.28 | +3.96 | 279.46 |
| 90 to 100 ms | +6.38 | 15.28 | +2.49 | 279.46 |
| op from 2 ms, nodeset on every node | not converged | | +1.03 | 279.46 |
| op from 100 ms, 134 nodesets, no floor | +2.61 | 15.28 | | |
| op from 100 ms, 134 nodesets, 1e15 ohm floor | not converged | | +0.89 | 279.48 |

The current is settled by 2 ms at both temperatures, and the operating points agree with it
within 0.02 nA. VMID is not settled at 100 ms. It drifts toward the operating point, at 70 C by
0.7 to 1.5 mV each time the time doubles and at 27 C by 0.6 to 0.8 mV. The worst offset of every
run stays the one at ASLEEP, -16.5 mV at 27 C and -15.5 mV at 70 C, so with the operating point
as the settled state `mid_offset_mv` would not change, and `i_vdd_ua` would be 0.1538 uA at
27 C and 0.4254 uA at 70 C, as with the transient. Every cell held its data at 2 ms, where the
long runs check it, and no tie of an operating point had more than 4.2 uV across it.

At 0 C (tt) the transient put VMID at +10.5 mV at 100 ms, the operating point with the floor at
+2.85 mV and 2.54 nA, and the worst offset was -17.6 mV at ASLEEP.

## 2 Block shares at 70 C

The operating point at 70 C from 2 ms (every node set) split the 279.46 nA from VDD as follows.
The operating point at 27 C put 7.68 nA in omux, 3.45 nA in ctl, 3.20 nA in the columns and
0.36 nA in wld_hi, of 15.28 nA. Each share is what the
block draws from VDD and VSTK, and the rail switch's share is what it draws less what it passes
on to VSTK.

| Block | Share (nA) |
|---|---|
| column (16: cells, precharge, sa_hi, sa_lo) | 127.49 |
| omux (16) | 103.54 |
| ctl | 37.58 |
| wld_hi (8) | 7.58 |
| lsu (23) | 1.55 |
| seq | 0.54 |
| railsw | 0.54 |
| nbias | 0.20 |
| holder | 0.17 |
| wells | 0.12 |
| midref | 0.09 |
| address and data buffers (buf_2, inv_2, inv_1) | 0.06 |

The VDDH pin, held at 0 V, carried 4.3 pA out of the macro.

## 3 Current into VMID at 70 C

The table gives the net current that each block puts into VMID at the operating point.

| Block | Into VMID (pA) |
|---|---|
| wld_hi | +7579 |
| wld_lo | -7617 |
| wells | +50.4 |
| lsu | +49.0 |
| wd_hi | +32.4 |
| column | +2.6 |
| holder | -96.2 |

The word-line drivers pass 7.6 nA from VSTK through VMID to VSS, and cancel to within 38 pA.
The periphery (every block but the column, the holder and CMID) puts a net 93.6 pA into VMID,
which the holder sinks. At 27 C the word-line drivers pass 0.36 nA and the periphery's net
current into VMID is +0.46 pA.

## 4 Slow and cold, from the 3.2 s quiet sleep

The sleep bench now runs the quiet sleep to 3.2 s with CLK stopped, over five time constants of
the sleep loop at slow_cold, with the `cmid` leaf in the macro. `benches/sleep_op.tcl` was run
once on the folder that `signoff sim signoff/khastack.toml sleep --corner slow_cold --samples 0`
wrote in the run started 16:17 UTC on 2026-12-25 (schematic blocks, extracted column, ss, 0 C,
VDD 1.62 V). Newton converged in 132 iterations (133 CPU s) with the options of section 1, where
the state at 100 ms had not converged at 0 C.

| Figure | Transient, 2.88 to 3.2 s | Operating point |
|---|---|---|
| VMID - VSTK/2 (mV) | +4.26 | +4.14 |
| VDD current (nA) | 0.281 | 0.287 |

The periphery put a net +0.48 pA into VMID: wld_hi +1158 pA and wld_lo -1188 pA, the columns
+0.26 pA, lsu +0.21 pA, the wells of the CMID's upper half +0.21 pA and the other wells
+0.05 pA, against -0.73 pA from the holder. The columns (91 pA), the sequencer (92 pA) and omux
(62 pA) drew most of the VDD current. The other corners were not run.

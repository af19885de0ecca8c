# Charge into VMID per write

A burst of eight upper writes moved VMID by +113.5 mV and eight lower writes by -90.5 mV on short
copies of the sf_cold pattern deck, and no budget held the charge of a write. The access bench now
prints that charge by block for the write of 1 in each window (`q_write_*_pc`,
`q_write_lo_*_pc`), with the same sense sources as the reads, and the bit-line split at the
strobe of each window (`split_sae_hi_mv`, `split_sae_lo_mv`). It also writes word 8 and then
reads its partner word 0, and the reverse, with complementary data, so a write that reaches the
other window's word counts in `errors`.

## 1 Present design

In a write ctl fired the addressed pair row's word line in both windows, as in a read, and DEN
only in the addressed window. The other window's cell therefore ran a read for the whole write
pulse, and its bit line swung fully before precharge restored it, so the bit-line charge of the
write was already returned. An upper write left 1.06 pC at tt, a lower write 0.02 pC.

## 2 Firing table of the fix

ctl now fires precharge release and DEN in both windows on a write, and holds every word line of
the other window off with WE (`WX0`, `WX1` in `cells/blocks.tcl`, a fourth input on each word-line
enable gate). The lower drivers take D straight, the upper ones take D through the upper write
select, so in a lower write each upper driver pulls BL0 to VMID. Either bit line carries the same
charge, and the measured charge of the upper drivers in a lower write (0.36 pC at tt) equals the
lower window's own bit-line restore in an upper write (-0.36 pC at tt), so the data shifter stays
gated and switches only in upper writes.

## 3 Results

The tables below give the charge into VMID by block for one write of 1 in each window, from
`signoff sim signoff/khastack.toml access --corner C --samples 0` (schematic leaves, VDDH 3.3 V at
tt, 3.0 V at sf_cold, 3.6 V at fs_hot). Before is the ctl of commit 23ee5e3 with the new
measurement, after is the firing table above.

Upper write (pC):

| Block | tt before | after | sf_cold before | after | fs_hot before | after |
|---|---|---|---|---|---|---|
| cells, 15 load columns | 0.07 | 0.07 | 0.04 | 0.04 | 0.11 | 0.11 |
| precharge, 15 load columns | -0.32 | -0.36 | -0.28 | -0.31 | -0.42 | -0.46 |
| write drivers, 16 columns | 0.62 | 0.63 | 0.51 | 0.51 | 0.78 | 0.79 |
| row drivers | 0.00 | 0.07 | 0.00 | 0.07 | -0.01 | 0.09 |
| full column (cells, precharge, sa_hi) | -0.01 | -0.01 | -0.01 | -0.01 | -0.01 | -0.02 |
| lsu and line of PRE0_N | 0.21 | 0.21 | 0.19 | 0.19 | 0.24 | 0.24 |
| lsu and row gates of WLE0 | 0.15 | 0.15 | 0.14 | 0.14 | 0.18 | 0.18 |
| lsu and line of DEN0 | 0.19 | 0.19 | 0.18 | 0.18 | 0.22 | 0.22 |
| data shifter | 0.15 | 0.15 | 0.09 | 0.09 | 0.12 | 0.12 |
| sa_hi, 15 load columns | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| lsu and line of SAE0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| total | 1.06 | 1.10 | 0.86 | 0.89 | 1.21 | 1.28 |

Lower write (pC):

| Block | tt before | after | sf_cold before | after | fs_hot before | after |
|---|---|---|---|---|---|---|
| cells, 15 load columns | 0.16 | -0.16 | 0.17 | -0.11 | 0.12 | -0.25 |
| precharge, 15 load columns | -0.47 | -0.47 | -0.40 | -0.40 | -0.58 | -0.59 |
| write drivers, 16 columns | 0.00 | 0.36 | 0.00 | 0.30 | 0.00 | 0.46 |
| row drivers | 0.00 | -0.08 | 0.00 | -0.07 | -0.01 | -0.09 |
| full column (cells, precharge, sa_hi) | -0.03 | -0.04 | -0.02 | -0.04 | -0.04 | -0.06 |
| lsu and line of PRE0_N | 0.21 | 0.21 | 0.19 | 0.19 | 0.24 | 0.24 |
| lsu and row gates of WLE0 | 0.15 | 0.00 | 0.14 | 0.00 | 0.18 | 0.00 |
| lsu and line of DEN0 | 0.00 | 0.19 | 0.00 | 0.18 | 0.00 | 0.22 |
| data shifter | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| sa_hi, 15 load columns | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| lsu and line of SAE0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| total | 0.02 | 0.01 | 0.07 | 0.05 | -0.08 | -0.06 |

Every run gave 0 errors, including both partner reads. The other figures moved by less than 1 %:

| Corner | `t_access_ns` before | after | `q_read_pc` after | `q_read_lo_pc` after | `split_sae_hi_mv` after | `split_sae_lo_mv` after |
|---|---|---|---|---|---|---|
| tt | 2.055 | 2.066 | 0.916 | 0.363 | 1663 | 1662 |
| sf_cold | 2.847 | 2.846 | 0.820 | 0.334 | 1519 | 1510 |
| fs_hot | 2.221 | 2.201 | 1.100 | 0.434 | 1803 | 1811 |

## 4 What remains

The firing table removes no charge, because the read of the partner row had already returned the
bit-line charge in full. It adds the upper word line's 0.07 to 0.09 pC to an upper write, since
the lower word line no longer fires with it. An upper write still leaves 0.89 to 1.28 pC in VMID,
about as much as an upper read, and a lower write less than 0.07 pC either way.

| Source in an upper write | tt (pC) |
|---|---|
| shifters of PRE0_N, WLE0, DEN0 and the data | 0.70 |
| flip of the written cells, through the open word line, beyond one bit line | 0.27 |
| upper word line and cells | 0.14 |

The shifters are U-domain periphery, whose charge the lower window cannot return. The lower
window could return one more bit line (about 0.36 pC at tt) if its drivers pulled both bit lines
in an upper write, which takes D or DB forced high by the upper write select in each slice. That
departs from the same-data rule of the firing table, so it was not made. The holder and CMID are
left with the remaining 0.9 to 1.3 pC per upper write.

Not run: the pattern bench and the other whole-macro benches. The access bench does not show the
-90.5 mV of the lower write burst, because its lower write leaves almost no charge.

## 5 Decision

The firing table was taken out again, because it added charge and cancelled none. ctl fires the
partner row's word line and precharge release in both windows on every access, reads and writes
alike, and DEN and SAE only in the addressed window. DEN never fires in the other window, so a
write cannot reach the partner word, and the access bench's partner reads (0 errors at tt,
sf_cold and fs_hot) and the pattern bench's complementary partner words check it. The remaining
charge, at most 1.28 pC per upper write at fs_hot with VDDH 3.6 V, is carried by the active
holder, which is sized for a sustained train of such accesses at 20 MHz (the stability bench's
load train).

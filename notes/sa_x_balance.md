# Sense-amplifier X nodes loaded unequally

The drawn StrongARM input pairs of sa_hi and sa_lo loaded XL far more than XR. With the X-node
measurement added to the column bench, the extracted column at tt gave the figures below
(`signoff sim signoff/column.toml column --corner tt --samples 0`, layout before the fix).

| Amplifier | XL | XR | Mismatch |
|---|---|---|---|
| sa_hi | 8.25 fF | 3.74 fF | 121 % |
| sa_lo | 7.85 fF | 3.77 fF | 108 % |

Cause: each pair was drawn {dummy, L, R, R, L, dummy} on one strip, with both dummies shorted
on XL (`notes/layout_dummy_gates.md`). XL carried both dummies, four diffusions and their gates,
against one shared diffusion on XR. Magic also puts the whole node's junction area on a
device whose source and drain are the same net, so the shorted dummies counted XL's area twice.
XL's track and riser added more, the riser under strap B (VSTK on met3 over sa_hi, VDD on met4
over sa_lo) and the track across the TAIL contacts.

Fix: each strip is now {TAIL, dummy, XL, L, TAIL, R, XR, dummy, TAIL, dummy, XR, R, TAIL, L,
XL, dummy, TAIL}, still common-centroid. Every dummy runs from an X diffusion to TAIL with its
gate on the low rail (VMID in sa_hi, VSS in sa_lo), so XL and XR each see two middle diffusions
and two dummy gate edges. The dummies are minimum length to fit the cell, and LVS now keeps
them, so the leaf sheets carry MNDL and MNDR (2/0.15 each, off). The XR track runs over the
diffusion, crossing the TAIL contacts, and XL's runs above it. The upper core's XR track is
2.3 um long against 0.9 um in the lower core, to balance the met3 strap over sa_hi's XL riser.

After the fix, `signoff run signoff/column.toml -j 2` ended in `SIGNOFF PASS` (Magic and
KLayout DRC clean, LVS matched, the planted p-well strap fault still failing LVS), with these
figures from the column bench on the extracted column.

| Corner | sa_hi XL | sa_hi XR | sa_lo XL | sa_lo XR | sa_x_mismatch_pct |
|---|---|---|---|---|---|
| tt | 5.11 fF | 5.19 fF | 4.89 fF | 4.96 fF | 1.55 % |
| slow_cold | 5.34 fF | 5.41 fF | 5.11 fF | 5.18 fF | 1.38 % |
| fast_hot | 4.89 fF | 4.97 fF | 4.67 fF | 4.76 fF | 1.89 % |

The X nodes are drained together by 1 uA with the bit lines clamped low and the strobes high,
and each load is read over the first 0.1 V of the fall. The balance rests partly on wiring
against wiring, so a change to the straps or the risers over the cores can move it. The
earliest TSAE code with mismatch on the extracted column was not run.

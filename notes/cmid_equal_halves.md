# CMID halves unequal in sleep

The upper half of CMID was a pfet_01v8 (4 x 20/20) with its gate on VMID, and the lower half an
nfet_01v8 of the same size with its gate on VMID. In sleep both sit at |Vgs| = VSTK/2, which is
inversion for the nfet but depletion for the pfet, so VMID did not follow VSTK/2 by division when
VDD moved, and the sleep loop (crossover 0.26 Hz at slow_cold) took about a second to pull it back.

The `vdd_step` bench (holder, midref, nbias, CMID with its wells and four stacked pairs in quiet
sleep, VDD 1.98 to 1.62 V in 10 us and back, 4 s after each edge) was run on a copy of its run
folder with the old CMID in place of the leaf (`ngspice -b run.sp` with signoff's start-up file,
schematic). The halves are taken in `.ac` at 1 kHz with VMID at VSTK/2 and MIM included.

| Corner | CMID | Upper half at 1.62 / 1.98 / 3.6 V (pF) | Lower half (pF) | mid_down_mv | mid_up_mv |
|---|---|---|---|---|---|
| tt | pfet upper half | 5.75 / 8.65 / 13.6 | 13.3 / 13.7 / 14.2 | +64.9 | -48.7 |
| slow_cold | pfet upper half | 5.30 / 7.91 / 13.9 | 13.5 / 14.0 / 14.4 | +80.7 | -54.7 |
| tt | cmid leaf | 18.7 / 19.2 / 19.8 | 18.7 / 19.2 / 19.8 | -7.8 | +13.3 |
| slow_cold | cmid leaf | 19.2 / 19.8 / 20.3 | 19.2 / 19.8 / 20.3 | +9.9 | +16.6 |

Fix: `cells/cmid.sch`, one leaf used by the macro and by the stability, midop, startup and
vdd_step benches. Both halves are 10 x 20/10 nfet_01v8 with 5 x 20x20 MIM over each. The lower
half has its gate on VMID and the rest on VSS; the upper half sits in an isolated p-well with its
gate on VSTK and source, drain and body on VMID, so both halves see the same Vgs in every state.
L = 10 um instead of 20 um keeps the channel time constant near 1 ns for the access edges. Total
CMID is 37.5 pF at tt and VSTK 1.62 V (was about 19 pF there). The p-well and deep n-well junctions
of the upper half are `cmidwells` in `spice/wires.spice`, instanced beside each CMID.

With the leaf, the worst offset through both steps (`signoff sim signoff/khastack.toml vdd_step
--corner C --samples 0`, schematic) is +13.3 mV at tt, +16.6 mV at slow_cold, +11.6 mV at
fast_hot, +12.5 mV at sf_cold and +15.9 mV at fs_hot, each on the up step, where the settled
offsets at the two levels differ. The larger CMID lowered the sleep phase margin at tt from
78.1 to 70.7 degrees. The whole-macro benches were not run with the leaf.

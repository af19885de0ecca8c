# VMID drifts up after HBA falls

With the servoed holder and the well junctions mended, the sleep bench at tt (27 C, VDDH
removed 150 ns after ASLEEP) kept every cell but printed `mid_offset_mv = 95.7` and
`i_vdd_ua = 1.88` (2.13 in the first half of the window, 1.63 in the second). A copy of the same
deck run to 6 us with VMID written out gave the offset below.

| Time | 1150 ns (ASLEEP) | 1300 ns | 1500 ns | 2 us | 3 us | 4 us | 5 us | 6 us |
|---|---|---|---|---|---|---|---|---|
| VMID - VSTK/2 | +23 mV | +44 mV | +63 mV | +96 mV | +130 mV | +148 mV | +161 mV | +170 mV |

The drift starts when HBA falls, not when VDDH is removed, and slows with a time constant of
about 2 us, so about 1.8 uA flows into VMID at first. VREF moves by only 3 to 27 mV over the same
time. The `midop` operating points put the settled sleep offset near +5 mV, so this is the
transition from the active to the sleep bias, which the loop at picoamps cannot follow.

Likely cause, not yet shown by a run: HBA opens the active lvt PMOS output at once, while the
40 um NMOS output keeps the current of its active bias until its gate discharges at the sleep
bias, so the holder sources more than it sinks for microseconds.

Open: the holder needs a transition in which both outputs leave the active bias together (for
example the active sink kept on until the string has settled, or the NMOS gate pulled to its
sleep level when HBA falls). `mid_sleep` stays in `signoff/pending` until then.

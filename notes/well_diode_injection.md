# VMID pulled away from VSTK/2 in sleep by the well diode model

In the pattern bench VMID fell from 0.905 V to 0.733 V within 700 ns of sleep at tt, and in a
copy of the sleep bench with VDDH removed after ASLEEP it rose from 0.90 V to 1.46 V with
VSTK at 1.80 V. Copies of the sleep bench with a 0 V source in the VMID pin of every macro-level
instance put the current in the well junctions of `spice/wires.spice`: about 25 uA into VMID
while it rose, where the cells, periphery and holder carried nanoamps. Copies run with the wells
removed, and with the p-well to deep n-well diode alone removed, both held VMID within 2 mV of
each other (about +0.12 V at 2 us, left by the first-cut holder).

Cause: the kit's p-well to deep n-well card, `sky130_fd_pr__model__parasitic__diode_pw2dn`,
injects current into its anode in an ngspice transient. Alone, with its cathode at 1.8 V and its
anode on 30 pF and 1 GOhm to 0.9 V, it takes the anode to 2.37 V in 2 us with Gear's method,
2.35 V with the default gmin, 1.47 V with Sparse 1.3 and 0.07 V with the trapezoidal rule, while
its DC current at 0.9 V reverse bias is below 1 fA. A copy of the card without its series
resistance holds the anode at 0.900 V. The card scales its series resistance to about 1e-12 ohm
at this area, and that near-short between the anode and an inner node loses the charge balance
of a node that nothing else holds. The substrate to deep n-well card does the same when its anode
floats (the anode went 1.42 V up), and is clean with its anode on VSS. Which current the card
injected depended on the state of the whole circuit, so the drift went up in one bench and down
in another.

Fix: the p-well junction in `spice/wires.spice` uses the kit's p-well card
(`sky130_fd_pr__diode_pw2nd_05v5`) with `rs_int=0`, as the kit's own ESD wrappers instance it,
and the two junctions to the substrate keep the ps2dn card with their anode on VSS. The p-well
card overstates the junction capacitance (about 0.6 pF against 0.2 pF), which is small beside
CMID. `tests/wells_test.tcl` runs the deck above on the wells of `wires.spice` (drift within
10 mV) and on the pw2dn card (drift over 100 mV), and `signoff/pending` keeps the row
`well-pw2dn-card` until the kit's own card simulates.

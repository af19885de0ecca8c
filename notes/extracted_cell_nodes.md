# Starting data missed the cells of the extracted column

The first whole-macro run of the abort bench at tt read 0xFFFF from words 9, 6, 13 and 2,
which should hold 0x9696, 0x6969, 0xD2D2 and 0x2D2D. The waveforms showed the upper bit line on
the QB side discharged to VMID when word 9 was read, although the probed cell node Q sat at VMID
(a stored 0) for the whole run. The probe was not on the cell.

Cause: the bench set its starting data through switches to nodes named as in the schematic
(`xdut.xb0.xcol.xupper1.q`). The macro simulates the column from its Magic extraction, where each
cell's storage nodes are flat nets of the column (`xupper1_q`, `xupper1_qb`). ngspice made a new
node for every switch, so the switches drove nothing, the cells started from the operating point,
and the probes read the switches' own nodes.

Fix: `benches/seqcase_gen.tcl` names the extracted nodes. The abort bench then read both words
without error. Under `signoff sim --schematic` the schematic's names hold, and the switches again
reach nothing, so the reads fail there, loudly.

The sleep bench (`benches/sleep_gen.tcl`) sets and checks its cells under the schematic's
names too. In the extracted macro its unbalancing pattern is therefore not set, and its
`cells_lost` check reads nodes that only its own switches drive, so it cannot see a lost cell.

The sleep bench now names the extracted nodes as well, both for its starting data and for its
check, and its stand-in exposes the same flat names, so `tests/sleep_test.tcl` follows them. Its
RDY and ASLEEP measurements start at 1 s, so a failed measurement voids the figures in place of
letting them print (two new cases in the test).

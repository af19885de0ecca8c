# Charge into VMID per read

The access bench reported 3.8 pC into VMID for one upper read, against a budget of about 1.0 to
1.2 pC. Most of it was the bench's own doing: the word-line load cells of the other 15 columns had
both bit lines tied to the ideal VSTK source, so each drew read current into VMID for the whole
word-line pulse.

With load columns that have bit lines, precharge, sense amplifiers and write drivers of their own,
and a 0 V sense source in every VMID connection, the bench splits the charge by block. The table
below gives the charge of one read cycle at tt (schematic, first sa_hi sizes, ctl firing only the
addressed window).

| Block | Upper read (pC) | Lower read (pC) |
|---|---|---|
| cells of 16 columns | 0.36 | 0.00 |
| lower precharge | 0.00 | -0.31 |
| 16 sa_hi | 0.39 | 0.00 |
| lsu and line of SAE0 | 0.47 | 0.00 |
| lsu and line of PRE0_N | 0.21 | 0.00 |
| lsu and row gates of WLE0 | 0.15 | 0.00 |
| word-line drivers | 0.08 | -0.08 |
| total | 1.63 | -0.40 |

Cause: the bit-line and word-line charge of an upper read goes into VMID and nothing takes it
back, and the shifted SAE line carried two 4 um tail gates in each of 16 columns.

Fix: ctl fires the word line and precharge of the addressed pair row in both windows on every
cycle (SAE, DEN and the output select still follow A3), so the lower precharge and word line take
back the upper bit-line and word-line charge. The sa_hi tail is two 1 um devices in series, its
resets and shift PMOS are minimum size. One upper read then leaves 0.90 pC at tt, 0.81 pC at
slow_cold and 1.02 pC at fast_hot, and a lower read 0.36 pC at tt, since the upper PRE0_N and WLE0
shifters now switch in every cycle. What remains is the three shifters of SAE0, PRE0_N and WLE0
with their lines (0.61 pC at tt) and the 16 sa_hi (0.30 pC).

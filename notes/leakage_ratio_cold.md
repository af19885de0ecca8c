# Leakage ratio at ss and 0 C

At the crossing `ss_cold_high` (ss, 1.98 V, 0 C, `doc/records/crossings.md`, schematic) the
`leakage` bench gave a ratio of 10.98. The 128 stacked pairs with holder, midref and nbias drew
42.9 pA, and the conventional 256-cell array 3.9 pA.

Cause: at ss and 0 C a cell leaks about 15 fA, while the bias blocks keep a floor that does not
fall with the cells. The same crossing gives 3.8 pA for the holder in sleep (`midop`) and 3.8 pA
for nbias (`startup`), which leaves about 35 pA for midref and the stacked pairs. The leakage row
is stated at tt, 27 C and 70 C, where the ratio is 0.43 at 1.62 V and 0.45 at 1.8 V, and the sleep
current at ss and 0 C is four orders below the 2 uA sleep row.

Fix: none in the circuit, because the specification states the ratio at typical only. The case
is listed in `signoff/pending` as a finding.

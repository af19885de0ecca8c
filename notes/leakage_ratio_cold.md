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

With the present holder and the tied leakage bench, `make crossings` (started 00:52 UTC on
2026-12-25) gave 7.93 at ss, 1.98 V, 0 C, 4.15 at ss, 1.62 V, 0 C and 1.23 at sf, 1.62 V, 0 C,
all from the same floor, and 0.533 at tt with VDD 1.98 V and 27 C, where the stacked cells leak
0.52 nA against 0.98 nA for the plain array; that one is close to the limit and is not yet traced.

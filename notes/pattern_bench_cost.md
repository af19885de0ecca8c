# Pattern bench cost by phase

The pattern bench took about 36 CPU minutes at tt and fast_hot and gave no value within 90
minutes at the cold and skewed corners. Copies of the tt deck were stopped at phase boundaries
(`stop when`, `rusage`) on the first cut's netlist, one thread each.

| Phase | Span | Base | `bypass=1` | Q-load flops unclocked |
|---|---|---|---|---|
| reset and power-up | 0 to 700 ns | 127 s | 64 s | 111 s |
| 16 write cycles | 700 to 1500 ns | 417 s (26 s a cycle) | 329 s | 441 s |
| 16 alternating reads | 1500 to 2300 ns | 551 s (34 s a cycle) | 373 s | 560 s |

What each change moved, against the base copy over the same reads:

| Change | Read data | VMID excursion | VDDH current |
|---|---|---|---|
| `bypass=1` | same | 78.9 to 79.5 mV | 189.8 to 206.8 uA (+9 %) |
| Q-load flops with CLK tied low | same | 78.9 to 80.5 mV | 189.8 to 189.2 uA |

`bypass=1` cut the cost by 1.4 to 2 times by phase but moved the active current by 9 %, which is
beyond the noise of the figure, so it was not taken. Leaving the Q-load flops unclocked gained
nothing, because their clock edges coincide with CLK edges that the sequencer already places.

The cold corners crawled from the off-centre sleep state that the p-well to deep n-well card
left (notes/well_diode_injection.md), which is now fixed. The access cycles still cost about
30 s each at tt, so the 97 cycles alone take about 50 CPU minutes against the 15-minute limit.
The bench keeps every pass, and `signoff/pending` keeps `bench-cpu-budget` with these figures.

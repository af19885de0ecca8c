# VMID during reads: start-up and write residue

The whole run before the holder's active bias was separated printed `mid_read_mv` 124 mV
(fast_hot) to 470 mV (slow_cold), and 8 bit errors at slow_cold, although the access bench gave
0.90 pC into VMID per upper read at tt. Every one of those worst values lay at the start of a
read phase (1536 ns at tt, 1737 ns at slow_cold), not at a read's own edge.

## Cause

Partial copies of the tt pattern deck (power-up, 16 writes, 16 alternating reads, schematic with
the extracted column) wrote VMID out at every step. Two things set the excursion at the start of
the reads:

| Run | Idle before the writes | Worst during writes | Worst in the reads to 1700 ns |
|---|---|---|---|
| holder with 8/8 active mirrors, 0.42/16 legs | -133 mV | +137 mV | 84.5 mV |
| 2/4 and 4/4 active mirrors, 0.42/16 legs | +1.7 mV | +135 mV | 61.3 mV (to 2300 ns) |
| 2/4 and 4/4 active mirrors, 0.42/8 legs | -31 mV | +71.5 mV | 45.8 mV |

- The active bias took about 2 us to come up after power-up (and after every wake), so the
  active loop did nothing in the idle phase before the first access and VMID sat where the rail
  step had left it. The failing read at slow_cold (read 4, even bits) came in that state.
- An upper write puts about 0.9 pC into VMID and a lower write takes about as much out, but the
  first writes after power-up pushed VMID up by about 100 mV, and the active loop recovered with
  a time constant of about 400 ns, so the alternating reads began on that residue. Within the
  read phase itself each read moved VMID by 15 to 25 mV.

## Fix

The active master, tails, sink and mirror are small, so IBA settles within about 200 ns of HBA
rising, and the legs are 0.42/8, which doubles the active bias and the loop crossover
(`notes/sleep_entry_drift.md`).

Open: with the 0.42/8 legs VMID sat 31 mV low in the idle phase of the partial deck, and the short
holder deck settles 19 mV low in the active state, against a mean of -13 mV on the midop bench.
The shorter active mirrors lower the loop's DC gain, which is the likely cause; it is not yet
traced.

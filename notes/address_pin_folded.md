# Address pins folded onto their own buffers

A host's logic output could not set any address bit high. The macro's address buffers were
written as `xba0 A0 VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2`, and the same for A1 to A3.

## Cause

SPICE node names ignore case, so the buffered net `a0` and the pin `A0` were one node. Each buf_2
drove its own input, a non-inverting latch on the pin, and the row decoders, the address
shifters, ctl, the upper write select and the output select all hung on that latch. The
whole-macro benches drove A0 to A3 from an ideal source through 1 kOhm, which overdrove the
buf_2 output and flipped the latch, so every bench passed. The sequencer's cells had met the
same trap before (`notes/seq_net_case.md`).

A short deck with the macro's lines `xba0` to `xba3` and `xia0` to `xia2`, 40 fF on each
buffered net (60 fF on A3's) and 30 fF on each inverted one, and each pin driven by a kit
buf_2 on a supply of its own, ran at tt (1.8 V, 27 C) in plain ngspice with signoff's header.

| Netlist | A3 driven high | Host supply current, four pins high |
|---|---|---|
| buffered nets spelt `a0` to `a3` | 0.118 x VDD | 1.03 mA |
| buffered nets `abuf0` to `abuf3` | 1.000 x VDD | 0.14 nA |

## Fix

- The buffered nets are `abuf0` to `abuf3` (far end `abuf3f`) in `spice/macro.spice`.
  `tests/netnames_test.tcl` reads every subcircuit of `spice/`, the leaf netlists and the
  sequencer's cells, and fails on a node spelt two ways. It found A0 to A3 in `macro` and no
  other fold.
- The pattern, abort and wake_novddh decks drive each A pin from a kit buf_2 on the host's own
  supply (`vhost`), and the pattern bench prints `a_level_pct`, the worst pin distance from its
  driven level while the host's EN pulse is high, held to 10 % of VDD by the row
  `address_level`.

The decks with these drivers ran by `signoff sim signoff/khastack.toml BENCH --corner tt
--samples 0` (schematic leaves, extracted column), on both netlists.

The runs below took `a_level_pct` at EN rising and at the Q sample of every access, before the
deck took it as the maximum over each EN pulse.

| Bench at tt | Buffered nets `a0` to `a3` | `abuf0` to `abuf3` |
|---|---|---|
| abort, `errors` | 16 (both reads returned word 0, 0x0F0F) | 0 |
| pattern, `errors` | 456 | 0 |
| pattern, `a_level_pct` | 88.2 | 0.0000012 |

On the folded netlist the wake read's data bit never moved, so the pattern run gave no wake
figure and `signoff` voided every pattern row; the figures above are from that run's log.

## Figures that moved

With the pins decoded through their own buffers and driven by kit buffers, the pattern bench
puts more charge into VMID in the write bursts and after the wake. Short copies of the tt deck,
stopped after the alternating reads and run in plain ngspice with signoff's start-up file, split
the change in `i_vddh_ua` between the netlist and the drive. The breakdown by block was not run,
so where the extra charge goes is not known.

| tt, alternating reads | Pins through 1 kOhm | Pins from kit buf_2 |
|---|---|---|
| buffered nets spelt `a0` to `a3`, `i_vddh_ua` | 116.7 | 47.9 (every access at word 0) |
| `abuf0` to `abuf3`, `i_vddh_ua` | 128.2 | 144.7 (whole run) |
| `mid_read_alternate` (mV) | 39.7 (folded), 38.8 (mended) | 38.3 |

The clean-clone run started 11:59 UTC on 2026-12-26 gave `mid_read_mv` at each corner as below,
against the last clean-clone run of the folded netlist with the pins through 1 kOhm (started 17:30
UTC on 2026-12-25). Both took the column from its extraction.

| Corner | Folded, 1 kOhm | Mended, kit buf_2 | Worst phase now |
|---|---|---|---|
| tt | 51.7 | 57.0 | lower reads after the upper write burst |
| slow_cold | 61.8 | 66.1 | reads after the wake |
| fast_hot | 67.1 | 69.3 | lower reads after the upper write burst |
| sf_cold | 59.5 | 77.3, missed | reads after the wake |
| fs_hot | 72.4 | 68.8 | upper reads after the lower write burst |

At sf_cold every phase but the reads after the wake stayed within 45.5 mV, and the worst fell in
the sixth of the alternating reads that follow the wake read (word 10, upper), 3.9 ns after EN
fell. The crossing of VDD 1.62 V with VDDH 3.6 V at sf and 0 C reached 94.2 mV at the same read
(`doc/records/pattern_crossings.md`). The row stands in `signoff/pending` until VMID's recovery
after the wake is mended.

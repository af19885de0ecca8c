# Benches at the crossings of the ranges

The sign-off corners slow_cold and fast_hot pair slow devices with the cold end and the low
supplies, and fast devices with the hot end and the high supplies. The crossings pair them the
other way, set the passives against the devices, and split VDD from VDDH. Each bench ran once
at each crossing without mismatch, by
`signoff sim doc/records/pattern_crossings.toml BENCH --corner CROSSING --samples 0`. This record is
not a sign-off, and CI does not run it.

The record was written by `make pattern-crossings` from the run started 2026-12-26 16:18 UTC. The
2 runs took 6786 CPU seconds in all.

## 1 Crossings

The crossing corners are listed below, with the reasons in `doc/records/pattern_crossings.toml`.

| Crossing | Process | VDD (V) | VDDH (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| sf_cold_vddh_high | sf | 1.62 | 3.6 | 0 | typical |
| ff_hot_vdd_low | ff | 1.62 | 3.6 | 70 | low |

## 2 Results

Each table gives every figure that a bench printed at each crossing, with the limit of the
sign-off row on that figure. A figure outside its limit is marked missed, and a figure with a
limit that a run did not print is marked not printed. Each row holds at its own corners and
conditions, listed under each table, and at a crossing the one nominal figure is held to the
same limit.

### 2.1 pattern

The pattern bench printed the figures below (schematic of sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__and2_1, railsw, midref and 13 more, column extracted by Magic).

| Figure | Limit | sf_cold_vddh_high | ff_hot_vdd_low |
|---|---|---|---|
| Run | | ok | ok |
| errors | at most 0 bits; at most 0 bits | 0 | 0 |
| t_wake_ns | at most 500 ns | 362.857 | 362.34 |
| i_vddh_ua | at most 200 uA | 161.599 | 156.515 |
| mid_read_mv | at most 75 mV | 67.4834 | 54.061 |
| mid_sleep_mv |  | 15.9159 | 17.2394 |
| a_level_pct | at most 10 % | 0.404602 | 0.466951 |
| CPU (s) | | 3644.484 | 3141.125 |

Sign-off rows on these figures:

- `function_tt` (pattern.errors): at most 0 bits, corners ["tt"]
- `function` (pattern.errors): at most 0 bits, every corner
- `wake` (pattern.t_wake_ns): at most 500 ns, every corner
- `active_current` (pattern.i_vddh_ua): at most 200 uA, corners ["tt"]
- `mid_reads` (pattern.mid_read_mv): at most 75 mV, every corner
- `address_level` (pattern.a_level_pct): at most 10 %, every corner

## 3 Failed runs and missed limits

Every run printed its figures, and every figure met its limit.

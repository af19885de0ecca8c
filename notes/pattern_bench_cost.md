# Whole-macro bench cost

The pattern bench simulates the whole macro (schematic leaves, extracted column, the sequencer
through d_cosim) through 97 access cycles, a sleep with VDDH removed and a wake. The wake_novddh
and abort benches simulate the same macro with the sequencer as kit cells. A Newton iteration
costs about 21 to 25 ms of CPU in all three, and about three quarters of it is device evaluation
(`rusage` of the abort deck: 126 s of load in 163 s of transient), so the cost of a run follows
its iteration count. The limits are 15 CPU minutes for the pattern bench and 3 for every other
bench.

Unless a `signoff sim` run is named, the figures below come from copies of the tt decks that
`signoff sim` wrote on 2026-12-25, run with plain ngspice on one thread beside other jobs, so CPU
seconds carry some load noise and the iteration counts are the better measure.

## 1 Where the pattern bench spends its time

A short copy of the deck (power-up to 700 ns, 4 checkerboard writes, 4 alternating reads, 4
inverse writes and 4 burst reads, stopped at 1501 ns) gave the profile below with the settings of
the time (`xtrtol=7`). It took 571 CPU s and held 2.9 GB.

| Phase | Span (ns) | Iterations | Accepted points | Rejected points |
|---|---|---|---|---|
| operating point and power-up | 0 to 700 | 2919 | 662 | 22 |
| 4 checkerboard writes | 700 to 900 | 5093 | 944 | 229 |
| 4 alternating reads | 900 to 1100 | 5833 | 1048 | 280 |
| 4 inverse writes | 1100 to 1300 | 5121 | 935 | 242 |
| 4 burst reads | 1300 to 1501 | 5969 | 1050 | 266 |

An access cycle costs about 1380 iterations (250 accepted and 63 rejected points at 4.4
iterations each), or about 32 CPU s, so the 101 cycles at tt (97 scheduled, the wake read and
three repeats of it) take about 50 of the 55 to 65 minutes of a whole run. Each cycle has six
source instants (CLK rising and falling, the bus going valid and to garbage, EN rising and
falling), and ngspice cuts the step to a tenth at every corner of a PWL or PULSE source and then
at most doubles it.

## 2 Changes tried on the pattern bench

Each change ran on the short copy. The table compares the iterations over the whole copy and the
figures over the same span: the average VDDH current over the 4 alternating reads (as
`i_vddh_ua`) and the largest mid-rail excursion in the alternating reads, in the bursts and in the
first read. The noise reference is the unchanged deck with trtol halved.

| Deck | Iterations | CPU (s) | VDDH current (uA) | Alternating (mV) | Bursts (mV) | First read (mV) |
|---|---|---|---|---|---|---|
| unchanged (`xtrtol=7`) | 24935 | 571 | 180.13 | 76.23 | 48.41 | 72.50 |
| `xtrtol=3.5` (noise reference) | 32403 | 732 | 180.20 | 76.34 | 48.43 | 72.92 |
| `xtrtol=14` | 21097 | 415 | 180.35 | 75.75 | 48.32 | 72.13 |
| `xtrtol=14 chgtol=3e-14` | 16943 | 363 | 182.04 | 76.76 | 47.97 | 72.68 |
| RDY sampled by a digital flip-flop | 24882 | 524 | 180.12 | 76.21 | 48.41 | 72.47 |
| CLK aligned with the bus edges | 22997 | 490 | 174.18 | 76.13 | 48.48 | 72.28 |
| both of the last two | 23177 | 456 | 174.17 | 76.15 | 48.49 | 72.36 |
| both, `xtrtol=14 chgtol=3e-14` | 15164 | 313 | 175.84 | 76.70 | 48.01 | 72.66 |

The changes to the wake needed a sleep, so a second short copy (two lower words through every
write and read pass, the sleep with VDDH removed, the wake and two reads after it, 3250 ns) was
run as well.

| Deck | Iterations | CPU (s) | t_wake_ns | mid_sleep_mv | Alternating (mV) | Bursts (mV) | After wake (mV) |
|---|---|---|---|---|---|---|---|
| `xtrtol=14`, kit host | 26956 | 536 | 362.17 | -40.15 | 57.50 | 44.11 | 56.52 |
| `xtrtol=14`, one wake read | 25579 | 504 | 362.17 | -40.13 | 57.50 | 44.11 | 60.21 |
| `xtrtol=14 chgtol=3e-14`, kit host | 22815 | 451 | 362.13 | -40.35 | 58.73 | 44.46 | 57.57 |
| same, CLK aligned, one wake read | 20000 | 446 | 362.13 | -39.91 | 58.62 | 44.39 | 61.42 |

- `xtrtol=14` cut the iterations by 15 %. It moved the current by 0.12 % against 0.04 % for the
  noise reference, and the excursions by less than 0.5 mV against up to 0.42 mV. It is taken,
  although the current moved three times as far as between trtol 7 and 3.5.
- `chgtol=3e-14` on top cut them by 32 % in all, but moved the current by 1.1 %. Not taken.
- The host's kit flip-flop that sampled RDY gained nothing by itself. It was replaced by
  XSPICE gates because they also carry the single wake read below, and no figure moved.
- While it waited for RDY after the wake request, the host read the wake word three more times
  at tt before the after-wake pass. It now passes only the first EN pulse of that window.
  This cut the sleep copy by 5 %, and the first reads after the wake moved VMID 3.7 mV further,
  so the repeated reads had eased the figure that the pass measures. The check gets stricter,
  not weaker, and the whole run below shows it.
- Aligning CLK with the bus edges (CLK rising with the bus going valid, falling with it going
  to garbage, EN 2 ns after CLK) leaves four source instants a cycle and cut the iterations by
  8 %, but moved the current by -3.3 %, although CLK reaches no node on VDDH (the sequencer's
  d_cosim bridge, the Q-load flip-flops and the host are on VDD). A charge integrator on the
  VDDH current (a B source into 1 nF, integrated by the solver's own rule) read 187.76 uA with
  the unchanged timing and 187.74 uA with CLK aligned, while `meas avg` read 180.13 and
  174.17 uA on the same runs. The circuit drew the same charge, and the move is in the
  measurement (`notes/vddh_current_average.md`). Not taken while `i_vddh_ua` is measured so.

Not tried: shorter cycles outside the 20 MHz segment, because the points sit at the source
corners and a shorter cycle keeps every corner; a shorter sleep, because the sleep holds no
access and its only slack is the 150 ns from ASLEEP (550 ns after SLP rises) to VDDH falling,
three CLK periods; the trapezoidal rule, because the bench sleeps at 27 C with VDDH removed,
where it rang before (`notes/trap_ringing_in_sleep.md`).
An earlier profile found that `bypass=1` moved the active current by 9 % and that unclocked
Q-load flip-flops gained nothing.

## 3 Sequencer-case benches

The abort deck was run whole with looser settings, as the table below shows.

| Deck | Iterations (transient) | CPU (s) | rdy_back | errors | t_back_ns |
|---|---|---|---|---|---|
| unchanged (trtol 7) | 9040 | 243 | 1 | 0 | 140.509 |
| trtol 3.5 (noise reference) | 10343 | 287 | 1 | 0 | 140.501 |
| `trtol=14 chgtol=3e-14` | 6339 | 221 | 1 | 0 | 140.558 |

The same settings cut the wake_novddh run at tt to 353 CPU s under `signoff sim`, but its
sequencer lost the sleep entry and the run gave no figure (`notes/seqcase_loose_step.md`). Both
decks therefore keep the defaults. The `signoff sim` run of the abort deck with the looser
settings took 194 CPU s and held 3.3 GB. Neither bench has a timeline to shorten without a
weaker check: the sequencer's own counts set the 430 ns from reset to RDY and the sleep entry,
and the wake request is held for 400 ns without VDDH.

## 4 Whole runs

The table below compares `signoff sim signoff/khastack.toml pattern --corner tt --samples 0` with
the new deck (started 06:53 UTC on 2026-12-25, schematic leaves and extracted column) against
the last whole run at tt (clean-clone `.ci/run` started 02:04 UTC on 2026-12-25, same design). The
new run shared the machine with three to five other whole-macro runs, the whole run with the rest
of CI.

| Figure | Last whole run | New deck |
|---|---|---|
| errors | 0 | 0 |
| t_wake_ns | about 360 | 362.17 |
| i_vddh_ua | 171.7 | 171.728 |
| mid_read_mv | 86 | 89.18 |
| largest excursion, alternating, bursts, after wake (mV) | | 59.2, 64.7, 89.2 |
| mid_sleep_mv | | -38.44 |
| CPU (min) | 55 to 65 | 39.4 |

`mid_read_mv` rose by 3.2 mV, as the single wake read did on the sleep copy. The other figures
agree with the last whole run to the digits that it gives.

The same deck ran once at slow_cold (`signoff sim ... --corner slow_cold --samples 0` in a copy
of the work tree, started 07:13 UTC), against the last whole run there and the single run of
00:10 UTC that the README quotes.

| Figure | Earlier runs | New deck |
|---|---|---|
| errors | 0 | 0 |
| t_wake_ns | 413 | 413.269 |
| mid_read_mv | 98 (whole run), 105 (single run) | 100.46 |
| largest excursion, alternating, bursts, after wake (mV) | | 48.5, 60.0, 100.5 |
| i_vddh_ua | 161.7 (single run) | 156.16 |
| mid_sleep_mv | | -47.28 |
| CPU (min) | 78 (single run) | 37.2 |
| memory (GB) | | 2.9 |

Data and the wake time held. The current is a row at tt only, and its `meas avg` moves with the
step pattern by a few per cent (`notes/vddh_current_average.md`), so the 3.4 % against the single
run is not traced further.

## 5 What remains

The pattern bench at tt now takes about 39 CPU minutes against the limit of 15 (aim 10), 2.6
times over. Its 98 access cycles (97 scheduled and the wake read) cost about 1120 iterations
each at about 21 ms, so they take most of it. Reaching 15 minutes needs about 400 iterations a
cycle, or a third of the cost of an iteration, and the attempts above found neither within the
bench:

1. Solver settings. `xtrtol=14` is taken (15 %); a higher charge floor (32 % with it) and
   `bypass=1` moved the VDDH current by 1.1 % and 9 %.
2. Fewer source corners. CLK aligned with the bus edges saved 8 % and moved the current by
   3.3 %, so it was not taken.
3. A cheaper host and fewer redundant accesses. The single wake read is taken (three cycles of
   101 at tt); the digital RDY sampling gained nothing by itself.

The rest of an iteration is device evaluation of the kit's models, which the bench cannot
change, and every remaining access checks something: the checkerboard is read in the 20 MHz
alternating segment, the inverse in the bursts and the distinct values after the wake. Running
those passes as separate benches that start from a state set through their switches, as the
sequencer-case benches do, would bring each under 15 minutes, but changes the bench plan and was
not done.

The sequencer-case benches are unchanged. Abort takes about 4 CPU minutes and wake_novddh about
10 (the last whole run) against 3. Every CLK period switches the sequencer's kit flip-flops (18
periods in abort, 44 in wake_novddh), and the looser settings that would cut them cost
wake_novddh its sleep entry.

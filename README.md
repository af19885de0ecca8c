# khastack

khastack is a 256-bit retention SRAM hard macro on SKY130 for a duty-cycled radio SoC. It holds
16 words of 16 bits, the radio's channel and calibration words, through sleep. Each of its 16
columns stacks eight pairs of ordinary 6T cells in series: the upper cell of a pair lies between
the stack rail VSTK and the mid rail VMID, the lower cell between VMID and VSS. Words 8 to 15 are
the upper window and words 0 to 7 the lower window. When active, VSTK is switched to VDDH
(3.0 to 3.6 V) and each cell runs at about half of it. In sleep VSTK is switched to VDD
(1.62 to 1.98 V), so each cell retains at about VDD/2 and the array leaks through half as many
paths at half the voltage. A class-AB holder keeps VMID at VSTK/2 in both states.

Every block exists at transistor level, and the column (eight stacked pairs with both precharge
pairs and both sense amplifiers) is drawn in Magic, clean in DRC and LVS, and simulated in the
macro from its capacitance extraction. The holder servos VMID itself. Corner closure of the
sleep state, the model, the sequencer's flow and the datasheet come next, and every row or part
that is not met or not built stands in `signoff/pending`.

## 1 Block diagram

```
 VDDH ──┐                                                             VDD ────────┐
   railsw   MH (VDDH to VSTK), ML (VDD to VSTK), wells on VMAX, vhok               │
 VSTK ══╧══ CSTK ════════ 16 columns ═══════════════════════════════════╗         │
   upper window (words 8..15), VMID..VSTK, NMOS in isolated p-well on VMID│         │
   lsu x23 ─ wld_hi x8 → WL0[7:0]   pre_hi   8 upper cells   sa_hi ── Q0 ─┤         │
             wd_hi x16                                                  │         │
 VMID ═════ CMID (half to VSS, half to VSTK) ═══ holder ← midref, nbias ═╡         │
   lower window (words 0..7), VSS..VMID                                 │         │
             wld_lo x8 → WL1[7:0]   pre_lo   8 lower cells   sa_lo ── Q1 ─┤         │
             wd_lo x16                                                  │         │
 VSS ═══════════════════════════════════════════════════════════════════╧═════════╛
   logic, VSS..VDD: ctl (access timer), omux x16 (Q = A3 ? Q0 : Q1), seq
```

## 2 Results

The figures below come from `signoff run signoff/khastack.toml` on this commit's sources, run
on one machine with 7 jobs (`-v`, 08:20 to 09:50 UTC on 2026-12-24). Every block is simulated
from its schematic, with the estimated wire loads of `spice/wires.spice`; no block is drawn or
extracted yet, so no row is signed off, and `signoff/pending` lists each row and part that is
not met or not built. The corner is the one that gives the worst figure.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| function_tt | 0 bit errors | 0 | tt | met |
| function | 0 bit errors, every corner | 0 at tt and fast_hot; no value at the cold corners | slow_cold, sf_cold, fs_hot | pending (bench past its 90-minute limit) |
| access | at most 6 ns | 5.19 ns | slow_cold | met on the schematic |
| access_stretch | at most 4 ns | 5.19 ns | slow_cold | missed (stretch) |
| read_mismatch | 0 errors, 20 samples | 0 | tt | met |
| hold_snm | at least 90 mV, mean - 3 sigma | 143 mV | fs_hot, 70 C | met |
| mid_reads | at most 75 mV | 112.6 mV | fast_hot | missed, pending |
| mid_sleep | within 75 mV | 73.9 mV | slow_cold | met |
| mid_sleep_mismatch | within 75 mV, mean +/- 3 sigma | 154.8 mV | tt | missed, pending |
| leakage_ratio | at most 0.5 | 0.483 | tt, 27 C | met |
| sleep_current | at most 2 uA | 2.80 uA | tt, 70 C | missed, pending |
| sleep_current_stretch | at most 1 uA | 2.80 uA | tt, 70 C | missed (stretch) |
| wake | at most 500 ns | 362 ns at tt and fast_hot; no value at the cold corners | tt | pending (bench past its 90-minute limit) |
| active_current | at most 200 uA | 188 uA | tt | met |
| holder_stability_active | at most 10 % | 5.74 % | fast_hot | met |
| holder_stability_sleep | at most 10 % | 9.09 % | fs_hot | met |
| bias_startup | at most 1000 us | 942 us | slow_cold | met |
| model_access | within 15 % | not built | | pending |
| logic_bench, logic_reset | 0 | not built | | pending |
| flow rows | no violation, no negative slack | not built | | pending |

The sleep current is taken 100 ns to 250 ns after ASLEEP, with CLK running at 20 MHz; at 0 C
the sf_cold and fast_hot corners give 12 uA and 11 uA there, which points at settling after
entry rather than leakage (the leakage bench gives 0.45 nA for the stacked array at 27 C). The
mid-rail excursion during reads was measured before both windows fired their row on every
cycle. The `access` bench now gives 0.90 pC into VMID per upper read at tt and 1.02 pC at
fast_hot (`q_read_pc`, with each block's share printed), and the pattern bench has not been
rerun since.

The stability and start-up figures moved when Gear's method replaced the trapezoidal rule for
every bench (with the trapezoidal rule, 0.05 % sleep overshoot at worst and start-up within
299 us); the cause is not yet understood, and both rows stand close to their limits.

The pattern bench takes about 36 CPU minutes at tt and fast_hot and more than 90 (no value) at the cold
corners, and the sleep bench about 4 to 5 minutes a run, against budgets of 10 and 3. The whole
run took 90 minutes of wall time on 8 cores, set by the cold pattern runs reaching their limit, against an aim of 30 minutes.


## 3 Pins

The macro's signal pins are all in the VDD domain.

| Pin | Direction | Function |
|---|---|---|
| VDDH | supply | Stack supply when active, 3.0 to 3.6 V. It may be removed while ASLEEP is high |
| VDD | supply | Logic, sensing and sleep stack supply, 1.62 to 1.98 V |
| VSS | supply | Ground |
| A[3:0] | input | Word address. A3 selects the upper window, A[2:0] the row |
| EN | input | Access strobe. The rising edge starts a cycle, the falling edge ends it |
| WE | input | Write when high while EN is high |
| D[15:0] | input | Write data |
| Q[15:0] | output | Last data read from the window that A3 selects |
| CLK | input | Sequencer clock, 20 MHz. It may stop while ASLEEP is high and must run when SLP falls |
| RST_N | input | Asynchronous sequencer reset, active low |
| SLP | input | Sleep request |
| RDY | output | Macro awake and accessible. EN is raised only while RDY is high |
| ASLEEP | output | Sleep entry complete and the internal clock stopped |
| TSAE[1:0] | input | Sense-strobe delay trim, default 01 |
| TIB[1:0] | input | Holder active-bias trim, default 01 |

A, WE and D must be valid 2 ns before EN rises and held 2 ns after EN falls. A and WE are
held until Q has been taken.

## 4 Repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf blocks as xschem schematics with symbols |
| `layout/` | Magic Tcl script of the drawn column and the KLayout script of its picture |
| `spice/` | Hand-written levels above the leaves (`column.spice`, `macro.spice`), the wire and well estimates (`wires.spice`) and the d_cosim wrapper of the sequencer |
| `rtl/` | Sequencer (`seq.sv`), its testbench, synthesis and SPICE writer |
| `benches/` | ngspice decks of the sign-off benches, and the Tcl generators of the long ones |
| `signoff/` | Configuration, the copy of the locked limits, and `pending` |
| `tests/` | Tests of the project's own measurements, with inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | Design review table, picture of the column layout, records of runs outside CI |
| `notes/` | Design failures met, with cause and fix |

## 5 Use

`make` netlists the leaves with xschem, builds the sequencer for d_cosim, synthesises it to
kit cells and draws the column. `make sim` runs the pattern bench at the typical corner and prints what was read back
and the figures. `make test` is what CI runs (`.ci/run` installs what it needs and calls it): the
project's own tests, then `signoff run` on each configuration in `signoff/`, then the pending list.
`make layout` draws the column into `build/layout/column.gds`, and `make picture` renders
`doc/column_layout.png` from it. `make seq-check` and `make lsu-check` are recorded runs outside CI.

The project needs `signoff`, the sign-off tool installed on the build machine, together with
ngspice 45 (with d_cosim and Icarus), xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and
the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off.
While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

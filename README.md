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
macro from its capacitance extraction. The holder servos VMID itself, with separate sleep and active biases so
that VMID stays put when the bias changes. The model, the sequencer's flow and the datasheet
come next, and every row or part that is not met or not built stands in `signoff/pending`.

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

The figures below come from the clean-clone `.ci/run` started at 08:47 UTC on 2026-12-25, which
ended in `SIGNOFF PASS` for the column and `SIGNOFF OPEN` for the macro, with every failing row on
the pending list, in 71 minutes of wall time with 7 jobs. The macro simulates the column from its
Magic extraction (capacitance only) and every other block from its schematic. `signoff/pending`
lists each row and part that is not met or not built.

| Row | Limit | Figure | Corner | View | Status |
|---|---|---|---|---|---|
| function | 0 bit errors, every corner | 0 at every corner | all five | extracted column | met |
| mid_reads | at most 75 mV | 51.1 (tt), 65.0 (slow_cold), 61.1 (fast_hot), 74.4 (sf_cold), 69.9 (fs_hot) mV | all five | extracted column | met, 0.6 mV to spare at sf_cold |
| wake | at most 500 ns | 413.3 ns | slow_cold | extracted column | met |
| active_current | at most 200 uA | 116.2 uA | tt | extracted column | met |
| access | at most 6 ns | 3.19 ns (stretch 4 ns met) | slow_cold | extracted column | met |
| read_mismatch | 0 errors, 20 samples | 0 in every sample | tt | extracted column | met |
| hold_snm | at least 90 mV, mean - 3 sigma | 143.2 mV | fs_hot, 70 C, 1.62 V | schematic | met |
| mid_sleep | within 75 mV | -25.2 to +17.8 mV | every corner | extracted column | met |
| mid_sleep_mismatch | within 75 mV, mean +/- 3 sigma | -55.7 mV | tt | extracted column | met |
| sleep_current | at most 2 uA | 0.154 uA at 27 C, 0.425 uA at 70 C (stretch 1 uA met) | tt | extracted column | met |
| leakage_ratio | at most 0.5 | 0.447 (0.396 at 70 C) | tt | schematic | met |
| holder_phase_margin | at least 45 degrees | 76.5 degrees | sf_cold | schematic | met |
| holder_stability_active / sleep | at most 10 % | 0.10 % / 0.85 % | fast_hot / sf_cold | schematic | met |
| mid_sleep / active_holder_mismatch | within 75 mV, mean +/- 3 sigma | +13.0 / -29.2 mV | slow_cold / fs_hot | schematic | met |
| bias_startup | at most 1000 us | 962 us | slow_cold | schematic | met |
| wake_novddh, abort (project rows) | data kept, stayed asleep, RDY back | met | tt, slow_cold, fast_hot | extracted column | met |
| bitline_load (column.toml) | at most 159 fF | 9.91 fF | tt | extracted column | met |
| model_access, logic, flow rows | | not built | | | pending |

The whole-macro benches took, in wall time of single-threaded runs in that whole run, 39 to 46
minutes for the pattern bench at each corner, 4.8 to 6.1 minutes a sleep run, 8 to 8.4 for
wake_novddh, 4.6 to 4.8 for abort and 2.2 to 3.2 for access, against 15 for the pattern bench and
3 for the others (`bench-cpu-budget`).

The pattern bench now takes the VDDH current from the charge integrated by the solver's own rule,
which reads about 4 % above a trapezoidal average (111.3 uA at tt in a single run before the change). The access and midop
benches print the active VDDH current by block. At tt the read pair took 64.1 uA (the upper
address shifters 23.6, the control shifters 25.5, precharge and sa_hi 12.5, the row drivers 1.6
and the gated data shifters 1.0) and the holder, rail switch and midref 23.3 uA without load (`notes/active_current_breakdown.md`).

The column is clean in Magic and KLayout DRC, matches its schematic in Netgen LVS, and
`signoff run signoff/column.toml` ended in `SIGNOFF PASS` in the last whole run. Its planted
fault (a missing p-well strap) is caught by LVS. The holder's planted fault (the sleep servo's
inputs exchanged) is caught by `mid_sleep_holder_mismatch` (-516 mV at tt in a single run).

The sleep bench enters sleep from VDDH, removes VDDH 150 ns after ASLEEP, averages the VDD
current over whole CLK periods from 250 to 650 ns after that, then stops CLK and lets the sleep
state settle to 100 ms. `mid_offset_mv` is the worst offset from ASLEEP to 100 ms, and `i_vdd_ua`
the current over the last 10 ms plus the clock's share. `benches/sleep_op.tcl` finds the
operating point of the sleep state from a finished run, outside CI, with the blocks' shares and
the periphery's net current into VMID. At tt it agreed with the transient within 4 mV and
0.02 nA at 27 C and 70 C, where the columns, omux and ctl drew most of the 15 nA and 279 nA
(`doc/records/sleep_op.md`). It did not converge at 0 C with the same options, so the bench keeps
the transient (`sleep-settled-op`).

The gated data shifters (`notes/data_shift_gating.md`) brought `mid_reads` within its limit at
every corner. Its worst read excursion now falls on the first one-window read after eight upper
and eight lower writes, where VMID still carries the writes' residue.

The short benches (snm, stability, midop, startup, leakage and column) also ran once outside CI
at eight crossings of the ranges, with slow devices at the high supplies, fast devices at the low
ones, the passives against the devices and VDD apart from VDDH (`make crossings`, record in
`doc/records/crossings.md`, schematic blocks and extracted column, run started 00:52 UTC on
2026-12-25). No block failed at a crossing, and every figure met its limit except the leakage
ratio at four crossings: 1.23 to 7.93 at 0 C, where the picoamp floor of the bias blocks
outweighs the cells, and 0.533 at tt with VDD 1.98 V. The specification states that row at tt
and 1.8 V only; the cases stand in `signoff/pending` with a note.

Two short whole-macro benches, run alone at tt and slow_cold with the extracted column and the
sequencer as kit cells, cover the sequencer's special cases. The wake_novddh bench enters sleep
from VDDH, removes VDDH and holds a wake request for 400 ns before VDDH returns. RDY and HBA
stayed low, MH open and ML closed, and VSTK stayed within 14 mV of VDD (`stayed_asleep = 1`), RDY
rose 341 ns after VDDH was back, and both words read afterwards were intact. ASLEEP falls with
SLP in that window, as section 4 of the architecture states. The abort bench withdraws SLP after
two CLK edges. RDY fell, came back 141 ns after SLP fell with ASLEEP low throughout, and both
words read afterwards were intact. They took 10 and 5 to 7 CPU minutes a run.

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
`doc/column_layout.png` from it. `make seq-check`, `make lsu-check` and `make crossings` are recorded runs outside CI.

The project needs `signoff`, the sign-off tool installed on the build machine, together with
ngspice 45 (with d_cosim and Icarus), xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and
the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off.
While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

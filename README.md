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
macro from its capacitance extraction. The holder servos VMID itself, with separate sleep and
active biases so that VMID stays put when the bias changes. CMID is split into two equal nfet
halves at |Vgs| = VSTK/2, so VMID follows VSTK/2 by division through every rail step and every
change of VDD in sleep, and the holder corrects only the remainder. The model, the sequencer's
flow and the datasheet come next, and every row or part that is not met or not built stands in
`signoff/pending`.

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

The figures below come from the clean-clone `.ci/run` started at 12:53 UTC on 2026-12-27, which
took 108 minutes of wall time: the macro's sign-off with 7 jobs, and beside it on the eighth core
the burst bench's sign-off, the project's tests and the column's sign-off, with ngspice's heap in
transparent huge pages (`notes/huge_pages.md`). It ended in `SIGNOFF PASS` for the burst bench and
the column and in `SIGNOFF OPEN` for the macro: every row was met, and what failed were the model,
logic and flow rows, all of which stand in `signoff/pending`. Each figure in the tables below, to
the digits given there, is also the one that the clean-clone run started 06:48 UTC gave, when the
burst rows were still in the macro's configuration. The macro simulates the column from its Magic
extraction (capacitance only) and every other block from its schematic.
`signoff/pending` lists each row and part that is not met or not built.

The table gives each row at the five corners. fs_hot now runs with VDDH at 3.6 V.

| Row | Limit | tt | slow_cold | fast_hot | sf_cold | fs_hot | View |
|---|---|---|---|---|---|---|---|
| function (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted column |
| mid_reads (mV) | at most 75 | 43.6 | 41.0 | 47.0 | 52.4 | 50.8 | extracted column |
| address_level (% of VDD) | at most 10 | 0.52 | 0.41 | 0.59 | 0.37 | 0.28 | extracted column |
| wake (ns) | at most 500 | 362.2 | 413.2 | 361.7 | 362.9 | 412.7 | extracted column |
| access (ns) | at most 6 (stretch 4) | 2.10 | 3.24 | 1.58 | 2.91 | 2.28 | extracted column |
| mid_sleep (mV) | within 75 | +29.8 | +33.7 | +27.6 | +36.7 | +21.3 | extracted column |
| hold_snm, mean - 3 sigma (mV) | at least 90 | 241.1 | 267.1 | 216.2 | 262.4 | 143.2 | schematic |
| holder_phase_margin (deg) | at least 45 | 71.3 | 73.9 | 69.8 | 70.4 | 73.5 | schematic |
| holder_stability_active (%) | at most 10 | 1.46 | 0.68 | 2.62 | 1.74 | 1.13 | schematic |
| holder_stability_sleep (%) | at most 10 | 2.53 | 1.96 | 2.49 | 3.98 | 0.03 | schematic |
| holder_train (mV) | within 75 | -31.4 | +43.0 | -28.9 | +45.0 | +36.4 | schematic |
| mid_vdd_step (mV) | within 75 | +10.8 | +15.2 | -9.0 | +11.8 | -13.6 | schematic |
| bias_startup (us) | at most 1000 | 142 | 962 | 17.8 | 107 | 105 | schematic |

The access row runs from the word line's rise to Q at half VDD, as the specification defines it,
and not from EN. Timed from EN, Q settles later by the delay from EN through the control logic to
the word line, which no bench prints. hold_snm is the worst over 0 C and 70 C at each corner
(143.2 mV at fs_hot is at 70 C). The rows stated at fewer corners are below.

| Row | Limit | Figure | Corners | View |
|---|---|---|---|---|
| active_current | at most 200 uA | 155.8 uA | tt | extracted column |
| read_mismatch | 0 errors, 20 samples | 0 in every sample | tt | extracted column |
| mid_sleep_mismatch | within 75 mV, mean +/- 3 sigma | +15.6 to +41.3 mV | tt | extracted column |
| sleep_current, from VDD alone with VDDH removed, CLK running, sequencer cells without layout parasitics | at most 2 uA (stretch 1 uA) | 0.176 uA at 27 C, 0.438 uA at 70 C | tt | extracted column |
| leakage_ratio | at most 0.5 | 0.448 at 27 C, 0.397 at 70 C | tt | schematic |
| mid_sleep_holder_mismatch | within 75 mV, mean +/- 3 sigma | -17.3 to +10.3 mV | tt, slow_cold, fs_hot | schematic |
| mid_active_holder_mismatch | within 75 mV, mean +/- 3 sigma | -15.6 to +11.4 mV | tt, slow_cold, fs_hot | schematic |
| burst_mid_reads, burst_data (burst.toml) | within 75 mV, 0 bits | 47.9 mV, 0 bits | fast_hot | extracted column |
| wake_novddh, abort (project rows) | data kept, stayed asleep, RDY back | met | tt, slow_cold, fast_hot | extracted column |
| bitline_load (column.toml) | at most 159 fF | 9.94 fF | tt, slow_cold, fast_hot | extracted column |
| sa_x_balance (column.toml) | at most 5 % | 1.89 % | fast_hot | extracted column |

The sleep bench simulates the sequencer's kit cells from their netlists, without the wiring
capacitance of their layouts, so the clock's share of sleep_current leaves that capacitance out.
With VDDH left on in sleep, the macro also draws current from VDDH, which no bench measures.

The benches took the minutes below in that run, each run single-threaded with seven runs at once
in the macro's sign-off and the burst run beside them, from the times of its deck and its log. The
burst run started with the macro's first runs and ended 30 minutes in, and the tests and the
column's sign-off ended 35 minutes in. The macro's access runs that started in its first 46
minutes took 4.8 to 7.1 minutes, and the later ones 4.1 to 4.9. The pattern runs took 64.5 to 72.4
minutes, against 54.8 to 62.6 in the 06:48 UTC run, where the burst run started 87 minutes in,
after every locked row's runs, and ran its last 11 minutes alone; the whole of that run took 110
minutes (`notes/burst_config.md`).

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| pattern | 5 | 64.5 to 72.4 | 341 |
| sleep | 27 | 5.5 to 11.9 | 202 |
| access | 25 | 4.1 to 7.1 | 131 |
| burst (burst.toml) | 1 | 30.2 | 30 |
| wake_novddh | 3 | 8.6 to 8.8 | 26 |
| abort | 3 | 4.9 to 5.2 | 15 |
| stability | 5 | 1.3 to 2.3 | 9 |
| snm, midop, startup, leakage, vdd_step | 372 | under 1.5 | 13 |

### 2.1 The mid rail under writes

The access bench prints the charge into VMID of each read and write by block. An upper write
leaves 1.10 pC at tt, 0.89 pC at sf_cold and 1.28 pC at fs_hot with VDDH 3.6 V, about as much
as an upper read, and a lower write less than 0.1 pC either way. Most of it (0.70 pC at tt) comes
from the shifters of PRE0_N, WLE0, DEN0 and the data, which the lower window cannot return. A
firing table that drives the other window's write drivers with every word line of that window
held off was built and measured, and cancelled nothing, because the partner row's read in every
cycle already returns the bit-line charge. It was taken out, and DEN never fires in the other
window, so a write cannot reach the partner word (`notes/write_charge_cancel.md`). The active
holder carries the rest. In active its output pair carries 36 uA at tt, so CMID recovers with a
time constant of about 34 ns, and its loop crosses over at 0.47 to 2.26 MHz over the TIB codes
and corners. The stability bench drives it with 16 accesses of 1.28 pC at 20 MHz and then idle,
and the worst excursion stays within 45.0 mV at every corner (`notes/holder_access_train.md`,
`notes/holder_burst_recovery.md`).

The pattern bench writes partner words with complementary data, reads the other window straight
after each flipping one-window write burst and reads every partner word back. Its worst read
excursion falls in the lower reads after the upper write burst at fast_hot and fs_hot, and in the
reads after the wake at tt, slow_cold and sf_cold, where it is largest (52.4 mV at sf_cold).
Every cell starts set through switches, and the transient operating point is turned off, so a
run whose operating point fails gives no figure (`notes/pattern_start_state.md`).

The burst bench powers the macro up from zero (VDD over 200 ns, VDDH from 100 to 300 ns, RST_N
released at 300 ns). From 1.0 us it writes the checkerboard to words 0 to 15 in order and reads
them back, every write flipping its cells, from a host that holds A, D and WE between accesses.
Every input comes from a kit buf_2, and both supplies pass through 0.5 Ohm. Its rows
`burst_mid_reads` and `burst_data` hold the worst read excursion within 75 mV and every bit
correct at fast_hot, where the lower reads after the write bursts come closest to the limit.

The pattern, abort and wake_novddh benches drive A0 to A3 from kit buf_2 cells on a supply of
their own, as a host's logic does. The row `address_level` holds every pin within 10 % of VDD of
its driven level while the host's EN pulse is high (`notes/address_pin_folded.md`).

### 2.2 CMID and the sleep state

Both halves of CMID are 10 nfet_01v8 of 20/10 um with 5 MIM of 20 x 20 um over each, and read
18.2 to 20.3 pF a half at every corner and VSTK of 1.62, 1.98 and 3.6 V (`vdd_step` bench). With
the former pfet upper half, a VDD step of 1.98 to 1.62 V in sleep moved VMID by +80.7 mV at
slow_cold, against +16.6 mV now (`notes/cmid_equal_halves.md`). The sleep loop crosses over at
0.264 Hz at slow_cold, so the sleep bench runs the quiet sleep to 3.2 s, over five time
constants. From that state `benches/sleep_op.tcl` converged at slow_cold too, within 0.12 mV and
6 pA of the transient (`doc/records/sleep_op.md`).

### 2.3 Runs outside CI

The pattern bench ran once at the two crossings of VDD 1.62 V with VDDH 3.6 V, sf at 0 C and ff
at 70 C (the commands of `make pattern-crossings`, record in `doc/records/pattern_crossings.md`,
runs started by hand at 16:18 and 16:42 UTC on 2026-12-26, extracted column). Both read 0 errors.
`mid_read_mv` was 54.1 mV at ff, 70 C, and 67.5 mV at sf, 0 C, both in the reads after the wake,
with every other phase within 52.1 mV. CI cannot hold two more runs of about 60 CPU minutes, so the
crossings stand in `signoff/pending` with these figures.

The access bench ran at the earliest strobe code (TSAE 00) with 20 mismatch samples at tt and at
VDD 1.98 V with VDDH 3.0 V (`make tsae-early`, record in `doc/records/tsae_early.md`, extracted
column). All 40 samples read 0 errors, and the bit lines were at least 1.39 V apart at the strobe,
so even the earliest code strobes on a large split.

The short benches also ran once at eight crossings of the ranges before CMID changed (`make
crossings`, record in `doc/records/crossings.md`, run started 00:52 UTC on 2026-12-25). No block
failed, and every figure met its limit except the leakage ratio at four crossings (1.23 to 7.93
at 0 C and 0.533 at tt with VDD 1.98 V). The specification states that row at tt and 1.8 V
only, and the cases stand in `signoff/pending`.

The wake_novddh bench enters sleep from VDDH, removes VDDH and holds a wake request for 400 ns
before VDDH returns, and the macro must stay asleep and keep both words. The abort bench withdraws
SLP after two CLK edges, and RDY must come back with ASLEEP low and both words intact. Both met
their rows at tt, slow_cold and fast_hot.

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
held until Q has been taken. The benches hold EN high for 25 ns of each 50 ns cycle and take Q
24 ns after EN rises, and no shorter EN pulse or earlier sample of Q has been simulated.

RST_N is held low for a time after VDD and VDDH are valid, so that the active holder can bring
VMID to VREF before the sequencer acts, and the mid-rail figures of section 2 assume it. Each of
them except the burst bench's comes from a run that starts from an operating point with both
supplies valid. Power-up runs made outside this repository's benches, with SLP high and RST_N
released as the supplies arrive, reached ASLEEP with VMID beyond 75 mV from VSTK/2, because the
sequencer's four settle cycles ended before the holder had brought VMID to VREF. No bench here
powers the macro up with SLP high, so no hold time is given for that case. The burst bench
(section 2.1) powers up with SLP low. RDY rose 400.4 ns after its reset, and when its accesses
began VMID was 13.5 mV and VREF 11.2 mV below VSTK/2 (`signoff sim` at fast_hot started 19:21 UTC
on 2026-12-26, extracted column).

## 4 Repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf blocks as xschem schematics with symbols |
| `layout/` | Magic Tcl script of the drawn column and the KLayout script of its picture |
| `spice/` | Hand-written levels above the leaves (`column.spice`, `macro.spice`), the wire and well estimates (`wires.spice`) and the d_cosim wrapper of the sequencer |
| `rtl/` | Sequencer (`seq.sv`), its testbench, synthesis and SPICE writer |
| `benches/` | ngspice decks of the sign-off benches, and the Tcl generators of the long ones |
| `signoff/` | Configurations (`khastack.toml` the macro, `burst.toml` its write-burst bench, `column.toml` the drawn column), the copy of the locked limits, and `pending` |
| `tests/` | Tests of the project's own measurements, with inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | Design review table, picture of the column layout, records of runs outside CI |
| `notes/` | Design failures met, with cause and fix |

## 5 Use

`make` netlists the leaves with xschem, builds the sequencer for d_cosim, synthesises it to
kit cells and draws the column. `make sim` runs the pattern bench at the typical corner and prints what was read back
and the figures. `make test` is what CI runs (`.ci/run` installs what it needs and calls it):
`signoff run` on the macro's configuration with seven jobs, and beside it on one core, one after
another, `signoff run` on `signoff/burst.toml`, the project's own tests and `signoff run` on every
other configuration in `signoff/`. Their output follows the macro's, then the pending list. The
burst run comes first so that it ends before the macro's sleep runs fill memory.
`make layout` draws the column into `build/layout/column.gds`, and `make picture` renders
`doc/column_layout.png` from it. `make seq-check`, `make lsu-check`, `make crossings`, `make pattern-crossings` and `make tsae-early` are recorded runs outside CI.

The project needs `signoff`, the sign-off tool installed on the build machine, together with
ngspice 45 (with d_cosim and Icarus), xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and
the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed off.
While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

# VMID drifts up after HBA falls

With the servoed holder and the well junctions mended, the sleep bench at tt (27 C, VDDH
removed 150 ns after ASLEEP) kept every cell but printed `mid_offset_mv = 95.7` and
`i_vdd_ua = 1.88` (2.13 in the first half of the window, 1.63 in the second). A copy of the same
deck run to 6 us with VMID written out gave the offset below.

| Time | 1150 ns (ASLEEP) | 1300 ns | 1500 ns | 2 us | 3 us | 4 us | 5 us | 6 us |
|---|---|---|---|---|---|---|---|---|
| VMID - VSTK/2 | +23 mV | +44 mV | +63 mV | +96 mV | +130 mV | +148 mV | +161 mV | +170 mV |

## Cause

A short deck (holder, nbias, midref, CMID and two stacked pairs, VSTK stepped from VDDH to VDD,
HBA falling 1 us later) showed the mechanism at tt. When HBA fell, the lvt PMOS output (7 uA)
stopped at once, but the NMOS output kept 7 uA and decayed over microseconds, so VMID rose by
210 mV within 10 us and was still rising. Three stores of active-state charge held the
holder in its active bias long after HBA fell:

| Node | Capacitance | Discharged by | Effect |
|---|---|---|---|
| GN, carrying CSTR | 2 pF | the string at its sleep current | the NMOS output kept its active Vgs |
| IBIAS, shared by the legs and nbias | 8/8 gates of master, tails and sink | the nbias current (pA) | the sink and tail decayed over tens of ms |
| servo mirror gate | two 8/8 PMOS gates | the servo tail (pA) | MPSET kept sourcing its active current |

The sleep loop crosses over near 20 Hz, so it cannot correct a microamp imbalance that the
bias takes milliseconds to remove.

## Fix

- CSTR moved from GN to MEET. MEET carries the integrated servo error, while GN and GP are set
  from it by the two shifters, which follow a change of the string current at once, so a
  bias step moves both output gates symmetrically and leaves VMID in place.
- The active bias has its own master (IBA), fed by the TIB legs and held at VSS by MNOFFA in
  sleep. The active tail and the active sink are copies of IBA, so they stop together when HBA
  falls, and IBIAS stays at its sleep level in both states.
- The active servo is a second pair (2/4, small gates so that its tail stopping kicks VREF by
  a few mV only) with its own mirror, and its MPSETA is cut from VSTK by a thick-oxide switch on
  HBAB.

The same short deck gave the offsets below after HBA fell (tt, one sample, schematic).

| Corner | 0.6 us | 13 us | 0.25 ms | 1 ms |
|---|---|---|---|---|
| tt | +10 mV | +20 mV | +24 mV | +26 mV |
| slow_cold | -2 mV | +8 mV | +11 mV | |
| fast_hot | +14 mV | +26 mV | +32 mV | |
| sf_cold | -1 mV | +7 mV | +11 mV | +13 mV |
| fs_hot | +9 mV | +22 mV | +26 mV | +26 mV |

The whole-macro sleep bench (`signoff sim ... sleep --corner tt`, schematic with the extracted
column) then printed `mid_offset_mv` 20.6 at 27 C and 20.7 at 70 C, and `i_vdd_ua` 0.27 at
27 C and 0.55 at 70 C, against 95.7 mV and 1.90 and 2.33 uA before. The stability bench gave a
phase margin of 76.7 to 79.2 degrees over the five corners (61.2 to 65.9 before), and the
midop mismatch rows stayed within 34 mV.

## Wake and power-up with the separate active bias

The first cut of the fix kept 8/8 devices on IBA and in the active mirror. The partial pattern
deck (power-up from 0 V, tt) then showed VMID 133 mV low for the whole idle phase before the
first access: IBA took about 2 us to charge its four 8/8 gates from the 0.7 uA of the legs, and
the active loop did nothing until it had. The active master, tails and sink are now 2/4 and the
active mirror 4/4, so IBA settles within about 200 ns of HBA rising. A short deck with power-up,
sleep, wake and a 40 uA load step gave -15 mV 250 ns after the wake (-70 mV before), and the
midop mismatch row in the active state moved from -17 to -24 mV at mean - 3 sigma (tt).

## Read recovery

A partial pattern deck (tt, power-up, 16 writes and 16 alternating reads, schematic with the
extracted column) with the holder above kept VMID within 2 mV while idle, but the writes pushed
it up to +135 mV and the alternating reads began with +61 mV left over, because the active loop
recovers with a time constant of about 400 ns. The legs are now 0.42/8 in place of 0.42/16, which
doubles the active bias (22 uA quiescent at tt from VSTK, 12 uA at slow_cold) and the loop
crossover. The short deck then gave -43 mV for a 40 uA load step (-57 mV before), the phase
margin stayed at 78 to 79 degrees (tt, slow_cold, fast_hot), and the active mismatch row gave
-28.8 mV at mean - 3 sigma (tt).

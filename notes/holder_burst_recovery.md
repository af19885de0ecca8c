# VMID after write bursts from a host that holds its bus

The burst bench powers the whole macro up from zero, writes the checkerboard to words 0 to 15 in
order and reads them back, with A, D and WE held between accesses and every input from a kit
buf_2. Its first form went on to write the inverse and read again. With the holder as it stood,
that form (`signoff sim signoff/khastack.toml burst --corner fast_hot --samples 0`, run started
15:32 UTC on 2026-12-26, extracted column, sequencer on kit cells) read every word correctly but
gave `mid_read_mv` 80.2 mV: VMID - VSTK/2 reached -80.2 mV in the read of word 3 of the
checkerboard pass, 1.2 ns after EN fell, and -78.0 mV at word 3 of the inverse pass. VMID sat
39.1 mV low when the accesses began at 1.0 us, with VREF 12.3 mV low. The pattern bench, which
drives the bus to its inverse between accesses and starts from a settled operating point, had met
the row at fast_hot with 69.3 mV. A run took 42 to 44 minutes, and the inverse pass, which
repeats the same charge because every write flips its cells, was left out to fit CI's time.

## Cause

- The active loop settled 6 to 18 mV low at every corner (-17.9 mV at fast_hot). The thick switch
  MPSWA in the source of the active mirror output MPSETA dropped 8 mV at 2.2 uA, so MPSETA gave
  0.93 of the diode's current, and the pair balanced 17 mV off.
- CMID (about 40 pF) recovers through the output pair's gm. With 18 uA of active quiescent
  current at tt (29 uA at fast_hot, 9 uA at sf_cold), CMID over gm was 53 to 118 ns, so each
  access of about 1 pC left much of its 25 mV step at the next cycle. The integrator crossed over
  at 0.39 to 0.83 MHz (TIB 01), so after the upper write burst it still held the string where that
  burst had wound it, and the lower reads that followed added up.

## Attempts

| Attempt | Change | Burst, fast_hot | holder_train, worst corner |
|---|---|---|---|
| 1 | MPSWB, an always-on copy of MPSWA in the diode's source | 64.8 mV | +70.9 mV (sf_cold) |
| 2 | 1, with the three output devices doubled | not run | +45.5 mV (sf_cold) |
| 3 | 1, with the active string current doubled (MNSINKA, MPSETA and MPSWA two units) | 47.9 mV | +45.0 mV (sf_cold) |

The burst figures come from the first form of the bench. In each of its runs the worst read lay
in the checkerboard pass, which the bench keeps.

Attempt 1 removed the offset (VMID - VSTK/2 in active -0.4 to -2.8 mV on the midop bench), and
the train figure rose on the positive side at slow_cold and sf_cold, where the offset had held it
down. Attempt 2 also doubled the output pair's sleep current (24 to 44 pA at tt, 443 to 856 pA at
fast_hot), which sits in the picoamp floor of the leakage ratio, so it was not carried on.
Attempt 3 changes only the active state: the output pair carries 36 uA at tt, CMID over gm is
about 34 ns, and the active crossover is 0.47 to 2.26 MHz over the TIB codes and corners.

## Fix

Attempt 3 is the holder now. On the schematic benches (`stability`, `midop`, `vdd_step`, single
runs at every corner) the phase margin is 69.8 to 73.9 degrees, the active overshoot at most
2.6 %, the train within 45.0 mV at every corner, the holder's active current 40.3 uA at tt
(22.4 uA with attempt 1) and its sleep current 25.1 pA at tt (24.3 pA with attempt 1).

The whole-macro runs with this holder (`signoff sim`, extracted column, one run a corner, started
15:56 and 16:17 UTC on 2026-12-26) gave 47.9 mV on the burst bench at fast_hot, with VMID 13.5 mV
and VREF 11.2 mV low at 1.0 us, and on the pattern bench 0 errors and `mid_read_mv` of 43.6 mV
(tt), 41.0 (slow_cold), 47.0 (fast_hot), 52.4 (sf_cold, in the reads after the wake, where the
former holder gave 77.3) and 50.8 (fs_hot). `i_vddh_ua` at tt rose from 144.7 to 155.8 uA. VREF's
settling after power-up (11 to 12 mV low at 1.0 us in every burst run) was not changed.

One row moved the other way. The sleep bench's worst offset after ASLEEP, which lies in the first
milliseconds to 0.24 s of sleep, went from -14.9 to -28.6 mV (+25.2 at sf_cold) in the whole run
before the change to +21.3 to +36.7 mV in the clean-clone whole run started 17:44 UTC, within the
75 mV row, while the settled offset at the end of the run stays within 3 mV. The same tt deck at
70 C gave -18.0 mV with the former holder and +29.7 mV with this one (0.473 and 0.438 uA of sleep
current). The larger step when the doubled active string stops at sleep entry is the likely
cause; it was not traced further.

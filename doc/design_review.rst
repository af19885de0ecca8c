=====================================
khastack design review findings
=====================================

1 Findings on the plan
======================

The plan was reviewed before design by working concrete cases through it.
Each finding below gives the failing case, its severity, the fix taken in
the design and the test or run that covers it. A test marked *not yet* has
no bench or run in the project so far, and its finding stays open in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A diamond-buffer holder sets VMID at VREF plus the difference of a
       PMOS and an NMOS gate voltage, about 0.3 V at tt in sleep and
       drifting by 0.2 V at the skew corners.
     - high
     - Each output device is shifted by a diode of its own type, with its
       body at its source, and the shifter currents are mirrored.
     - ``sleep`` bench, ``mid_offset_mv`` at every corner and in mismatch;
       ``pattern`` bench, ``mid_read_mv`` at sf_cold and fs_hot.
   * - R2
     - A running 20 MHz clock into about ten flip-flops draws about 5 uA in
       sleep against the 2 uA row.
     - high
     - The sequencer stops its own clock with a kit clock gate (ICG) and
       restarts it asynchronously when SLP falls. ASLEEP tells the host
       that CLK may stop.
     - ``sleep`` bench with the sequencer as synthesised kit cells and CLK
       running; ``make seq-check`` stops CLK after ASLEEP.
   * - R3
     - Bias branches near 100 pA each add up to about 0.6 nA, twice the
       conventional array's leakage, and ngspice's default gmin adds about
       9 pA a cell.
     - high
     - All sleep biases together are a few tens of pA at 27 C and track the
       array leakage through replica devices. Leakage and sleep benches set
       gmin to 1e-15.
     - ``leakage`` bench, ``ratio`` at 27 C and 70 C; ``sleep`` bench at
       fast_hot.
   * - R4
     - An upper read left about 0.95 pC in VMID, so an 8-read burst moved
       VMID by about 150 mV.
     - high
     - The read word line falls a short delay after SAE, CMID is 30 pF and
       the active holder carries at least 30 uA.
     - ``pattern`` bench, ``mid_read_mv`` with one-window bursts;
       ``access`` bench prints ``q_read_pc``, the charge of one upper read.
       The bit lines still swing fully. With both windows firing their row
       on every cycle an upper read leaves 0.90 pC at tt (the earlier
       3.8 pC came from load cells with their bit lines on VSTK), and
       ``mid_read_mv`` has not been rerun (``mid_reads`` in the pending
       list).
   * - R5
     - An lsu output clamped by a thick PMOS with its gate at VMID stops
       near VSTK - 0.45 V at slow_cold, so the upper window never switches.
     - high
     - A thick-oxide DCVS stage swings 0..VSTK and thick inverters between
       VMID and VSTK restore the level.
     - ``make lsu-check`` at slow_cold and with VSTK at VDD, recorded in
       ``doc/records/lsu-check.txt``.
   * - R6
     - Sleep entry could cut off an access that the host started just after
       RDY was seen high, and an unsynchronised EN sample could go
       metastable into ACC and MH.
     - high
     - RDY falls first, and ACC falls only after EN, sampled through two
       flip-flops, has been low for a full cycle.
     - ``make seq-check`` sweeps EN's phase around CLK as SLP rises,
       recorded in ``doc/records/seq-check.txt``.
   * - R7
     - A wake without VDDH closes MH into the dead VDDH pin and every cell
       collapses.
     - medium
     - vhok gates MH and RDY, VMAX is the highest rail, and a VDD-absent
       clamp holds both switches open.
     - ``pattern`` bench removes VDDH in sleep; ``make seq-check`` wakes
       the RTL with VHOK low. A wake with VDDH late is *not yet* run on
       transistors (``wake-without-vddh-transistors`` in the pending list).
   * - R8
     - A resistor-based 100 pA bias needs about a gigaohm and settles in
       about 5 ms.
     - medium
     - nbias has no resistor and no feedback loop: it sums the leakage of a
       stack of native devices and of a replica into a diode and copies it,
       so it starts from that leakage itself.
     - ``startup`` bench at every corner.
   * - R9
     - A wake request just after entry began waited for the entry to end,
       and the first read came at 510 ns.
     - medium
     - A wake request aborts the entry from its current step.
     - ``make seq-check`` with SLP pulses that end at each step of the
       entry; the transistor run is *not yet* recorded
       (``aborted-entry-transistors``).
   * - R10
     - The CI budget did not close, and a sleep transient waiting for the
       holder's time constant would take hours.
     - medium
     - Sleep and leakage benches start from an operating point with the
       cells set and take a short transient. The whole-macro benches use
       KLU. The pattern and sleep benches still miss their CPU budgets.
     - CPU time of each bench and CI wall time recorded in the README.
   * - R11
     - The U-domain periphery leaks about 1.1 nA into VMID at fast_hot with
       no lower counterpart.
     - medium
     - U-domain leakers are stacked or balanced to a third of the holder's
       sleep current.
     - ``sleep`` bench ``mid_offset_mv`` at fast_hot and fs_hot; the net
       periphery current is *not yet* printed (``periphery-vmid-current``).
   * - R12
     - With standard-Vt PMOS pull-ups the cell's trip point at 0.735 V is
       near 0.14 V and the hold SNM is below 90 mV before mismatch.
     - high
     - The pull-ups are pfet_01v8_lvt, sized with the pull-downs for a
       mid-supply trip point.
     - ``snm`` bench at every corner, 0 C and 70 C, in mismatch.

2 Findings of the second review
===============================

A second reading of the plan and the specification found the cases below.
Each was entered against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Mismatch between the holder's two shifter currents flows into the
       picoamp VREF divider and moves VREF by tens to hundreds of mV.
     - high
     - VREF drives gates only. The shifters meet at a node of their own,
       held at VREF by a differential pair biased by nbias and HBA.
     - ``sleep`` bench in mismatch at typical (``mid_sleep_mismatch``);
       ``midop`` rows ``mid_sleep_holder_mismatch`` and
       ``mid_active_holder_mismatch`` in mismatch at tt, slow_cold and
       fs_hot.
   * - S2
     - VREF cannot follow the VSTK step into sleep, because its divider
       carries well under 1 pA and its parasitics load it to VSS only.
     - high
     - Equal MIM capacitors from VREF to VSTK and to VSS divide the step.
     - ``sleep`` bench enters sleep from VDDH, gives no figure unless RDY
       rose before SLP, and reports the worst offset from ASLEEP on
       (``mid_sleep``, ``mid_sleep_mismatch``).
   * - S3
     - A wake request while VDDH is absent opens ML before vhok is checked,
       and VSTK floats.
     - high
     - The synchronised vhok is tested before HBA rises or ML opens, and
       the sequencer stays asleep while it is low.
     - ``make seq-check`` wakes with VHOK low and checks that ML stays on,
       HBA low and ASLEEP high; the transistor run is *not yet* recorded
       (``wake-without-vddh-transistors``).
   * - S4
     - With no setup or hold rule on A, WE and D, a write can land in a
       neighbouring word when A changes with EN.
     - high
     - A, WE and D have a setup of 2 ns before EN rises and a hold of 2 ns
       after EN falls.
     - ``pattern`` bench drives A, WE and D to other values outside those
       limits and checks every word.
   * - S5
     - Checkerboard data hides address aliasing, so a macro that stores
       four words passes.
     - high
     - The pattern adds a pass with a distinct value in each word, written
       in a scrambled order and read before and after sleep.
     - ``pattern`` bench, ``errors``.

3 Findings on the first cut
===========================

The first cut that ran at tt was reviewed as a design (R13 to R20), and the
amended plan once more (R21 to R23). The table gives the state of each on
the current sources. A test marked *not yet* has no bench or run so far, and
its finding stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - The holder held only its middle node at VREF, so the bias mirrors,
       the outputs and the array imbalance sat outside the loop. Sleep
       operating points with mismatch gave sigma 35 mV at tt and, at fs,
       1.62 V and 70 C, a mean of -67 mV with sigma 96 mV.
     - high
     - The servo compares VMID itself with VREF and sets the NMOS
       shifter's current against a fixed sink, so both shifters carry one
       series current (``notes/holder_vmid_servo.md``). The servo pair is
       thin 8/8 um, because a thick pair lost regulation with HBA high and
       VSTK at VDD.
     - ``midop`` rows ``mid_sleep_holder_mismatch`` and
       ``mid_active_holder_mismatch`` (20 samples at tt, slow_cold and
       fs_hot); the whole-macro ``mid_sleep_mismatch`` stays pending.
   * - R14
     - The sleep bench took its figures 100 to 250 ns after ASLEEP, so it
       reported the state left by entry, not the sleep offset or current.
     - high
     - The sleep bench removes VDDH after ASLEEP, averages the VDD
       current over whole CLK periods, then stops CLK and runs the sleep
       state on to 100 ms. ``mid_offset_mv`` is the worst offset from
       ASLEEP to 100 ms, and ``i_vdd_ua`` the current over the last 10 ms
       plus the clock's share. ``benches/sleep_op.tcl`` finds the operating
       point of the sleep state from a finished run, with every bistable
       node tied to its rail and every block's pins sensed, and prints the
       blocks' shares and the periphery's current into VMID. It converged
       at tt 27 C and 70 C, within 4 mV and 0.02 nA of the transient, but
       not at 0 C with the same options (``notes/sleep_settled_op.md``).
     - ``sleep`` bench at every corner and temperature;
       ``doc/records/sleep_op.md`` (outside CI). The operating point as
       the bench's settled state stays in ``signoff/pending``.
   * - R15
     - The access bench's load columns had their bit lines on the ideal
       VSTK source and reported 3.8 pC per read.
     - high
     - Fifteen load columns with bit lines loaded like the column's, and
       the charge into VMID printed by block (``notes/vmid_charge_per_read.md``).
       Both windows fire the row of the same pair on every cycle, and
       sa_hi's tail and shift devices were made smaller.
     - ``access`` bench, ``q_read_pc`` and its breakdown; ``pattern``
       ``mid_read_mv``.
   * - R16
     - The stability row followed drift: a 10 pA step moved VMID by
       1.1 uV, and the 9.09 % was one count of the printed value.
     - medium
     - ``.ac`` loop gain with a Tian probe in both states at each TIB
       code, and a step of a quarter of the holder's supply current,
       measured against the settled value (``notes/gear_trap_stability.md``).
     - ``stability`` bench, ``holder_phase_margin`` at least 45 degrees at
       every corner.
   * - R17
     - sa_hi shifted down through native clamps against a thin latch, a
       ratioed fight with no value at the cold corners.
     - medium
     - Small thick PMOS from VSTK set two nodes that thick NMOS clear while
       the VDD-domain strobe is low, and thick inverters on VDD drive a
       NAND latch (``notes/sa_hi_ratioed_shift.md``).
     - ``access`` bench at every corner and ``read_mismatch``.
   * - R18
     - The pattern bench took about 36 CPU minutes at tt and ran past
       90 minutes at the cold corners.
     - high
     - The cold corners crawled from the sleep state that R20 left, now
       fixed. A looser truncation tolerance, one wake read and RDY sampled
       by XSPICE gates brought the pattern bench to about 39 CPU minutes at
       tt and 37 at slow_cold. ``bypass=1`` moved the active current by
       9 % and was not taken (``notes/pattern_bench_cost.md``). The budget
       is still missed after three recorded attempts.
     - CPU minutes of the whole run in the README; ``bench-cpu-budget``
       pending.
   * - R19
     - The lower n-well used the p-well to n-diffusion diode, and the
       p-well to deep n-well diode gave almost no current.
     - low
     - The junctions to the substrate use the substrate to deep n-well
       card. The p-well junction uses the kit's p-well card with zero
       series resistance, because the kit's pw2dn card injects current
       (R20).
     - ``tests/wells_test.tcl``; the ``sleep`` bench at 0 C and 70 C.
   * - R20
     - VMID left VSTK/2 in sleep at about 20 uA, down in the pattern bench
       and up in a sleep bench with VDDH removed.
     - high
     - The kit's pw2dn card in ``spice/wires.spice`` injected the current
       in the transient (``notes/well_diode_injection.md``). With the card
       replaced, VMID still moved about 60 mV a microsecond after HBA
       fell, because the holder kept its active bias on GN, IBIAS and the
       servo mirror. CSTR now sits on MEET, and the active bias has its
       own master, servo and sink, cut at once by HBA
       (``notes/sleep_entry_drift.md``).
     - ``sleep`` bench with VDDH removed; ``pattern`` ``mid_sleep_mv``.
   * - R21
     - The shifter string was a second low pole, about 25 degrees of phase
       margin in sleep.
     - high
     - 1 pF of MIM from the string's middle node (MEET) to each rail
       makes it the dominant pole.
     - ``stability`` loop gain, 76 to 80 degrees at every corner and TIB
       code (schematic, single-bench runs); ``make crossings``.
   * - R22
     - A sleep quiescent current of three times the worst imbalance broke
       the leakage ratio.
     - high
     - Dropped; the quiescent current is set by stability and settling.
     - ``leakage`` ratio (0.446 at 27 C, 0.396 at 70 C, tt);
       ``mid_sleep_holder_mismatch``.
   * - R23
     - 0.5 pC per upper read is out of reach, and 150 uA of the active
       current was unexplained.
     - medium
     - The read budget is 1.0 to 1.2 pC per upper access (0.92 pC at tt
       and 1.05 pC at fast_hot on the access bench). The access and midop
       benches print the active current by block
       (``notes/active_current_breakdown.md``). The 16 upper data shifters
       took 101 uA, because every bus edge switched them, and are now
       gated by the upper write select (``notes/data_shift_gating.md``).
     - ``access`` ``q_read_pc`` and ``i_stk_*_ua``; ``midop``
       ``i_stk_*_ua``; ``pattern`` ``mid_read_mv`` and ``i_vddh_ua``.

4 Findings on the drawn column
==============================

The design with its corners closed and its column drawn was reviewed as a
design (R24 to R28), the amended plan once more (R29 to R31), runs of
sequences outside the benches added R32, a host's logic drive on the
address pins added R33, and a host that holds its bus added R34. A test marked *pending* stands in
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - The upper half of CMID, a pfet with its gate on VMID, was depleted
       in sleep (3.47 pF against 11.7 pF at ss, 0 C, VSTK 1.62 V), so a
       VDD step of 1.98 to 1.62 V in sleep moved VMID by +80.7 mV at
       slow_cold and was corrected only by a sleep loop of 0.27 Hz.
     - high
     - ``cells/cmid.sch``: both halves are nfet_01v8 at ``|Vgs| = VSTK/2``,
       the upper one in the isolated p-well with its gate on VSTK, with
       MIM over each. One leaf serves the macro and every holder bench
       (``notes/cmid_equal_halves.md``).
     - ``vdd_step`` bench, row ``mid_vdd_step`` at every corner (worst
       +16.6 mV at slow_cold, schematic); both halves printed at VSTK
       1.62, 1.98 and 3.6 V.
   * - R25
     - Writes moved VMID more than reads (+113.5 mV in eight upper
       writes at sf_cold), and the first read after a write burst started
       on that residue.
     - high
     - The access bench prints the charge per write by block. The firing
       table that drives the other window's write drivers was built and
       measured, and cancelled nothing, because the partner row's read
       already returned the bit-line charge. It was taken out again. The
       rest, up to 1.28 pC per upper write, is U-domain shifter and cell
       charge that the lower window cannot return, and the active holder
       carries it (``notes/write_charge_cancel.md``).
     - ``access`` ``q_write_pc`` and its breakdown; ``pattern``
       ``mid_read_mv`` with a read straight after each flipping write
       burst, at every corner.
   * - R26
     - The sleep loop's time constant is about 0.6 s at slow_cold, and the
       100 ms sleep bench saw a sixth of it.
     - medium
     - The quiet sleep runs to 3.2 s, over five time constants at
       slow_cold. The stability bench prints the sleep crossover
       (0.264 Hz at slow_cold to 43.6 Hz at fast_hot with the new CMID).
       ``benches/sleep_op.tcl`` converged at slow_cold (0 C) from the
       3 s state, outside CI.
     - ``sleep`` ``mid_end_mv`` and ``mid_offset_mv`` at every corner;
       ``stability`` ``f_cross_sleep_hz``.
   * - R27
     - The pattern bench started from a failed operating point, with no
       cell set.
     - medium
     - Every cell is set by the start-state switches, and the transient
       operating point is turned off, so a failed one voids the run
       (``notes/pattern_start_state.md``).
     - ``pattern`` at every corner; ``tests/pattern_test.tcl``.
   * - R28
     - Both dummies of each StrongARM input pair sat on XL (3.27 fF
       against 1.91 fF on sa_hi).
     - medium
     - Each pair is one common-centroid strip with a dummy from each X
       diffusion to TAIL, gate on the low rail
       (``notes/sa_x_balance.md``).
     - ``column`` row ``sa_x_balance`` at most 5 % (1.89 % worst at
       fast_hot, extracted); LVS with the planted fault.
   * - R29
     - A strobe timed by a VDD chain cannot hold a small split across the
       VDD and VDDH ranges.
     - high
     - The default tap strobes on a large split. The access bench prints
       the split at SAE per window (1.51 to 1.82 V at tt, sf_cold and
       fs_hot).
     - ``access`` ``split_sae_hi_mv`` and ``split_sae_lo_mv``;
       ``make tsae-early`` at TSAE 00 with 20 mismatch samples at tt and
       at VDD 1.98 V with VDDH 3.0 V: 0 errors, split at least 1.39 V
       (``doc/records/tsae_early.md``, extracted column).
   * - R30
     - A write that also fired the other window's write drivers with its
       partner row open would overwrite the partner word.
     - high
     - DEN never fires in the other window, so the partner row is only
       read during a write (R25).
     - ``access`` partner reads after a write in each window;
       ``pattern`` partner words with complementary data, read after each
       write burst.
   * - R31
     - The pattern bench missed ``mid_reads`` at VDD 1.62 V with VDDH
       3.6 V (79.5 mV at sf, 0 C and 79.1 mV at ff, 70 C), crossings that
       no corner covered.
     - medium
     - The corner fs_hot runs VDDH 3.6 V. Both crossings run as a make
       target, because two more whole-macro runs do not fit CI's time.
     - ``make pattern-crossings`` (``doc/records/pattern_crossings.md``);
       *pending* ``pattern-crossings``.
   * - R32
     - A sustained one-window load wound up the holder's string
       integrator, and VMID went on falling for 111 to 179 ns after a run
       of reads stopped.
     - high
     - The stability bench runs 16 accesses of 1.28 pC at 20 MHz and
       then idle. The active string carries two units of IBA, which
       doubles the output's gm and the loop's crossover (R34).
     - ``stability`` row ``holder_train`` at every corner (worst +45.0 mV
       at sf_cold, schematic).
   * - R33
     - A kit buf_2 could not raise A0 to A3, because each pin was one node
       with its own buffer's output (a0), so every access decoded word 0.
     - high
     - The buffered nets are abuf0 to abuf3.
     - ``pattern`` row ``address_level``; ``tests/netnames_test.tcl``.
   * - R34
     - Lower reads after write bursts from a host that holds its bus
       reached -80.2 mV at fast_hot.
     - medium
     - A matched switch removes the active offset, and twice the active
       string current speeds recovery.
     - ``burst`` rows ``burst_mid_reads`` and ``burst_data``
       (``signoff/burst.toml``).

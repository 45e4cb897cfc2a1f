Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no
part in it and were given only the requirements and the plan; they worked
concrete cases through it (headroom, range, stability and start-up at the worst
corner, the logic's sequences, the budgets and the CPU time of the longest
run) and reported only faults they could show. The plan was then fixed. A
second reading of the fixed plan added the cases R2-1 to R2-3. No limit was
eased for any of them. The second stage's change of plan (simulation cost,
the sleep bench, the drawn tile, the array supply pin) was reviewed the same
way, which added R3-1 to R3-7. A first retention-sleep part, not landed
because its runs stopped, was reviewed from those stops and by hand, which
added R5-1 to R5-7.

Status says whether the covering test or run is in the project now, and
what it showed. R1 is the whole ``signoff run`` of the first stage, R2 the
``signoff sim`` runs after the power-up ramp, both on the schematic; R5 is
``.ci/run`` of the second stage on a clean clone, with the array's tiles
extracted (README, Results).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - DR-1
     - Wake at ss 0.9 V -20 C: READY and ACC_EN registered one edge after the
       wake edge make a host that waits for READY read at k+2: about 21.5 ns
       against the 20 ns row.
     - blocks wake_to_read
     - READY, ACC_EN, S_REQ = 0 and PARK = 0 all registered at the wake edge
       k (``rtl/sleep_seq.sv``); RBL precharges in cycle k's low phase; first
       legal access at k+1.
     - sleep bench, whose host asserts CE only after sampling READY = 1
       (``wake_ns``, row wake_to_read, at ss); seq_sim (the first access
       at k+1 after a wake, row seq_bench) and fault G1
     - in place: wake_ns 12.57 ns at ss (R5, R8, R10; 13.9 ns in R2), row met;
       seq_bench 0 failures, G1 caught (R8, R10)
   * - DR-2
     - Reset during sleep releases PARK and raises READY at the same edge:
       the first read sees RBL still parked and reads all ones.
     - blocks march and sleep in that case
     - RST_N forces S_REQ, PARK, READY and ACC_EN to 0 at once; READY and
       ACC_EN rise at the first edge after release.
     - sleep bench: RST_N pulsed in the middle of a second sleep, then every
       word read (``reset_errors``, the project's row reset_in_sleep, every
       corner); seq_sim's resets in every state and its reset test (rows
       seq_bench, seq_reset)
     - in place: 0 bits at every corner (R2, R5, R8, R10); 0 failures and 0
       unknown outputs in seq_sim (R8, R10)
   * - DR-3
     - End of a write at ff 1.32 V 85 C and fs 0.9 V 85 C: D and A changing
       at the falling edge reach the write bitlines before the write
       wordline closes, and the word takes the next data.
     - blocks march_all
     - Input latches on A, CE, WE (``cells/ctl.sp``) and a data latch per
       column (``cells/write_driver.sp``) close at the rising edge; the write
       drivers keep WBL/WBLB until the next write; the data latch reopens only
       after WEN has fallen (CKI).
     - march bench: every input turns to the opposite of the next cycle's
       value at the falling edge (``tools/gen_stimulus.py``, stress timing),
       at every corner (march_all)
     - in place: march at every corner, 0 errors (R1, R2, R5); written '1'
       node at least 0.863 V (0.9 V) and 1.261 V (1.32 V), both fs (R5)
   * - DR-4
     - Leakage at ff 1.32 V 85 C: gate tunnelling of the devices that stay
       on in sleep was not in the budget.
     - blocks leak_ratio
     - Gate current is its own line; least gate area (W 0.15) on every device
       gated by a storage node.
     - leak bench prints each device's gate current, both cells, both states
       (``doc/leakage.rst``); ``make inv1-gate``, a DC check of the kit's
       inv_1 leakage at its fast Liberty corners
     - in place: the model's inv_1 leakage, gate current included, lies
       within 5 % of the Liberty's at 1.32 V and 1.65 V, -40 C, so the
       Liberty counts gate current (``doc/leakage.rst``)
   * - DR-5
     - Leakage sum: adding the currents of VDD, bitlines, S, SB and wordlines
       cancels or doubles the 6T's access leakage.
     - can flip leak_ratio
     - Per-bit leakage is the current delivered by the sources above ground
       (VDD, and S in sleep); the held-low lines are printed beside it.
     - ``tests/test_leak.py``: a resistor from VDD to a bitline reads V/R,
       both states, both orders
     - in place
   * - DR-6
     - The wake figure could pass with no real read: the output latch already
       held the expected data.
     - false pass of wake_to_read
     - Before sleep the complement of the first word is read; the first read
       after wake is word 15; ``wake_ns`` is printed only if every bit
       changed and is right.
     - sleep bench; ``tests/test_sleep.py`` (a bit that never changes gives
       no ``wake_ns``)
     - in place (R2: every first read changed all 16 bits)
   * - DR-7
     - Checkerboard read of word 15 at ff 1.32 V: neighbouring read bitlines
       couple about 11 fF of 40 fF and dip a floating '0' line.
     - margin
     - Tracks WBL, RBL, WBLB in every column; coupling capacitors in the
       array netlist (``cells/ss_tile.sp``, ``tools/gen_array.py``).
     - march bench (checkerboard) at ff 1.32 V (march_all); the extracted
       tile comes with the layout
     - in place at ff, 1.32 V: 0 errors (R1)
   * - DR-8
     - At ss the real read limit is the 5 ns high phase: a slower read leaves
       stale data in the latch.
     - margin; hides a slow read as a wrong one
     - ACC_EN settled a cycle ahead; the read bench prints ``margin_ns`` from
       the last Q bit to CLK's fall (the output latch closing).
     - read bench (``margin_ns``) at tt and ss; ``make rwl-delay`` on the
       read-path bench at ss (``doc/read_margin.rst``)
     - margin at tt 3.89 ns, ss 0.69 ns (R2, schematic); on the extracted
       tile the read at ss fails once RWL comes 2.7 to 2.8 ns later than
       now
   * - DR-9
     - A longer sg13_lv NMOS has a lower threshold: long NMOS sleep devices
       would make the cell leak about as much as the 6T.
     - blocks leak_ratio
     - NMOS sleep devices and partners at L 0.13 um; PMOS pairs long; the
       literal long-NMOS cell measured as a recorded attempt.
     - ``make leak-sweep`` (NMOS and PMOS pair lengths, the literal cell);
       ``doc/leakage.rst``, ``doc/failures.rst``
     - in place; row unmet (0.284), pending
   * - DR-10
     - Path by path the cell comes to a ratio near 0.3; the NMOS paths alone
       give about 0.2.
     - blocks leak_ratio
     - Budget stated path by path; three recorded attempts where the figure
       moves; the out-of-reach analysis written.
     - leak bench path table; ``make leak-sweep``; ``doc/leakage.rst``
     - in place; row unmet, pending
   * - DR-11
     - Sleep devices at the rail end of the stacks leak more; moved to the
       cell end, the wake-up charge sharing of the '1' node must be checked.
     - margin on leak_ratio
     - Every sleep device across the cell-side device.
     - leak bench on both placements (``make leak-sweep``); sleep bench
       prints the stored nodes' extremes after S is released
       (``wake_q1_min_v``, ``wake_q0_max_v``)
     - in place: least stored '1' 0.870 V (ff), highest '0' 6.9 mV (ff),
       0.9 V (R5)
   * - R2-1
     - An access presented at the wake edge, or at the first edge after a
       reset, while READY is 0: if ACC_EN were taken after the edge, the
       access would run in the high phase (a write overwrites a word; a read
       of a parked RBL turns Q to all ones).
     - corrupts data at wake and reset
     - ctl latches ACC_EN with CE at the rising edge (``ACCL``), so an
       ACC_EN that rises after the edge acts only from the next one.
     - sleep bench: CE held at 1 through two wakes and two resets, a write
       and a read each (``blocked_errors``, the project's row
       blocked_access, every corner)
     - in place: 0 bits at every corner (R2)
   * - R2-2
     - The first read after wake expecting all ones cannot tell a real read
       from an RBL still parked at 0 V.
     - false pass of wake_to_read and retention
     - The first word read after wake (word 15, 0xAAAA) mixes 0s and 1s in
       the real columns 14 and 15; its complement is read before sleep.
     - sleep bench (``errors`` counts that first read)
     - in place: 0 errors at every corner (R2)
   * - R2-3
     - The 0.3 ns input hold was never simulated and set-up had no figure:
       inputs changed at the falling edge gave 5 ns of both.
     - can corrupt writes at ss
     - Set-up stated as 1 ns (``measure/program.py``: latch and
       predecoder); ctl delays every input two gates before its latch.
     - march bench: inputs valid only 1 ns before each rising edge and
       turned to the opposite 0.3 ns after it, at every corner
     - in place: 0 errors at tt, ff, sf, fs and ss 1.32 V (R1), ss 0.9 V (R2)
   * - R3-1
     - CI's CPU after the planned levers: 10 march and 5 sleep runs with the
       tile's configuration, the faults and the read-path samples come to
       14,000 to 17,000 s, over the 14,400 s that 2 cores give in 120 min.
     - CI fails on 2 cores
     - KLU, a 1 ns step bound and damped trapezoidal integration in every
       whole-macro deck; the write driver on ctl's clock phases (36 devices
       a column, was 42); the sleep bench cut to the cycles its figures
       need; reltol 2e-3 for the march and sleep, taken after a figure by
       figure comparison.
     - doc/cost.rst: each run's ``rusage``, ``tools/cpu_table.py`` in
       ``.ci/run``, the whole CI under ``/usr/bin/time``
     - in place: the whole CI took 8,952 s, 9,340 s and 9,680 s of CPU in
       three runs on clean clones (R5, R6, R7), 22 to 23 minutes each on 8
       cores, against 9,000 s: at the budget, with no margin
   * - R3-2
     - A sleep bench cut to two sleeps can present only two blocked accesses
       where the row needs four.
     - blocks four rows, or a false pass
     - The sleep bench keeps two wakes and two resets (short sleeps of 2 to 3
       cycles), a blocked read and a blocked write at each kind of edge.
     - sleep bench, project row blocked_access, every corner; the measure
       fails unless all four runs are there
     - in place: 0 bits at every corner (R5)
   * - R3-3
     - The macro's sleep current mixes supplies, and the lumped write-bitline
       loads (single unstacked NMOS W 4.2 um) overstate the idle cells'
       access leakage about three times.
     - false figure on the datasheet
     - Lumped write-bitline loads built as the stacked access path with its
       sleep device (``tools/gen_array.py``); the array on its own pin
       VDDARRAY; the standby bench measures the periphery on VDD at the leak
       bench's corners.
     - standby bench (``make standby``, ``doc/standby.rst``); the march at sf
       writes through the changed loads
     - in place: march at sf 0 bits wrong at both supplies (R5)
   * - R3-4
     - Read at ss, far word: the weakest of 256 read ports adds about 0.7 ns,
       the whole margin to the output latch closing, before the extracted
       bitline is counted; CI reads at nominal only.
     - margin; a stale read on silicon
     - One-column read-path bench on the extracted tile, 30 fixed-seed
       samples at ss, and a project row holding the margin above 0.
     - read_path bench, project row read_path_margin
     - in place: least margin 2.44 ns of 30 samples on the extracted tile
       (R5)
   * - R3-5
     - Fault C1 aimed at leak_ratio, a row the clean cell already misses, can
       never be caught.
     - false pass of a planted fault
     - A project row on the leak bench at the recorded best figure (ratio at
       most 0.30), met by the clean cell; C1 aims at it.
     - C1 against leak_ratio_recorded
     - in place: caught, 0.477 with the fault, 0.284 clean (R5)
   * - R3-6
     - In the sleep bench's stopped clock every held edge still wrote PWL
       points, each a breakpoint that cuts the step: 4,539 points at ss.
     - cost
     - The host writes a PWL point only where a level changes.
     - accepted points between 260 and 1150 ns of the sleep bench
     - in place: 890 at ss (run S), against 4,539
   * - R3-7
     - A block hung on the wrong supply pin passes every bench that ties the
       pins, and moves 45 to 59 nA between the standby bench's figures.
     - false figure on the datasheet
     - The standby check holds the array pin's current to 60 times the
       per-bit figure plus the lumped loads' access paths, within 5 %.
     - ``make standby`` and tests/test_standby.py
     - in place: the precharges moved to VDDARRAY in a scratch copy gave
       +43.5 % and failed the check (SB2, ``doc/standby.rst``)

First retention-sleep part
--------------------------

Whole-macro runs with the periphery behind a header stopped about one run
in four (``doc/failures.rst`` item 17), and that part was not landed. The
review traced the stops on scratch copies of the landed march deck (R5-1,
R5-2) and read the amended plan, the netlists and the sequencer by hand
(R5-3 to R5-7). No limit was eased. The fixes were built as the periphery's
power-up state. The header is held on in this stage (PG_REQ tied low), so
the cases of a switched VDDP are left to the retention sleep. Status
names what is built and the test or run that covers it, with a figure
where one is known.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 24 8

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - R5-1
     - The power-up ramp is one PWL segment, so the step grows to 0.39 ns
       across the threshold. With the periphery fed through 57 ohm and
       0.7 pF the march stopped at 0.87 ns (ss, 1.32 V), 1.08 ns (sf,
       0.9 V) and 1.22 ns (ss, 0.9 V), with either solver.
     - runs stop at random; every change of the periphery moves the stops
     - Every supply ramp of the march, read, sleep and standby decks is
       typed with a point every 0.1 ns up to 5 ns, each a breakpoint.
       Points across each wake of VDDP come with the retention sleep.
     - the march at every corner and supply with the ramps typed and Gear
       steps; the sleep and read benches
     - in place: the march at all ten corner and supply points and the
       sleep bench at five corners ran through with the ramps typed, 0
       bits wrong (R14)
   * - R5-2
     - 669 nodes undecided after the reset at ss, 0.9 V (every column's
       write-driver and read_sense latches, ctl's input latches, the real
       cells). The sixteen write-driver latches resolve together about
       10 ns later, where the narrow-header runs stopped with trapezoidal
       and Gear steps alike. A wake of a switched domain does the same.
     - runs stop; a wake's state is left to chance
     - ISO clears every latch of the periphery while it is high: the write
       driver's output latch to M = 0 and data latch to A = 0, read_sense's
       latch to X = 1 (Q = 0) and ctl's seven input latches to x = 1. The
       whole-macro decks take Gear steps at XSPICE's default trtol of 1;
       with ``xtrtol=3``, which the review had run on an emulation of the
       clears, the march and read stopped (``doc/failures.rst`` items 17,
       20 and 22).
     - sleep bench row latch_clear (three resets, every corner, 0.9 V);
       read bench row latch_clear_read (tt) and fault C3 aimed at it; the
       march at every corner and supply
     - in place: latch_clear 0 at every corner, latch_clear_read 0 at tt,
       fault C3 caught (16 latches) (R14); the decks' step settings in
       ``doc/failures.rst`` items 21 and 22
   * - R5-3
     - The read bench writes word 15 at edge 2 after a reset released at
       4 ns. With ISO falling at the first edge and READY at the next,
       either ACC_EN moves with READY and the write is dropped
       (read_access and read_energy fail), or the access is taken while
       READY = 0 (blocked_errors and seq_sim fail). Keeping ISO low in
       light sleep needs a mode bit that a reset cannot keep, and the
       reset test then fails on an unknown ISO.
     - locked rows fail, or the reset test
     - Every reset sets ISO_REQ (``rtl/sleep_seq.sv``). It falls at the
       first edge after the release, where READY and ACC_EN rise, and Q is
       0 after every reset.
     - seq_sim's reset cases (ISO_REQ falls at the edge where READY and
       ACC_EN rise and never rises with RST_N high) and its reset test (no
       unknown output of the five); the march, read and sleep rows, on
       programs unchanged but for the read bench's second reset after its
       measured read
     - in place: seq_sim 0 failures and 0 unknown outputs; read_access
       and read_energy met on the unchanged programs (R14)
   * - R5-4
     - A reset at ff, 1.32 V with the clock running: PARK falls at once
       while ISO holds the clamps, PCH_N follows CLK, and sixteen W 0.6
       precharges drive RBL against minimum clamps in every low phase
       (about 1.6 mA). A write driver that is only cleared keeps WBL or
       WBLB high against its clamp.
     - contention through the whole reset pulse; the in-rush row's premise
       false
     - ctl's park (PRK, PARKB) takes PARK or ISO, so the precharge is off
       and RBL and both write bitlines are low while ISO is high.
     - the sleep bench prints reset_idd_ua, the mean VDD current in the low
       phase after the reset inside the second sleep (ISO high, clock
       running), every corner at 0.9 V; the in-rush row comes with the
       retention sleep
     - in place: reset_idd_ua 42.0 uA at ff, 0.9 V (R14) and 43.1 uA at
       ff, 1.32 V (run FF14, ``signoff sim`` of the sleep bench outside CI
       on f9512ff, every row met), shunts included, against the review's
       estimate of about 1.6 mA with no park; printed, with no limit
   * - R5-5
     - Wake at ss, 0.9 V: a write that changes every column draws about
       1 pC from VDDP, decoupling for a 10 % droop is about 12 pF, and
       charging it by k's low phase needs 1.6 to 2.7 mA against a read's
       peak of about 1 mA. The VDDA switch adds 0.4 to 0.9 pC at k with no
       step.
     - the in-rush row fails, or ISO falls on a VDDP still rising
     - ISO's release edge k+n sized at ss from C(VDDP) x VDD over the
       in-rush limit, with S and READY moving with it; the VDDA switch in
       two steps, its charge in the in-rush row.
     - the in-rush row at ff and fs; the wake row at ss from the release
       of S
     - not yet: the header is never switched off in this stage and there
       is no VDDA switch. Built with the retention sleep.
   * - R5-6
     - A write presented at k+1 while READY = 0, at ff: in k's low phase
       ctl's CE, WE and A latches are open and drive their pins' values
       against a clear (about 0.6 mA for six), or a minimum clear loses
       and the latches close between the rails.
     - contention, or undecided latches at ISO's fall
     - Each clear acts through the latch's feedback gate, a clocked NAND
       with ISOB in ctl and read_sense and a clocked NOR with ISO in the
       write driver. ISO also keeps ctl's input latches (OPEN) and the
       write drivers' data latches (CKI) closed, because a latch open until
       the edge where ISO falls has no time left to clear
       (``doc/failures.rst`` item 21).
     - latch_clear and latch_clear_read; blocked_access (a write and a read
       presented at the first edge after each reset); reset_idd_ua
     - in place: latch_clear 0 at every corner, blocked_access 0 (R14);
       latch_clear_read counted 32 with the first cut (item 21)
   * - R5-7
     - The latch row as first written (nodes between a quarter and three
       quarters of VDD at the first access edge): a missing write-driver
       clear resolves on its own before that edge and passes, while stack
       middle nodes (a04 with A0 = 0) float and fail a correct macro.
     - false pass and false fail of a project row
     - ``measure/latch.py`` holds each latch's storage pair (M/M2, A/B,
       X/Y, cex/CEL, WELB/WEL, acx/ACCL, aNx/aNy) within a quarter of VDD
       of its cleared level, sampled after each reset where ISO falls
       through 90 % of VDD. Middle nodes are left out.
     - ``tests/test_latch.py`` (one latch undecided or in the opposite
       state counts one; a missing node, a garbled line or a sample taken
       with ISO low fails); fault C3 against latch_clear_read
     - in place: tests/test_latch.py passes; fault C3 caught (R14)

Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no
part in it and were given only the requirements and the plan; they worked
concrete cases through it (headroom, range, stability and start-up at the worst
corner, the logic's sequences, the budgets and the CPU time of the longest
run) and reported only faults they could show. The plan was then fixed. A
second reading of the fixed plan added the cases R2-1 to R2-3. No limit was
eased for any of them.

Status says whether the covering test or run is in the project now, and
what it showed. R1 is the whole ``signoff run`` of 2026-12-25, R2 the
``signoff sim`` runs after the power-up ramp (README, Results); all figures
are from the schematic.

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
       (``wake_ns``, row wake_to_read, at ss); the sequencer's own Icarus
       check comes with seq_sim
     - in place: wake_ns 13.9 ns at ss (R2), row met
   * - DR-2
     - Reset during sleep releases PARK and raises READY at the same edge:
       the first read sees RBL still parked and reads all ones.
     - blocks march and sleep in that case
     - RST_N forces S_REQ, PARK, READY and ACC_EN to 0 at once; READY and
       ACC_EN rise at the first edge after release.
     - sleep bench: RST_N pulsed in the middle of a second sleep, then every
       word read (``reset_errors``, the project's row reset_in_sleep, every
       corner); the Icarus reset test comes with seq_sim
     - in place: 0 bits at every corner (R2)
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
     - in place: march at every corner, 0 errors (R1, R2); written '1' node at least 0.850 V (0.9 V) and 1.240 V (1.32 V)
   * - DR-4
     - Leakage at ff 1.32 V 85 C: gate tunnelling of the devices that stay
       on in sleep was not in the budget.
     - blocks leak_ratio
     - Gate current is its own line; least gate area (W 0.15) on every device
       gated by a storage node.
     - leak bench prints each device's gate current, both cells, both states
       (``doc/leakage.rst``)
     - in place (leak bench)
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
     - read bench (``margin_ns``) at tt and ss; the make target that delays
       RWL until the read fails is not built yet (pending)
     - margin at tt 3.89 ns, ss 0.69 ns (R2); RWL-delay target pending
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
     - in place: least stored '1' 0.852 V (ff), highest '0' 7 mV (ff), 0.9 V (R2)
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

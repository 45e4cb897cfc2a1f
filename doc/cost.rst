Simulation cost
===============

The whole-macro benches (march, sleep, read) take nine tenths of the CI's
CPU time, each bound by about 2,650 PSP device loads a Newton iteration.

Figures before and after the cost work
--------------------------------------

The first stage's tree and settings (B, and R3 of the first stage) against
this one (R5). Between them the integration settings, the write driver, the
lumped loads and the tile (now extracted) all changed, so the figures move
by design as well as by stepping; every one holds its row.

==========================  ======  ===========  ==========
figure                      corner  before       after
==========================  ======  ===========  ==========
read access, ns             tt      1.112        0.853
read margin, ns             tt      3.889        4.147
read energy, pJ             tt      2.260        1.767
read access, ns             ss      4.307        3.014
read margin, ns             ss      0.693        1.986
read access, ns             fs      2.224        1.701 (F)
read margin, ns             fs      2.776        3.299 (F)
written '1' least, V        tt      0.856 (M)    0.867
written '1' least, V        fs      0.850        0.863
wake, ns                    ss      13.95 (R3)   12.57
wake, ns                    fs      11.835       11.317
stored '1' after wake, V    fs      0.873        0.883
stored '0' after wake, mV   fs      4.7          4.8
==========================  ======  ===========  ==========

The march and sleep benches use reltol 2e-3, taken after this comparison
on the same tree at ss and fs (run S, before the lumped loads took the
tile's extracted wire): every figure held.

=========================  ======  ============  ============
figure                     corner  reltol 1e-3   reltol 2e-3
=========================  ======  ============  ============
march, bits wrong          ss, fs  0, 0          0, 0
written '1' least, V       ss      0.8692        0.8697
written '1' least, V       fs      0.8630        0.8632
march CPU, s               ss      733           606
wake, ns                   ss      13.735        13.760
stored '1' after wake, V   ss      0.8864        0.8862
stored '0' after wake, mV  ss      5.0           5.1
wake, ns                   fs      11.779        11.780
stored '1' after wake, V   fs      0.8831        0.8826
stored '0' after wake, mV  fs      4.8           5.2
sleep CPU, s               ss      666           594
=========================  ======  ============  ============

CPU time
--------

Measured on this machine (8 cores, ngspice 45, one thread a run), the
whole ``.ci/run`` on a clean clone under ``/usr/bin/time``, user plus system
time: **8,952 s** in R5 (22.0 minutes from start to end), **9,340 s** in R6
(cf85740, the same circuits and figures, 22.3 minutes) and **9,680 s** in
R7 (296bce3, the sleep bench's stopped clock at a 5 ns step bound, 10 %
fewer points there, the same figures, 23.1 minutes). The march bench, the
same deck in all three, took 5,822 s, 5,844 s and 6,212 s, so most of the
spread is the machine's. The budget is 9,000 s and the ceiling 12,000 s:
the total sits at the budget and is over it by 4 and 8 % in two of the
three runs, with no margin. On a 2-core machine that is about 75 to 80
minutes of the 120 that CI has. The first stage's CI took 22,665 s and 66
minutes (R3 of the first stage).

R8 (edf6a4f) added the model bench (13 to 16 s a corner, 71 s for five,
from its own ``command.log``), the sequencer's flow (41 s) and testbench
(under 1 s), fault G1 and fault C2's model entry (the model bench again at
five corners), with the same circuits: **9,683 s** in 22.5 minutes, 7.6 %
over the budget, with march 6,058 s and sleep 2,683 s. The budget stays
missed (``signoff/pending``, row ci_cpu). Three attempts at looser step
control to win it back stopped runs (``failures.rst`` item 15). R10
(68f2678, the sequencer's flow with tighter input constraints, the same
circuits and figures otherwise) took **10,055 s** in 23.5 minutes, with
march 6,239 s and sleep 2,822 s: the same decks moved by 3 to 5 % between
the two runs. R10 was 12 % over the budget, and both runs were under the
12,000 s ceiling. R12 and R13 ran the same decks on a slower host and are
in the last section.

``make plots`` (run P1 on a clean clone of edf6a4f: the read at ss, the
sleep bench at ss, 12 leak runs, the march at tt at both supplies) took
1,868 s of CPU and 19.8 minutes; it is outside CI.

By bench in R5, from each run's own ``rusage`` line (``tools/cpu_table.py``,
which ``.ci/run`` prints at its end; R6 gave march 5,844 s and sleep
2,760 s, R7 march 6,212 s and sleep 2,703 s):

============  ==============================  =====  ==========  ==================
bench         runs                            runs   CPU, s      one run, s
============  ==============================  =====  ==========  ==================
march         5 corners, 0.9 and 1.32 V       10     5,822       504 to 648
sleep         5 corners, 0.9 V                5      2,549       470 to 556
read          ss, tt, tt at 0.8 V, and        4      213         46 to 63
              fault C2's run at ss
read_path     ss, 30 samples                  30     198         about 7
tile          5 corners (ss_tile)             5      20          about 4
leak, snm     leak at ff and C1's run,        302    not timed   seconds each
              300 snm samples
============  ==============================  =====  ==========  ==================

The rest (pytest, the builds, DRC, LVS and the extraction of the tile,
signoff itself) comes to under 200 s. The march runs took 504 to 648 s in
R5: six of the ten are under the 10 minutes that one run may take, and the
four above it (ss, sf and tt at 1.32 V, sf at 0.9 V) are the slowest
corners and the high supply, where a run takes about 6,900 accepted points
against 6,000 to 6,300 at 0.9 V, most of them at the input changes of the
set-up and hold stress, which stays. What is left to cut is in the devices
evaluated at every point: the write driver's latches could drop their
clocked feedback for weak inverters (64 devices of about 2,650), and the
read senses could share one REN inverter from ctl (32 more); together under
4 %. A step bound above 1 ns in the sleep bench's stopped clock was taken in
R7 (10 % fewer points there). Looser abstol (1e-10) and vntol (1e-5) saved
1 % of the Newton iterations on the march at fs and were not taken (scratch
copies of the R7 decks).

What the levers gave, measured on the way (``doc/failures.rst`` items 11 and
12 for the two failures met): KLU, a 1 ns step bound and damped trapezoidal
integration took the march at ss from about 1,600 s to 569 s with the first
write driver; the write driver on ctl's clock phases took it to 36 devices a
column from 42; reltol 2e-3 cut the march by 17 % and the sleep bench by
11 % (run S); PWL points only where a level changes took the stopped-clock
stretch of the sleep bench from 4,539 points to 890 at ss; and the sleep
bench lost the 14 reads after the reset that no figure needed.

The periphery behind its header
-------------------------------

With the periphery behind its header and every latch cleared by ISO, the
whole-macro decks take Gear steps at XSPICE's trtol of 1, the march and
sleep decks ``rshunt=1e9`` and the sleep deck a 0.2 ns step bound
(``failures.rst`` items 17 and 20 to 22). That costs Newton iterations:
43,634 to 52,817 a march run against 32,271 to 40,016 for the landed
decks, and 50,431 to 52,815 a sleep run against 30,435 to 35,574, in R14
and in ``signoff sim`` runs of the same decks, which gave the same counts.
At ff the sleep deck took 50,431 iterations against 38,931 with a 5 ns
bound, Gear steps and no shunts, on the cells before ISOB moved to the
sleep buffer. The 0.2 ns bound through the stopped clock is the likely
main part of the difference; no run separated it.

R14 (``.ci/run`` on a clean clone of f9512ff, empty HOME, ``CI=true``,
the system's python3 first on PATH) took 18,875 s of CPU and 64.0 minutes
on 8 cores, with up to ten scratch runs of the same decks beside it for
its first 45 minutes. ``make march`` alone on the machine afterwards (run
M3, 2,577 s for the two runs at tt) took 26 ms a Newton iteration, the rate
of R14's runs, against 17 ms in R7. About 770,000 iterations so come to
13,000 s at R7's rate and about 20,000 s at M3's: over the 12,000 s
ceiling at either, and more than the 120 minutes of CI on a 2-core machine
at the slower one. The figures and what was tried stand in the ci_cpu row
of ``signoff/pending``.

Runs of the earlier stages
--------------------------

R12 was ``.ci/run`` on a clean clone of fa70503 (the Python steps in the
Makefile's virtual environment and the lock's new records) with an empty
HOME and the system's python3 first on PATH, with the circuits and benches
of R10. It ended with rc 0 and 273 tests passed, SIGNOFF OPEN on sram16x16
(20 of 21 rows, leak_ratio unmet and recorded as out of reach, faults 4 of
4) and SIGNOFF PASS on ss_tile, and every figure of the README's results
tables came out equal to R10's. It took **15,386 s** of CPU and 35.9
minutes on 8 cores, over the 12,000 s ceiling, because the host ran the
same decks 1.53 times slower than in R10. The decks did the same work. The
march at ss, 0.9 V took the same 38,901 Newton iterations as in R7, in
928 s, and the ten march runs took 870 to 1,050 s each against 504 to
648 s in R5, 9,546 s in all against 6,239 s in R10. R11, the same commit
with scratch runs beside it on the machine, took 15,953 s. By bench in R12,
from each run's own line (``tools/cpu_table.py``, which ``.ci/run``
prints):

===========  ==========================  =====  ========
bench        runs                        runs   CPU, s
===========  ==========================  =====  ========
march        5 corners, 0.9 and 1.32 V   10     9,546
sleep        5 corners, 0.9 V            5      4,180
read_path    ss, 30 samples              30     477
read         ss, tt, tt at 0.8 V, C2     4      350
model        5 corners, and C2's entry   10     278
seq_flow     slow and fast Liberty       1      57
tile         5 corners (ss_tile)         5      44
seq_sim      Icarus, and G1's run        2      1
leak, snm    2 and 300 short runs        302    not timed
all                                             14,934
===========  ==========================  =====  ========

The rest of the 15,386 s is pytest, the builds, DRC, LVS, the tile's
extraction and signoff itself.

R13, the same on a clean clone of 847e716 (the Makefile's pytest, signoff
and crossings targets make the environment first; ``CI=true``), gave the
same verdicts and figures in 15,326 s of CPU and 35.7 minutes (march
9,583 s, sleep 4,159 s), on the same slow host.

REL2 was ``signoff run --release`` on both configurations on a clean clone
of d4c157b, after ``make deps all``. It took 10,146 s of CPU and 23.1
minutes and gave SIGNOFF PASS on ss_tile and SIGNOFF FAIL on sram16x16,
whose one failed item was leak_ratio. REL, the same on ef3702d before the
sequencer's input constraints were tightened, gave the same verdicts. In
both runs every other row, the lock, the five rebuilt views and the four
faults passed. leak_ratio showed an error in place of standing as out of
reach, because the lock gave its out_of_reach records as sentences where
signoff reads the paths of record files. The lock now names four record
files (``signoff/leak_ratio/``), and the row stands as unmet (0.284) and
recorded as out of reach.

REL3, the same on a clean clone of fa70503 (after ``make deps all``, with
the virtual environment first on PATH), took 15,421 s of CPU and 34.9
minutes. It gave SIGNOFF PASS on ss_tile and SIGNOFF OPEN on sram16x16,
which is not signed off: its one open item is leak_ratio, unmet and
recorded as out of reach, and the lock, the five rebuilt views, the four
faults and the other 20 rows passed.

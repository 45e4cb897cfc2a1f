Sleep current of the macro
==========================

The bitcells of sram16x16 hang on VDDARRAY and the periphery and the sleep
buffers on VDD, so the standby bench (``benches/standby.sp``) can measure the
two sleep currents apart. The whole macro and its sequencer run with VDD,
VDDARRAY and the Q loads' VDDL on sources of their own: reset, two idle
edges, SLEEP_REQ seen at edge 3 (the bitlines parked), S_REQ high from edge
4, the clock stopped low after edge 5, then 400 us of sleep. The post
(``measure/standby.py``) takes the time-weighted mean of each supply's
current over the last quarter of the run, where it also requires the clock
low, READY low, PARK and S high and SB low.

The bench is no sign-off row. ``make standby`` runs it through its own
configuration, ``standby/standby.toml``, at the leak bench's corners, runs
the leak bench at the same corners, and holds the array's current to its
make-up.

Results
-------

Run **SB3**: ``make standby`` on the tree of commit 22d6bc4 (the array's real
tiles are the drawn tile's extraction, the periphery its schematic), its
make-up then recomputed from the same logs by the measure of 3d9ee28, which
holds the array to the extracted tile's per-bit figure (the leak bench
prints it beside the schematic cell's). No mismatch.

=============================  ==============  ==============  ==============
figure (SB3)                   ff, 1.32 V,     tt, 1.2 V,      tt, 1.2 V,
                               85 C            27 C            37 C
=============================  ==============  ==============  ==============
periphery (VDD)                914.9 nA        14.05 nA        19.93 nA
array (VDDARRAY)               103.3 nA        2.231 nA        3.132 nA
lumped loads, 28 stacks        73.98 nA        1.318 nA        2.046 nA
per bit, extracted tile        493.9 pA        15.75 pA        18.69 pA
per bit, schematic cell        504.1 pA        16.96 pA        20.01 pA
array, expected                103.6 nA        2.263 nA        3.168 nA
array against expected         -0.29 %         -1.44 %         -1.11 %
macro, periphery + 256 bits    1041.4 nA       18.08 nA        24.72 nA
=============================  ==============  ==============  ==============

The periphery carries most of the macro's sleep current at every corner
(88 % at ff, 78 % at tt, 27 C), so the sleepy-stack cell's saving is small
beside it. An earlier run, SB1, on the schematic tile and an earlier tree, gave
880.5 nA of periphery current at ff and 13.69 nA at tt, 27 C; the cause of
the 4 % difference from SB3 was not traced.

CPU time of SB3, ngspice's own time, one thread a run: standby bench 49.2 s
(ff), 52.3 s (tt, 27 C), 54.1 s (tt, 37 C); the leak bench runs take a few
seconds each.

Make-up of the array current
----------------------------

The array's current is expected to be 60 times the leak bench's per-bit
figure of the same corner, taken on the extracted tile (the real cells of
rows 14 and 15 and columns 14 and 15) plus the current of the 28 lumped write-bitline loads. Each lumped
load is the stacked access path of 14 idle cells with its sleep device, W
4.2 um, from VDDARRAY to its parked bitline. Its current is taken from the
standby run itself: the bench saves the drain current (PSP's ``ide``) of the
two devices of each stack whose drains sit on VDDARRAY, and the post sums
them over the same window (``lumped_na``). A block hung on the wrong pin
leaves those device currents as they are and moves the pin currents, so the
check sees it.

The tolerance is 5 %. The real cells hold the states of the power-up, and a
cell holding 1 draws 2 % more than one holding 0 at ff (the read port's gate
current), so their share can differ from the per-bit mean by 1 %. The leak
bench also counts the S gate edge current of each cell (0.7 pA at ff), which
the macro draws from VDD. Both together stay under 2 % of the array figure,
and SB3 came within 1.5 %. A block on the wrong pin moves 45 to 59 nA at ff
(the precharges on VDDARRAY, or the lumped loads on VDD), about half the
array figure, far outside 5 %. ``tests/test_standby.py`` holds both
directions. Run **SB2**, the standby bench at ff on a scratch copy of the
SB1 tree with the 16 precharges moved to VDDARRAY, gave 149.6 nA on
VDDARRAY and 869.3 nA on VDD; the check failed it at +43.5 %.

Settling and stepping
---------------------

In sleep the inner node of every off stack starts near its active level and
discharges through leakage alone. The lumped loads settle last, at ff after
about 2.5 us and at tt, 27 C only after about 150 us (for the first 30 us
their current there stays near a fifth of its final value). A 60 us sleep at tt left the
array figure 12.5 % under its make-up, so the bench sleeps 400 us. The post
refuses a window whose halves differ by more than 1 %.

The bench steps with ``option reltol=1e-3 klu method=trap`` and a 1 us step
bound. With trapezoidal integration the capacitive part of the supply
current rings from point to point (about 0.85 uA at ff with a 20 ns step),
so the post takes the trapezoidal mean, which is the charge the integrator
moved. Measured at ff on a 6 us sleep with a 20 ns bound: reltol 1e-4 with
abstol 1e-14, and gear integration, gave the same three currents to five
digits as reltol 1e-3 with trap (70.9 s and 50.9 s of CPU against 45.0 s).
A 40 us sleep with a 1 us bound gave the same figures again at ff.

Not run
-------

The standby bench at ss, sf and fs, at 0.9 V, and with mismatch.

Read window at the slow corner
==============================

A read must bring Q to its new value inside the high phase of CLK. At the
rising edge ctl raises REN and the precharge's PCH_N, row_dec raises the
addressed ROW, and the wordline driver raises RWL. The read port of a cell
storing 1 discharges RBL, the skewed inverter of ``read_sense`` trips (SN
rises), and the output latch, transparent while REN is high, passes it to Q.
The latch closes when REN falls after the falling edge of CLK. The
precharge starts again only later, so the read window ends where REN falls
at the latch, and the margin of a read is the time from Q's 50 % crossing to
REN's 50 % fall there (DR-8).

The slowest read is that of a 1 at the far row (row 15) at ss, 0.9 V,
-20 C, after a read that left Q at 0.

Timing of the window
--------------------

The control edges were read off the macro's read bench at ss, 0.9 V, -20 C
(``signoff sim signoff/sram16x16.toml read --corner ss --samples 0``, a
scratch copy of its deck saving ROW15, REN, PCH_N and PRK; schematic, tile
with its estimated wire loads). Delays are from CLK's 50 % crossing at the
pin to each signal's 50 % crossing.

============  ======================  ======================
signal        after the rising edge   after the falling edge
============  ======================  ======================
ROW15         0.566 ns (rises)        0.777 ns (falls)
REN           0.482 ns (rises)        0.500 ns (falls)
PCH_N         0.286 ns (rises)        1.604 ns (falls)
PRK           low                     low
============  ======================  ======================

The window therefore closes 5.50 ns after the rising edge at 100 MHz. The
same scratch copy run again once the tile was drawn (extracted tile, 100 ps
bound on the step) gave every delay within 3 ps of these.

The read-path testbench
-----------------------

``benches/read_path.sp`` holds one column pair of the array: eight
``ss_tile`` instances on the read bitline (16 read ports), the neighbouring
column loaded and read alike, a ``precharge`` and a ``read_sense`` on each
read bitline and ``qload`` on each Q. Every row has its own ``wl_driver`` and
the wordline load of the other 14 columns as ``cells/array.sp`` estimates it.
ROW, REN, PCH_N and PARK come from sources through 200 ohm with 100 ps edges
at the delays above. Cell (15, 0) stores 1 and every other cell stores 0, so
no other read port helps the discharge (states set by ``.ic``). The first
read (row 14) leaves Q at 0, the second (row 15) is measured.
``measure/read_path.py`` prints ``access_ns`` and ``margin_ns`` only when Q
was 0 at the edge, crossed, and holds 1 once the latch has closed.

Note that the sources give ROW a 100 ps edge where row_dec gives 0.34 ns
(10 to 90 %), so RWL15 crosses 50 % 0.88 ns after CLK in the testbench
against 1.01 ns in the macro: the testbench reads about 0.13 ns early. In
the macro's read on the extracted tile the real column 14 reads in
2.958 ns, against 2.830 ns in the testbench at the same corner.

The step is bounded at 100 ps. With a 1 ns bound (``tran 100p 23n 0 1n``,
trapezoidal, reltol 1e-3) the slow rise of SN near the threshold was
stepped over and the access read 3.73 ns against 4.15 ns with a 20 ps
bound, Gear integration or reltol 1e-4, on the same schematic at ss.

Results under mismatch
----------------------

Row ``read_path_margin`` (the project's own): margin at least 0 ns at every
one of 30 fixed-seed samples at ss, 0.9 V, -20 C.

=====  ===================================  ==============  ==============  ===============
run    tile netlist                         access (ns)     least margin    CPU of the 30
=====  ===================================  ==============  ==============  ===============
RP-S   schematic, estimated wire loads      3.792 to 4.734  0.772 ns        227.6 s
                                                            (sample 23)
RP-X   extracted (``layout/ss_tile.py``)    2.584 to 3.068  2.439 ns        212.4 s
                                                            (sample 17)
=====  ===================================  ==============  ==============  ===============

Both runs are ``signoff sim -j 2 signoff/sram16x16.toml read_path --corner
ss --samples 30``: RP-S before ``ss_tile`` had its layout key, RP-X after.
Every other block is its schematic. Every sample read right, and the row is
met in both. CPU is user plus system time of the whole command (the 30
ngspice runs and their posts).

In RP-X the margin has a mean of 2.681 ns and a standard deviation of
0.125 ns, so the mean less 3 sigma is 2.30 ns. The 30 samples do not reach
the weakest of the macro's 256 read ports (about 2.7 sigma), and that
figure covers it. In RP-S the same figure was 0.52 ns.

The spread comes from the bitline. In RP-X the sample with the least margin
has RBL at 50 % 2.09 ns after CLK against 1.79 ns for the fastest, while
RWL15 moves by less than 0.03 ns. The extracted tile puts 1.6 fF of wire on
RBL a tile where the estimate put 4.2 fF, so the nominal read is 1.33 ns
sooner on it (2.830 ns in run RW below, against 4.163 ns in a scratch run
of the same deck at ss on the tile's schematic with its estimated loads, no
mismatch in either).

Delay of the read wordline until the read fails
-----------------------------------------------

``make rwl-delay`` (``tools/rwl_delay.py``) makes ROW15's rise later in
steps of 0.1 ns in a copy of the testbench (``build/rwl_delay/``) and runs it
through ``signoff sim`` at ss with no mismatch, on the configuration's
netlists (the extracted tile). Run RW is ``make rwl-delay``.

====================  ======================  ===========  ===========
ROW15 later by (ns)   RWL15 after CLK (ns)    access (ns)  margin (ns)
====================  ======================  ===========  ===========
0                     0.879                   2.830        2.676
0.5                   1.381                   3.324        2.182
1.0                   1.881                   3.821        1.685
1.5                   2.381                   4.319        1.187
2.0                   2.881                   4.817        0.689
2.5                   3.381                   5.314        0.192
2.6                   3.481                   5.415        0.091
2.7                   3.581                   5.510        -0.004
2.8                   3.681                   read fails   (Q between levels after the latch closed)
====================  ======================  ===========  ===========

Access grows one for one with the delay of RWL. The read of the nominal
column fails when RWL15 reaches 50 % about 3.6 ns after CLK, 2.7 ns later
than it does now. The table keeps every half nanosecond and the last steps
of the 29 that the target printed. Run RW took 4.6 min of CPU.

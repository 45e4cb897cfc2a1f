Crossings of the operating ranges
=================================

The corners of the lock pair slow transistors with cold and the low supply,
and fast transistors with heat and the high supply. The crossings below pair
them the other ways the ranges allow, and each block's shortest testbench
and the macro's read run once at each, with no mismatch. They are kept out
of CI and of ``signoff/`` in ``crossings/sram16x16.toml`` (its own corners,
nothing locked included) and run by ``make crossings``, two simulations at a
time.

==============  =======  ======  ======  =============
crossing        process  supply  temp    res and cap
==============  =======  ======  ======  =============
ss_cold_0v9     ss       0.9 V   -20 C   wcs
ss_cold_1v32    ss       1.32 V  -20 C   wcs
ff_hot_0v9      ff       0.9 V   85 C    bcs
ss_hot          ss       0.9 V   85 C    wcs
ff_cold         ff       1.32 V  -20 C   bcs
sf_hot          sf       0.9 V   85 C    typical
fs_cold         fs       0.9 V   -20 C   typical
ss_bcs          ss       0.9 V   -20 C   bcs
ff_wcs          ff       1.32 V  85 C    wcs
==============  =======  ======  ======  =============

Every figure is from run X1, ``make crossings`` on the tree of 2026-12-25
once ``ss_tile`` had its layout key: the tile is its extraction
(``layout/ss_tile.py``) wherever a testbench holds it, and every other block
is its schematic. The leak and snm testbenches hold ``ss_bitcell`` and
``ss_half``, which stay schematic. The row limits are those of the locked
rows and of the project's own rows, held at every crossing by the
configuration. Those rows bind only at their own corners, so a miss here is
a finding, not a failed row.

Results
-------

============  ==============  ====================================  ==============  ==================  =====
crossing      testbench       figure                                limit           met                 run
============  ==============  ====================================  ==============  ==================  =====
ss_cold_0v9   leak            ratio 7.404 (1.029 / 0.139 pA a bit)  0.2             no (see below)      X1
ss_cold_1v32  leak            ratio 6.268 (5.82 / 0.93 pA)          0.2             no                  X1
ff_hot_0v9    leak            ratio 0.301 (421.4 / 1401.2 pA)       0.2             no                  X1
ss_hot        leak            ratio 0.749 (6.29 / 8.40 pA)          0.2             no                  X1
ff_cold       leak            ratio 1.951 (40.5 / 20.8 pA)          0.2             no                  X1
sf_hot        leak            ratio 0.274 (43.7 / 159.7 pA)         0.2             no                  X1
fs_cold       leak            ratio 1.633 (2.94 / 1.80 pA)          0.2             no                  X1
ss_bcs        leak            ratio 7.404 (1.029 / 0.139 pA)        0.2             no                  X1
ff_wcs        leak            ratio 0.284 (504.1 / 1775.8 pA)       0.2             no                  X1
all nine      snm             hold_sleep_mv 337.9 to 569.9          at least 60 mV  yes (least at       X1
                              (nominal, no mismatch)                                ff_hot_0v9)
all nine      tile            errors 0, awake_errors 0              0 bits          yes                 X1
all nine      read_path       margin_ns 2.676 to 4.514,             at least 0 ns   yes (least at       X1
                              access_ns 0.994 to 2.830                              ss_cold_0v9)
ss_cold_0v9   read            errors 0, access 4.189 ns,            0 bits, 15 ns,  yes                 X1
                              margin 0.811 ns                       0 ns
ss_cold_1v32  read            0, 1.144 ns, 3.856 ns                 as above        yes                 X1
ff_hot_0v9    read            0, 1.562 ns, 3.438 ns                 as above        yes                 X1
ss_hot        read            0, 3.438 ns, 1.562 ns                 as above        yes                 X1
ff_cold       read            0, 0.702 ns, 4.299 ns                 as above        yes                 X1
sf_hot        read            0, 2.374 ns, 2.626 ns                 as above        yes                 X1
fs_cold       read            no figure: the run stopped at         as above        not measured in X1  X1, FS
                              1.024 ns ('timestep too small')
ss_bcs        read            0, 3.787 ns, 1.213 ns                 as above        yes                 X1
ff_wcs        read            0, 0.793 ns, 4.207 ns                 as above        yes                 X1
all nine      unit_read_path  no figure: the testbench              none            does not run        X1
                              instantiates ctl with its
                              former ports
all nine      unit_sleepbuf   S and SB settled 0.79 to              none            (2.41 ns at         X1
                              2.41 ns after S_REQ                                   ss_cold_0v9)
all nine      seq_dcosim      seq_errors 0 at ss_cold_0v9,          none            see below           X1
                              ss_cold_1v32, ss_bcs; 1 or 2
                              elsewhere
============  ==============  ====================================  ==============  ==================  =====

The read's margin is the one of ``measure/read.py``: from the last Q
crossing to CLK's falling edge.

Findings
--------

Leakage ratio. The ratio binds only at ff, 1.32 V, 85 C, where it is out of
reach (``doc/leakage.rst``). Cold, the sleepy cell leaks more than the 6T
cell (ratio 1.6 to 7.4): the subthreshold paths have fallen away and the
gate current of the long PMOS partner, on in sleep, is left. The absolute
figures there are 1 to 41 pA a bit.

Read at fs_cold. The whole-macro read stopped with 'timestep too small' at
1.024 ns, inside the supplies' power-up ramp, under the testbench's
trapezoidal integration with a 1 ns bound on the step. Scratch copies of
the same deck (run FS, plain ngspice on the deck and netlist that X1 wrote)
ran through with Gear integration (1 ns bound) and with trapezoidal
integration and a 100 ps bound: 0 bits wrong, access 2.462 ns and 2.466 ns,
margin 2.538 ns and 2.534 ns, about 61 s of CPU each. The macro works there, and the
failure belongs to the step settings of ``benches/read.sp``.

The macro's read is slower than the read-path testbench at every crossing
(4.189 against 2.830 ns at ss_cold_0v9). In the macro the extracted columns
14 and 15 read in 2.974 ns and the lumped columns 0 to 13 in 4.191 ns: the
lumped columns of ``cells/array.sp`` still carry the wire of the first
7 um cell pitch (29.4 fF on RBL for the seven tiles they stand for), while
the drawn tile's extraction puts 1.6 fF of wire on RBL a tile (about
11 fF for seven). The lumped columns set the macro's access time.

unit_read_path does not run since ``ctl`` gained the WENB and CKIB ports.

seq_dcosim counts an error for a signal whose number of crossings differs
from the expected one, with an exact comparison of a mean times a length.
At six crossings that product came out 8.9e-16 off the integer (checked on
a scratch copy at ff_hot_0v9), while every crossing of every output lay
0.356 ns after its edge, inside the 0.25 to 0.45 ns window. The errors are
the testbench's, not the sequencer's.

S and SB settle in 2.41 ns at ss_cold_0v9 and 2.35 ns at ss_hot, against
the aim of about 2 ns in ``cells/sleep_buffer.sp``. No row binds it; the
wake figure (``wake_to_read``) carries it.

CPU
---

X1 took 9 min 46 s of CPU (user) and 5 min 18 s on two cores, most of it
the nine whole-macro reads (about 60 s each).

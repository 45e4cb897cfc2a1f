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

Every figure is from run X2, ``make crossings`` on commit 7d7e8b2 (the
write driver on ctl's clock phases, the lumped array loads scaled from the
tile's extraction, damped trapezoidal steps in the macro's read): the tile
is its extraction (``layout/ss_tile.py``) wherever a testbench holds it, and
every other block is its schematic. The leak and snm testbenches hold
``ss_bitcell`` and ``ss_half``, which stay schematic, beside one extracted
tile in the leak testbench. The row limits are those of the locked rows and
of the project's own rows, held at every crossing by the configuration.
Those rows bind only at their own corners, so a miss here is a finding, not
a failed row. An earlier run, X1, on the tree before those changes, is
superseded.

Results
-------

============  ==============  ====================================  ==============  ==================  =====
crossing      testbench       figure                                limit           met                 run
============  ==============  ====================================  ==============  ==================  =====
ss_cold_0v9   leak            ratio 7.404 (1.029 / 0.139 pA a bit)  0.2             no (see below)      X2
ss_cold_1v32  leak            ratio 6.268 (5.82 / 0.93 pA)          0.2             no                  X2
ff_hot_0v9    leak            ratio 0.301 (421.4 / 1401.2 pA)       0.2             no                  X2
ss_hot        leak            ratio 0.749 (6.29 / 8.40 pA)          0.2             no                  X2
ff_cold       leak            ratio 1.951 (40.5 / 20.8 pA)          0.2             no                  X2
sf_hot        leak            ratio 0.274 (43.7 / 159.7 pA)         0.2             no                  X2
fs_cold       leak            ratio 1.633 (2.94 / 1.80 pA)          0.2             no                  X2
ss_bcs        leak            ratio 7.404 (1.029 / 0.139 pA)        0.2             no                  X2
ff_wcs        leak            ratio 0.284 (504.1 / 1775.8 pA)       0.2             no                  X2
all nine      leak            tile_bit_pa 0.953 to 493.9, 1 to      none            (extracted tile)    X2
                              10 % under the schematic cell
all nine      snm             hold_sleep_mv 337.9 to 569.9          at least 60 mV  yes (least at       X2
                              (nominal, no mismatch)                                ff_hot_0v9)
all nine      tile            errors 0, awake_errors 0              0 bits          yes                 X2
all nine      read_path       margin_ns 2.676 to 4.514,             at least 0 ns   yes (least at       X2
                              access_ns 0.994 to 2.830                              ss_cold_0v9)
ss_cold_0v9   read            errors 0, access 3.014 ns,            0 bits, 15 ns,  yes                 X2
                              margin 1.986 ns                       0 ns
ss_cold_1v32  read            0, 0.866 ns, 4.134 ns                 as above        yes                 X2
ff_hot_0v9    read            0, 1.241 ns, 3.759 ns                 as above        yes                 X2
ss_hot        read            0, 2.544 ns, 2.456 ns                 as above        yes                 X2
ff_cold       read            0, 0.567 ns, 4.433 ns                 as above        yes                 X2
sf_hot        read            0, 1.808 ns, 3.192 ns                 as above        yes                 X2
fs_cold       read            X2 stopped at 6.14 ns ('timestep      as above        yes, with Gear      X2, FC
                              too small'); Gear: 0, 1.916 ns,                       (FC)
                              3.084 ns
ss_bcs        read            0, 2.884 ns, 2.116 ns                 as above        yes                 X2
ff_wcs        read            0, 0.620 ns, 4.381 ns                 as above        yes                 X2
all nine      unit_read_path  CLK to Q (read of 1) 0.750 to         none            runs                X2
                              4.536 ns
all nine      unit_sleepbuf   S and SB settled 0.69 to              none            (2.41 ns at         X2
                              2.41 ns after S_REQ                                   ss_cold_0v9)
all nine      seq_dcosim      seq_errors 0, every output 0.356 ns   none            yes                 X2
                              after its edge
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
6.14 ns, after the supplies' power-up ramp, "trouble with node clk", under
the testbench's trapezoidal integration damped by xmu 0.4 with a 1 ns bound
on the step (run X2); in X1, with undamped trapezoidal integration, it had
stopped at 1.024 ns in the ramp. Scratch copies of the X2 deck (run FC,
plain ngspice on the deck and netlist that X2 wrote) ran through with Gear
integration (0 bits wrong, access 1.916 ns, margin 3.084 ns, 86 s of CPU)
and with xmu 0.3 (access 1.848 ns, 75 s), and stopped in the ramp with
xmu 0.2. The five corners of the lock all run with xmu 0.4 (R4), and
Gear costs about a third more CPU on the march (808 s against 606 s at ss,
scratch copies of the signoff deck), so the macro's decks keep xmu 0.4. The
failure belongs to the integration, not to the macro, which reads right at
the neighbouring crossings and in the read-path testbench at fs_cold.

The macro's read and the read-path testbench now agree (3.014 against
2.830 ns at ss_cold_0v9): the lumped columns of ``cells/array.sp`` carry the
wire of the drawn tile's extraction. In X1 they still carried the first
7 um cell pitch's estimate (29.4 fF on RBL for the seven tiles they stand
for, against about 11 fF from the extraction) and set the macro's access
at 4.19 ns.

Leakage at ff_hot_0v9. The ratio is 0.301 at ff, 85 C and 0.9 V, just over
the 0.30 of the project's row leak_ratio_recorded, which binds at ff,
1.32 V only (0.284 there).

S and SB settle in 2.41 ns at ss_cold_0v9 and 2.35 ns at ss_hot, against
the aim of about 2 ns in ``cells/sleep_buffer.sp``. No row binds it; the
wake figure (``wake_to_read``) carries it.

CPU
---

X2 ran two simulations at a time. The runs that print their time took
690 s (ngspice's own figure), 539 s of it the nine whole-macro reads; the
leak, snm and unit testbenches print none and take seconds each.

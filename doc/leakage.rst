Sleep leakage of the sleepy-stack bitcell
=========================================

The row ``leak_ratio`` binds the sleep leakage per bit of ``ss_bitcell`` to
at most 0.2 times that of ``ref_6t``, a minimum-size 6T cell of the same
sg13_lv devices under the same sleep bias, at ff, 1.32 V, 85 C (stretch:
0.05). This page gives the measured figure path by path, the recorded
attempts to lower it, and why no legal sg13_lv geometry reaches 0.2.

Every figure here is from the schematic (``cells/ss_half.sp``,
``cells/ss_bitcell.sp``, ``cells/ref_6t.sp``, with junction areas by the
project's rule and the estimated storage-node wire), with no mismatch.

What was run
------------

- ``signoff sim signoff/sram16x16.toml leak --corner tt,ff`` (the leak bench,
  ``benches/leak.sp`` with ``measure/leak.py``), and at ff and tt with
  ``--at temp=-20,27,85``.
- ``python3 tools/leak_sweep.py``: the variants below at ff, 1.32 V, 85 C,
  each a copy of the leak bench's deck on a variant ``ss_half`` (written
  under ``build/leak_sweep/``), run with plain ngspice and the kit's models.

Not run: the leak bench on an extracted tile (the bench stays on the
``ss_bitcell`` schematic by design), and at the ss, sf and fs corners.

How it is measured
------------------

Both cells sit in the same deck, each stored state in its own copy, each
line on its own source: VDD and (sleepy cell) S at VDD; SB, WWL, RWL, WBL,
WBLB, RBL (sleepy cell) and WL, BL, BLB (6T) at 0 V through 200 ohm; VSS on
a 0 V source. The state is set by ``.ic`` on q and qb; the operating point
is solved with them clamped, so the stacks' inner nodes start settled; the
clamps are released and a 200 ns transient runs. The post takes each
current's time-weighted mean over the second half (the currents settle in
about 2 ns).

Per-bit leakage is the current delivered by the sources above ground (VDD,
and S for the sleepy cell), mean over both stored states. The currents that
leave into the held-low lines and into VSS are printed beside it and never
added again (DR-5); the bench also prints the difference between what is
delivered and what leaves (``*_unaccounted_pa``, below 0.001 pA).

Gate current: the PSP model of the kit, compiled through OSDI, exposes its
terminal currents as operating-point quantities of the device instance, and
ngspice saves them in a transient like a vector, e.g.
``@n.xss1.xa.xp2.nsg13_lv_pmos[ige]`` (the instance ``N...`` inside the
kit's ``sg13_lv_pmos`` wrapper). The bench saves ``ige``, ``ide`` and ``ise``
of every device; a stack's current is the terminal current of its end
device(s). PSP reports a PMOS's terminal currents with the sign of its type
flipped, so the post takes -ixe as the current into a PMOS terminal (a check
on the ff record: the on PMOS partner's gate current comes out of its gate,
into the '0' node). No separate single-device copies were needed.

The planned cell at ff, 1.32 V, 85 C
------------------------------------

``leak`` bench, ff, 1.32 V, 85 C, schematic: **ratio 0.284** (row: at most
0.2, missed). Sleepy cell 509.2 pA (q = 1) and 499.0 pA (q = 0), 504.1 pA
per bit; 6T 1775.8 pA in both states.

Paths, q = 1 (q = 0 is the mirror image, less the read port's 10 pA):

=============================================== ========================= =====================
path (q = 1)                                    ss_bitcell                ref_6t
=============================================== ========================= =====================
pull-down off, q to VSS                         188.6                     524.7
write access off, q to WBL (BL)                 151.6                     524.7
pull-up off, VDD to qb                          77.1                      704.7
gate, on PMOS partner (L 1 um), to qb           41.4                      none
gate, on rail-side PMOS (L 0.13 um), to qb      6.1                       6.1
gate, on NMOS gated by q (PD pair, read)        30.4                      10.1
gate edge, off NMOS with drain at q             9.7                       3.4
out of S (sleep PMOS gate edge)                 0.7                       none
rest by difference (gate edges, junctions)      3.6                       2.1
**total delivered (VDD + S)**                   **509.2**                 **1775.8**
held-low lines (printed beside, not added)      WBL 151.6, SB 4.8,        BL 524.7, WL 1.7
                                                WWL 3.2
=============================================== ========================= =====================

Against the 6T, the PMOS stack cuts its path 9 times, but the NMOS stacks
only 2.8 and 3.5 times: the sleep NMOS has no higher threshold than the
device it guards, so each NMOS stack is a plain two-device stack whose top
is two minimum devices in parallel. The devices that stay on draw 78 pA
of gate current, against the 6T's 16 pA.

Temperature (``leak`` bench, schematic): the sleepy cell's floor is gate
tunnelling, which hardly moves with temperature, while the 6T's
subthreshold current does:

======================= ============ ============ =======
corner, supply, temp     ss_bitcell   ref_6t       ratio
======================= ============ ============ =======
ff, 1.32 V, 85 C         504.1 pA     1775.8 pA    0.284
ff, 1.32 V, 27 C         91.1 pA      163.7 pA     0.557
ff, 1.32 V, -20 C        40.5 pA      20.8 pA      1.95
tt, 1.2 V, 85 C          73.7 pA      163.4 pA     0.451
tt, 1.2 V, 27 C          17.0 pA      11.2 pA      1.52
tt, 1.2 V, -20 C         10.4 pA      2.1 pA       4.98
======================= ============ ============ =======

Below about 50 C the sleepy cell leaks more per bit than the 6T; at tt,
27 C the long PMOS partner's gate current (9.0 pA) alone is most of the
6T's total.

Attempts
--------

All at ff, 1.32 V, 85 C, schematic, by ``tools/leak_sweep.py``; paths in the
q = 1 state, pA.

================ ====== ======= ====== ======= ====== ======== ========= ==========
variant          ratio  ss/bit  PD off acc off PU off ig PMOS  ig NMOS   no-PMOS
                                                      partner  gated by  bound
                                                               q (x3)
================ ====== ======= ====== ======= ====== ======== ========= ==========
planned          0.284  504.1   189    152     77     41.4     10.1      0.213
PMOS L 0.5       0.302  536.2   189    152     130    21.0     10.1      0.213
PMOS L 0.7       0.291  515.8   189    152     101    29.1     10.1      0.213
PMOS L 1         0.284  504.1   189    152     77     41.4     10.1      0.213
PMOS L 1.4       0.283  502.9   189    152     59     58.1     10.1      0.213
PMOS L 2         0.289  513.5   189    152     44     83.5     10.1      0.213
NMOS L 0.18      0.330  586.8   208    167     77     41.4     57.7      0.259
NMOS L 0.25      0.402  713.0   221    177     77     41.4     161.5     0.331
NMOS L 0.35      0.495  879.1   227    182     77     41.4     316.0     0.424
NMOS L 0.5       0.621  1103.5  231    184     77     41.4     534.8     0.550
literal          0.621  1103.5  231    184     77     41.4     534.8     0.550
rail placement   0.356  632.8   246    210     96     41.4 *   10.1      0.275
================ ====== ======= ====== ======= ====== ======== ========= ==========

"NMOS L" sets the NMOS sleep devices and their partners in both the
pull-down and the access stacks; "ig NMOS gated by q" is the pull-down
partner's (the rail-side device and the read device stay at 10.1 pA).
"no-PMOS bound" is the ratio left if the off pull-up stack and every PMOS
gate current were taken out. \* in the rail placement the long partner is
the rail-side PMOS.

1. The cell as planned: 0.284. Sleep devices across the cell-side devices;
   PMOS pair L 1 um; NMOS pairs at L 0.13 um.
2. The literal specification cell (every sleep device and partner long:
   PMOS 1 um, NMOS 0.5 um): 0.621. A longer sg13_lv NMOS has a lower
   threshold (reverse short-channel effect), so the off stacks leak more
   (pull-down 189 to 231 pA), and the long partner that is on in sleep draws
   535 pA of gate current (10 pA at 0.13 um).
3. The other placement (each sleep device across the rail-side device,
   the long PMOS pair at VDD): 0.356. At the rail end the pair sees only
   tens of mV and sets the stack's current at its weakest bias, so every
   stack leaks more (pull-down 189 to 246, access 152 to 210, pull-up 77 to
   96 pA).
4. Pair lengths. PMOS: the off stack falls with L while the on partner's
   gate current rises with its area; their sum is 151, 130, 118, 117 and
   128 pA at 0.5, 0.7, 1, 1.4 and 2 um, flat between 1 and 1.4 um (ratio
   0.2839 and 0.2832). L 1 um is kept: 1.4 um saves 1.2 pA per bit (0.2 %)
   for 40 % more gate area on the storage node. NMOS: every step above
   0.13 um raises both the off stacks and the partner's gate current; the
   ratio climbs monotonically from 0.284 to 0.621.

Why no legal geometry closes the gap
------------------------------------

The row needs 0.2 x 1775.8 = 355 pA per bit. The NMOS paths of the planned
cell alone, with nothing from any PMOS, come to about 380 pA (off pull-down
189, off access 152, gate current of the three on NMOS 30, gate edges 10):
a ratio of 0.213 (the no-PMOS bound above). So no PMOS geometry can close
the gap, and every NMOS geometry open to the cell makes it wider:

- length: 0.13 um is the kit's highest-threshold sg13_lv NMOS; any longer
  device leaks more off and, where it is on in sleep, draws more gate current
  (attempts 2 and 4). A single off device (W 0.15 um, 1.32 V, ff, 85 C,
  DC operating point, scratch deck) leaks 526 pA at L 0.13 um, 5542 pA at
  0.5 um, 997 pA at 20 um and 490 pA at 50 um: it comes back to the
  0.13 um figure only near 50 um, which no bitcell holds and whose gate
  area, on a storage node, would draw far more gate current than it saves;
- width: 0.15 um is the minimum; a wider device leaks about as much off
  (528 pA at W 0.3 um, same deck) and draws more gate current when on;
- placement: the cell-end placement is the better one (attempt 3);
- topology: two stacked devices with the sleep device across one is the
  specification's cell (20T).

What would close it lies outside the specification and was not tried: a
thick-oxide NMOS in the stacks (7.5 pA off), a sleep gate driven below VSS
(a second rail), or a third device in each stack (a larger cell than 20T).
The best figure, 0.284, stays printed as unmet.

The kit's inverter against its Liberty
--------------------------------------

Gate current sets the sleepy cell's floor, so the models' gate current was
checked against the kit's own characterisation (DR-4). ``make inv1-gate``
(``tools/inv1_gate.py`` with ``benches/unit/inv1_gate.sp``) takes the kit's
transistor netlist of ``sg13g2_inv_1`` and solves its DC operating point,
input low and input high (through 200 ohm), under the models of the ff
corner at the voltage and temperature of each Liberty file of the kit whose
name says fast. Model leakage is the power delivered by VDD and by the
input, which supplies the gate current when it is high. Without gate
current, the gate current that leaves into the low input is taken off VDD's
current, since VDD alone supplies it. The check fails if the model's leakage
is not within 10 % of the Liberty's ``leakage_power`` for the same input
state.

Run **IG1**, ``make inv1-gate``, kit models (no project netlist), currents
in pA:

==========================  =====  =====  ==========  =======  =======  =====
Liberty file, input         VDD    gate   VDD w/o     model    Liberty  ratio
                                          gate
==========================  =====  =====  ==========  =======  =======  =====
fast, 1.32 V, -40 C, A = 0  57.24  53.55  3.69        57.24    59.88    0.956
fast, 1.32 V, -40 C, A = 1  22.01  94.93  22.01       116.94   119.64   0.977
fast, 1.65 V, -40 C, A = 0  123.1  115.7  7.39        123.1    126.4    0.974
fast, 1.65 V, -40 C, A = 1  38.50  400.4  38.50       438.9    442.2    0.992
==========================  =====  =====  ==========  =======  =======  =====

The kit's Liberty counts gate current, input pin included: with it the
model comes within 5 % of the Liberty in every state, and without it the
figure falls by a factor of 5 to 16 at 1.32 V. At -40 C gate tunnelling is
most of an inverter's leakage (94 % with the input low at 1.32 V). The
gate currents that PSP reports (``ige``, the quantity the leak bench reads
device by device) sum to the input's current within 1 %, which the script
checks.
Each run took about 0.1 s of CPU. The kit gives no fast Liberty file at
85 C, so the check stays at -40 C.

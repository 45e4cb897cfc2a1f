sram16x16 datasheet
===================

``sram16x16`` is a 16-word by 16-bit synchronous SRAM macro on IHP SG13G2,
built of sg13_lv devices only, for the always-on data memory of a wearable
monitor. Its 20T sleepy-stack bitcell keeps its data in a sleep mode: every
device of the cross-coupled pair and of the write access is two stacked
half-width devices with a sleep transistor across the cell-side one, driven
by S and SB, and a two-device read port on its own read bitline keeps reads
free of disturb. A synthesisable sleep sequencer drives S, blocks accesses
during wake-up and raises READY. The periphery runs from its own supply
node behind a PMOS header, and every reset powers it up in a defined state.

Unless a figure says otherwise, it comes from run **R14**: ``.ci/run`` on a
clean clone of commit f9512ff with an empty HOME, which runs ``signoff run``
on both configurations. The plots of the read, the wake, the leakage and the
march come from run **P1**, ``make plots`` on a clean clone of commit
edf6a4f, before the periphery had its header, and the power-up plot from
``make plot-powerup`` on f9512ff; each plot names its make target. In every bench that holds the array the
60 real cells are the extraction of the drawn tile (capacitance only) and
the periphery is its schematic with estimated wire loads. The leakage and
SNM benches hold the cell's schematic, and the model's figures are named
as the model's wherever they appear.

Operating conditions
--------------------

=====================  ==================  =====================================
quantity               range               note
=====================  ==================  =====================================
supply VDD, VDDARRAY   0.9 to 1.32 V       one supply; VDDARRAY is tied to VDD
temperature            -20 to 85 C
clock                  100 MHz             5 ns high phase at every corner
process corners        tt, ss, ff, sf, fs  ss and sf at 0.9 V, -20 C; fs at
                                           0.9 V, 85 C; ff at 1.32 V, 85 C;
                                           tt at 1.2 V, 27 C
=====================  ==================  =====================================

Ports
-----

===========  ====  ===============================================================
port         dir   function
===========  ====  ===============================================================
CLK          in    clock; high: evaluate, low: precharge
CE, WE       in    access at this rising edge; write when WE = 1, else read
A[3:0]       in    word address
D[15:0]      in    write data
Q[15:0]      out   read data, held until the next read; 0 after every reset
SLEEP_REQ    in    sleep request, taken at a rising edge with CE = 0
RST_N        in    sequencer reset, active low, to the awake state
READY        out   1 when an access is taken at the next rising edge
VDD, VSS     --    sleep buffers and sequencer, and the periphery through its
                   header
VDDARRAY     --    bitcells; apart from VDD only for the standby measurement
===========  ====  ===============================================================

Timing
------

CE, WE, A and D are taken at the rising edge of CLK, and the march bench
drives them at every corner with exactly this set-up and hold: each input is
valid only from 1 ns before the edge and turns to its opposite 0.3 ns after
it. An access presented while READY = 0 is ignored. Q changes only after a
read and must be valid before CLK falls, when the output latch closes.

=========================  =================  =======================================
parameter                  value              source
=========================  =================  =======================================
set-up of CE, WE, A, D     1 ns               march, every corner (R14)
hold of CE, WE, A, D       0.3 ns             march, every corner (R14)
access, ss 0.9 V -20 C     3.18 ns            read bench, whole macro (R14)
access, tt 1.2 V 27 C      0.90 ns            read bench, whole macro (R14)
read margin to CLK fall    1.82 ns at ss      read bench (R14); least 2.39 ns over 30
                                              mismatch samples of one column
wake to first read, ss     12.81 ns           sleep bench: release of S to the last
                                              Q bit of word 15 (R14)
=========================  =================  =======================================

The access at every corner, from the model bench (R14): the model's stage sum
against a read of word 15 through the transistor read path (ctl, decoder,
wordline driver, the extracted tile's column, precharge, read sense and
output latch).

======  ==============  ===================  =========  ==================
corner  model, ns       transistors, ns      error, %   leakage a bit, pA
======  ==============  ===================  =========  ==================
tt      0.878           0.892                1.62       15.75
ss      2.952           2.998                1.52       0.953
ff      0.606           0.610                0.66       493.9
sf      2.119           2.150                1.42       3.587
fs      1.709           1.730                1.22       128.9
======  ==============  ===================  =========  ==================

Sleep and wake
--------------

SLEEP_REQ = 1 at an edge with CE = 0 parks the bitlines (precharge off, the
write and read bitlines held low) and drops READY; S rises at the next edge.
A sleep request at an access edge waits for an idle edge. SLEEP_REQ = 0 at
edge k releases S and raises READY at edge k; the read bitlines precharge in
cycle k's low phase and the first access is taken at edge k + 1. RST_N
clears the sequencer at once in any state, sleep included, and READY rises
at the first edge after its release. The array keeps its data through sleep
and reset.

.. image:: wake_ss.png
   :alt: wake at ss: CLK, S_REQ, S, READY and the first read on Q15 and Q0

The wake at ss, 0.9 V, -20 C (``make plot-wake`` in run P1, extracted tile).

Reset and power-up
------------------

The periphery (ctl, row_dec, wl_driver, precharge, read_sense and
write_driver) runs from VDDP, fed from VDD through a two-step PMOS header
(W 24 um, then W 36 um after four inverters, L 0.13 um) with 0.70 pF of MIM
decoupling. The header is on in every mode of this macro. The always-on
sleep buffer turns the sequencer's ISO_REQ into ISO and ISOB. RST_N low
raises ISO at once. While ISO is high, every latch of the periphery is held
closed and cleared (the write drivers' data and output latches, the read
senses' latches and ctl's input latches), the precharge is off, and RBL and
both write bitlines are held low, so Q is 0. ISO falls at the first rising
edge after the release, where READY rises, and the first access is taken at
the next edge. A reset in any state, sleep included, keeps the array's
data.

==============================================  ==========  ====================================
parameter                                       value       source
==============================================  ==========  ====================================
RST_N low to the last Q bit at 0, ss 0.9 V      1.56 ns     read bench, second reset (R14)
reset pulse, as tested                          2 ns        the sleep bench's pulses at every
                                                            corner, 0.9 V (R14); no shorter
                                                            pulse was run
VDDP drop in the read of all ones, ss 0.9 V     3.40 %      read bench (R14)
==============================================  ==========  ====================================

.. image:: powerup_ss.png
   :alt: RST_N, ISO, VDDP and write driver 0's output latch through the power-up and a reset at ss

The power-up and the reset after the measured read at ss, 0.9 V, -20 C
(``make plot-powerup`` on f9512ff, schematic periphery and extracted tile).
VDDP follows VDD through the header once VDD passes a threshold, while ISO
holds the output latch of write driver 0 at M = 0. The reset at 61 ns
clears the M = 1 that the last write left.

Results by corner
-----------------

The worst figure of each row at each corner, from R14's ``spec/values.csv``.
Every row holds except leak_ratio and its stretch row. The march, read,
wake, retention, reset, blocked-access and read-path rows are simulated
with the extracted tile. The leakage and SNM rows hold the cell's schematic
(the extracted tile's leakage is given beside it below). model_read_window
is the model's figure and model_access the model against the extracted
read path. The sequencer's rows (seq_*) come from Icarus and the OpenROAD
flow and are listed under tt.

.. include:: results_by_corner.rst

The release run (REL2: ``signoff run --release`` on a clean clone of
d4c157b, the circuits and benches of R10) passed the lock, the faults and
every row except leak_ratio, and the ss_tile configuration passed whole.
leak_ratio showed an error there in place of standing as out of reach,
because the lock then gave its out_of_reach records as sentences and
signoff reads them as the paths of record files; the lock now names four
record files, and the row stands as unmet and out of reach. At REL3
(``signoff run --release`` on a clean clone of fa70503, the same circuits
and benches) sram16x16 gave SIGNOFF OPEN, not signed off, with leak_ratio
its one open item, and ss_tile SIGNOFF PASS.

leak_ratio is out of reach with sg13_lv devices. The best cell leaks 504.1
pA a bit at ff, 1.32 V, 85 C against 1775.8 pA for a minimum 6T cell of the
same devices (0.284, schematic; the extracted tile gives 493.9 pA). Even with
no PMOS current at all, the two minimum-length NMOS stacks and the gate
current of the devices left on give 0.213, above the 0.2 of the row. A
longer sg13_lv NMOS has a lower threshold in this PDK and leaks more, so
the long-channel sleep devices that the sleepy stack technique assumes are
only possible on the PMOS side. The path-by-path analysis and the four
recorded attempts are in ``leakage.rst`` and ``failures.rst``.

Power
-----

=========================================  ====================  ================
figure                                     value                 source
=========================================  ====================  ================
read energy, 16 bits, tt 1.2 V 27 C        1.74 pJ               read bench (R14)
sleep leakage a bit, ff 1.32 V 85 C        493.9 pA              leak bench (R14),
                                                                 extracted tile
256 bits, ff 1.32 V 85 C                   126.4 nA
macro sleep current, ff 1.32 V 85 C        1,041 nA              standby (SB3)
sleep leakage a bit, tt 1.2 V 27 C         15.75 pA              model bench's
                                                                 leak run (R14),
                                                                 extracted tile
256 bits, tt 1.2 V 27 C                    4.03 nA
macro sleep current, tt 1.2 V 27 C         18.1 nA               standby (SB3)
=========================================  ====================  ================

The macro's sleep current is measured on its two supply pins by the standby
bench (run SB3, ``standby.rst``, on commit 22d6bc4, whose circuits are
those of R10). SB3 predates the periphery's header and ISO, and the standby
bench has not been rerun since; the header is on in every mode, so the
periphery still leaks through it in sleep. The periphery stays powered in sleep and
carries most of it: 914.9 nA of the 1,041 nA at ff and 14.05 nA of the
18.1 nA at tt.

.. image:: leak_temp.png
   :alt: sleep leakage per bit from -20 to 85 C at tt and ff, sleepy stack against 6T

Sleep leakage per bit over temperature (``make plot-leak`` in run P1: the leak
bench at tt, 1.2 V and ff, 1.32 V, schematic cells and extracted tile). The
sleepy cell leaks less than the 6T above 41 C at tt and above 4 C at ff.
Below that, the gate current of its long PMOS partners dominates. Between
-20 and 85 C the 6T's leakage rises 85 times at ff and 78 times at tt,
against 12 and 7 times for the sleepy cell.

Area
----

The drawn tile of 2 by 2 cells is 153.8 um2 (LVS, R14), 38.4 um2 a bit, so
the 16 by 16 array is 64 tiles, 9,841 um2. The periphery is not drawn. The
routed sleep sequencer takes 392 um2 of cells (R14, clock tree included)
in a 94 by 94 um block, whose
size is set by the power grid of the PDK's stock flow.

.. image:: ss_tile.png
   :alt: the drawn ss_tile

Plots
-----

.. image:: read_ss.png
   :alt: read at ss: CLK, RWL15, RBL15, the sense node and Q15

A read of word 15 at ss, 0.9 V, -20 C on the extracted tile (``make
plot-read`` in run P1).

.. image:: march_tt.png
   :alt: march read-back at tt, 0.9 V and 1.32 V

The march at tt, 0.9 V and 1.32 V (``make march`` in run P1): each
read is a row and each bit a column, real cells black (1) or white (0),
wrong ones red, lumped bits grey; below, Q15 and Q14 over the reads.

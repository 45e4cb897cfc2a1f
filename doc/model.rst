Real-number model
=================

``model/sram16x16.sv`` is the macro as a SystemVerilog model for Icarus.
Its ports are those of the transistor top, with the supplies left out, plus
two real outputs:

================  ====  =====================================================
port              dir   meaning
================  ====  =====================================================
CLK, CE, WE       in    as the macro
A[3:0], D[15:0]   in    as the macro
Q[15:0]           out   'x from a read's rising edge until the access time
                        has passed, then the word, held through writes,
                        blocked accesses and sleep. 0 while ISO is 1 and
                        until the next read
ACC_EN, PARK,     in    from the sleep sequencer
S_REQ
ISO               in    the power-up state, 1 from a reset until the first
                        edge after its release (the sequencer's ISO_REQ)
ACCESS_NS         out   the access time of this corner (real)
ARRAY_SLEEP_PA    out   256 times the per-bit sleep leakage while S_REQ = 1,
                        else 0 (real)
================  ====  =====================================================

An access is taken at a rising edge where CE and ACC_EN (the values held
before the edge, as ctl's input latch takes them) are both 1 and ISO is 0.
An access at an edge where ACC_EN was 0, or while ISO is 1, changes neither
the memory nor Q. An access while PARK or S_REQ is 1, or with an unknown WE
or A, leaves the word and Q unknown, because it lies outside every legal
sequence. ISO clears read_sense's latch, so Q falls to 0 as ISO rises and a
read still in flight is dropped. An unknown ISO leaves Q unknown.

The access time is the sum of the read path's stages:

.. math::

   t_{access} = t_{decode} + t_{onset}
              + \frac{V_{precharge} - V_{trip}}{dV/dt} + t_{sense}

with :math:`t_{decode}` from the CLK edge to RWL15 at 50 %,
:math:`t_{onset}` the delay before the read bitline leaves its precharge
level :math:`V_{precharge}`, :math:`dV/dt` its fall (the read port's current
over the column's capacitance), :math:`V_{trip}` the bitline level where the
sense inverter trips, and :math:`t_{sense}` from that trip through the
output latch to Q at 50 %. A read that arrives after CLK falls would be lost
in the macro's output latch; the model still delivers it and prints a
warning.

Parameters and fit
------------------

The seven parameters of a corner are read at time 0 from a plain text file
(``+model_params=FILE``, one ``name value`` pair a line). A missing,
repeated, unknown or garbled parameter stops the simulation. The file is
written by ``measure/model_fit.py`` from the block benches of
``benches/model/``, which ``tools/model_bench.py`` runs at each corner
through signoff's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

=============  ==================================================  ===========================
bench          circuit                                             parameters
=============  ==================================================  ===========================
decoder.sp     ctl, row_dec and the 16 wordline drivers, row 15    t_decode_ns
               loaded by its cells and wire
bitline.sp     two columns of the extracted tile, RWL15 from a     t_onset_ns, v_precharge,
               real wordline driver, precharge and read sense      discharge_v_per_ns
sense.sp       read_sense and its output latch into the Q load,    v_trip, t_sense_ns
               RBL falling at the fitted rate
leak.sp        the leak bench (the extracted tile's per-bit        leak_bit_pa
               figure)
=============  ==================================================  ===========================

The bitline's fall is fitted as a straight line (least squares on 101
points) from a tenth of the way down to the sense's trip, for the slower of
the two columns. The trip level depends on the rate, so the sense bench and
the fit run in turn until the trip moves by less than 2 mV (two or three
sense runs).

Against the transistors
-----------------------

The same command simulates the whole read path on transistors
(``benches/model/path.sp``: ctl, decoder, wordline driver, the extracted
tile's columns, precharge, read sense and output latch, a read of a 1 in
word 15) and prints ``model.access_ns`` (from Icarus),
``model.transistor_access_ns``, ``model.access_err_pct`` and
``model.leak_bit_pa``. The row model_access holds the error to 15 % at each
corner. A project row, model_read_window, holds the model's access time
inside the 5 ns high phase at each corner, after which the output latch
closes; fault C2 (the read device gated by the stored node drawn at ten
times its length) breaks it.

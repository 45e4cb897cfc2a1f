Sleep sequencer
===============

``rtl/sleep_seq.sv`` is five flops on the rising edge of CLK with an
asynchronous reset. It drives the sleep request of the array (S_REQ, to the
S and SB buffers), parks the bitlines (PARK), gates accesses (ACC_EN, taken
by ctl's input latch with CE), tells the host when an access will be taken
(READY) and holds the periphery in its power-up state (ISO_REQ, buffered to
ISO by the sleep buffer). In the transistor benches it runs in ngspice
through d_cosim (``rtl/sleep_seq_cosim.sv``).

=========  ========  ======================================================================
port       dir       meaning
=========  ========  ======================================================================
CLK        in        the macro's clock, whose rising edge moves every output but on a reset
RST_N      in        asynchronous reset, active low
SLEEP_REQ  in        sleep request, taken at an edge with no access
CE         in        the macro's access enable, so that a sleep waits for an idle edge
S_REQ      out       array asleep (S = 1, SB = 0)
PARK       out       precharge off, RBL, WBL and WBLB held low
ACC_EN     out       accesses enabled at the next edge, taken with CE by ctl's input latch
READY      out       to the host, an access is taken at the next edge
ISO_REQ    out       while 1, ISO clears ctl's, the write drivers' and read_sense's latches
                     (Q = 0) and parks the bitlines
=========  ========  ======================================================================

=========  ======  ======  =======  =====  =======  ===========================================
state      S_REQ   PARK    ACC_EN   READY  ISO_REQ  left when
=========  ======  ======  =======  =====  =======  ===========================================
awake      0       0       1        1      0        SLEEP_REQ = 1 at an edge with CE = 0
parked     0       1       0        0      0        next edge: asleep, or awake if SLEEP_REQ = 0
asleep     1       1       0        0      0        SLEEP_REQ = 0 at an edge: awake at that edge
reset      0       0       0        0      1        first edge after RST_N rises: awake
=========  ======  ======  =======  =====  =======  ===========================================

A sleep request at an edge that carries an access waits for an idle edge.
On a wake at edge k the read bitlines precharge in cycle k's low phase and
the first access is taken at edge k + 1.

RST_N low clears S_REQ, PARK, ACC_EN and READY and sets ISO_REQ at once, in
any state. At the first edge after its release ISO_REQ falls while READY and
ACC_EN rise, and the first access is taken one edge later, so a precharge
phase always comes first. Q is 0 after every reset. Only a reset sets
ISO_REQ, and sleeps and wakes leave it at 0. Synthesis merges the equal
ACC_EN and READY flops into one and builds ISO_REQ from a reset flop with
its data tied high and an inverter.

Self-checking testbench
-----------------------

``benches/seq/seq_bench.sv`` runs the sequencer around the macro's
real-number model (``model/sram16x16.sv``) in Icarus, with a 100 MHz clock
and the host's inputs changed at the falling edge. A reference of the four
states, of the 16 words and of Q is kept beside the design. The outputs are
compared with it 1 ns after each falling edge, 0.5 ns before and 1 ns
after each rising edge, Q at the same points (except just after a read's
own edge, where it is unknown until the access time has passed), and the
model's memory once a cycle. The model's access time in this testbench is
5 ns, the end of the high phase and the slowest a read may be
(``tests/cases/seq_model_params.txt``).

The directed cases come first: a sleep entry at an idle edge, a sleep
request at an access edge, a wake with the first access at edge k + 1,
resets at every kind of edge including inside a sleep and a parked cycle,
and a read and a write presented while READY = 0 (neither may change the
memory or Q). At every release of a reset, ISO_REQ must fall at the same edge
where READY and ACC_EN rise, and any rise of ISO_REQ with RST_N high is a
failure. Then 5,000 random cycles (seed 16016) drive SLEEP_REQ, CE,
WE, A, D and RST_N, with resets pulsed inside a low phase too. Fourteen
coverage counts (entries, delayed entries, wakes, accesses after a wake,
blocked accesses in each state, resets in each state, writes and falls of
ISO_REQ) must each be hit, or the run counts a failure.

The reset test starts with RST_N low at time 0 and SLEEP_REQ and CE
unknown until the first edge after the release. After every reset, both
while RST_N is low and after its release, each of the five outputs must
be 0 or 1: any X or Z is counted as ``seq_sim.unknown_outputs``.

``tools/seq_sim.py`` compiles the testbench, runs it in the run folder and
passes on ``seq_sim.failures`` and ``seq_sim.unknown_outputs``. It fails on
a compile error, a simulator error, a missing or repeated figure, or a
testbench that did not print its last line.

Place and route
---------------

``tools/seq_flow.py`` takes the sequencer through the PDK's stock
OpenROAD flow for ihp-sg13g2 (``flow/sleep_seq/``) at a 10 ns clock and
repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
in one run (CORNERS = slow fast, hold margin 0.2 ns). The inputs have the
macro's own input timing: valid from 1 ns before the rising edge and held
0.3 ns after it, as the march and sleep benches drive them. PARK and READY must
settle before the falling edge, ISO_REQ 2 ns before it (the sleep buffer
lies between it and ctl's park), ACC_EN before ctl's latch closes at the
next rising edge, and S_REQ 3 ns before that edge. After detailed routing
the script reads the router's violation count and times the routed
design with the flow's own extraction, one corner's Liberty at a time,
with a 5 % derate (``set_timing_derate -early 0.95 -late 1.05``). Any
warning or error of a timing session, such as an unconstrained endpoint,
fails the run.

The platform's power grid needs a core of at least 53.6 um each way for
its TopMetal straps (PDN-0185), so the die is 94 by 94 um for 392 um2 of
cells (the flow's final report in R14, clock tree included). The tracks are set on the cells' grid (0.48 um by 0.42 um) and the
clock tree is limited to 8 leaves a buffer by the Liberty fanout limit.

The tightest setup path runs from CE to the READY flop (0.46 ns at the
slow corner in R14), and the asynchronous reset's recovery checks follow
it (0.69 ns). A first cut constrained the inputs as launched 1 ns after
the falling edge, which is looser than the set-up that the datasheet
states; it gave 3.23 ns of setup slack, set by the PARK output.

Design failures
===============

Each failure met while designing sram16x16: what failed, its cause, its fix
(or why there is none yet). Figures are from the schematic unless said
otherwise, and name the run that made them.

Sleep leakage ratio (row leak_ratio, ff, 1.32 V, 85 C)
------------------------------------------------------

The analysis is in ``leakage.rst``; the attempts below were run by
``make leak-sweep`` (``tools/leak_sweep.py``) on variants of ``ss_half``
through the leak bench's deck.

1. **The cell as planned misses the row: ratio 0.284 against 0.2.** Leak
   bench, ff. Cause: sg13_lv offers one NMOS threshold, so the sleep NMOS is
   no higher-threshold device than the one it guards; each NMOS stack is a
   plain two-device stack, which cuts the 6T's path only 2.8 to 3.5 times,
   and the devices left on in sleep draw 78 pA of gate current. Even with no
   PMOS current at all the NMOS paths give 0.213. Fix: none found within the
   specification (sg13_lv devices only, no limit eased); the row stays
   pending with its best figure, 0.284.
2. **Attempt: the literal specification cell (NMOS sleep devices and
   partners at L 0.5 um): 0.621.** Cause: a longer sg13_lv NMOS has a lower
   threshold (reverse short-channel effect), so its off stacks leak more
   (pull-down 189 to 231 pA) and the long partner that stays on draws 535 pA
   of gate current. Kept as a recorded attempt; the cell keeps the NMOS pairs
   at L 0.13 um.
3. **Attempt: the other placement (sleep devices across the rail-side
   devices): 0.356.** Cause: at the rail end the paralleled pair sees only
   tens of mV and sets the stack's current at its weakest bias, so every
   stack leaks more. The cell keeps each sleep device across the cell-side
   device (DR-11).
4. **Attempt: the PMOS pair length, 0.5 to 2 um: 0.302 at best 0.283
   (L 1.4 um).** Cause: the PMOS stack's current falls with L while the on
   partner's gate current rises; the sum is flat between 1 and 1.4 um. The
   cell keeps L 1 um (1.4 um saves 0.2 % for 40 % more gate area on the
   storage node). The NMOS pair length swept 0.13 to 0.5 um only raised the
   ratio (0.284 to 0.621).

CPU time of a whole-macro run (budget: 8 minutes on one thread)
----------------------------------------------------------------

5. **The first march run was forced to at least 33,500 time points.** The
   decks asked for ``tran 20p``, and ngspice bounds its time step by the
   print step, so 670 ns could not take fewer than 33,500 points; the run at
   tt, 1.32 V had spent 15 minutes of CPU unfinished when it was stopped.
   The configuration's ``reltol=1e-4`` (chosen for the pA of the leak
   bench) doubled the points again: the first 40 ns of the march took 1,456
   points and 150 s at 1e-4, 784 points and 88 s at 1e-3 (scratch copies of
   the signoff deck, tt, 1.32 V). Fix: the whole-macro decks (march, read,
   sleep) set ngspice's default ``reltol=1e-3`` in their ``.control`` and
   step at 100 ps; their figures are logic levels and ns. The leak and snm
   benches keep 1e-4.
6. **A march run still takes 20 to 24 minutes, 2.5 to 3 times the budget.**
   March at tt, 0.9 V: 12,972 accepted time points, 60,379 Newton
   iterations, 1,228 s of CPU; at 1.32 V, 15,384 points, 1,425 s (scratch
   copies of the signoff deck with the settings above, ``rusage all``).
   Cause: the macro holds about 2,800 sg13_lv devices (1,272 in the array
   and its lumped loads, 992 in the sixteen columns' write drivers, read
   senses and precharges), each a PSP model compiled through OSDI; loading
   them takes about 15 to 20 ms per iteration, three quarters of the run
   (factoring the 9,900 equations most of the rest), and the clocked logic
   keeps the step near 50 ps in every phase. A 1 ns step bound cut the
   read bench's points from 1,194 to 719 but rejected more (177) and saved
   under 25 %. Not fixed in the first stage. The second stage's cuts are
   in doc/cost.rst.

Whole-macro runs at the slow corner
-----------------------------------

7. **The operating point of the whole macro failed at ss, 0.9 V, -20 C.**
   Whole run R1 (``signoff run``, benches as committed then): ngspice's
   gmin and source stepping both failed on the march, read and sleep decks;
   the march and read went on from its transient fallback (signoff noted
   that a node may float), the sleep run stopped with "timestep too small,
   trouble with node clk", and the march at ss, 0.9 V had not finished in
   the 60 minutes that its bench then allowed. The read at ss, 0.8 V (a
   stretch point outside the supply range) failed the same way. Cause: with
   every supply up at once the solver must settle hundreds of latches,
   keepers and cells with no known state at the corner where the devices
   are weakest. Fix: the whole-macro benches ramp VDD (and the loads'
   supply) from 0 V over the first 2 ns, before RST_N rises at 4 ns, so the
   operating point is the trivial one at 0 V and every state is reached by
   a transient, as at a real power-up; ``measure/logic.py`` takes the supply
   as the record's median, which the ramp does not move. R2: the read runs
   at ss and tt from the ramp with no fallback.
8. **A 1 ns step bound stopped the sleep bench at ss in the ramp.** To let
   the 900 ns with the clock stopped take few points, the sleep deck tried
   ``tran 100p 1680n 0 1n``; at ss it stopped at 1.024 ns with "timestep too
   small" (the same deck ran at ss with reltol 1e-4, with trap
   integration, or with the 100 ps bound; scratch copies of the signoff
   deck). The sleep bench then kept the 100 ps bound. Mended at its cause
   in the second stage (item 11).
9. **The sleep bench with the clock running took 41 minutes of CPU at tt.**
   Scratch copy of the signoff deck, tt, 0.9 V, reltol 1e-3, 100 ps step
   (2,448 s, on a loaded machine; an earlier run of the helper at 50 ps and
   reltol 1e-4 hit the bench's then 30-minute limit with no figure). Cause:
   100 idle cycles of the 1 us sleep cost as many time points as active
   ones, since the clocked control logic moves at every edge. Fix: the host
   stops the clock (held low) from edge 26 to edge 115 of the first sleep:
   27 to 37 minutes at the five corners (R2). What this leaves out: the
   clock running through the whole 1 us; that case ran once, at tt, 0.9 V
   (the scratch run above: errors 0, wake_ns 12.1 ns, reset and blocked
   accesses 0), and not at the other corners.

Seen and left as it is
----------------------

10. **The read at ss, 0.8 V gives 16 wrong bits** (``signoff sim`` of the
    read bench at tt and ss, R2; the bench ran that point only because the
    stretch row read_0v8 sits at 0.8 V). 0.8 V is below the supply range,
    and read_0v8 is bound at tt only, where it is met (3.87 ns). Not mended.

Simulation cost, second stage
-----------------------------

11. **Plain trapezoidal integration stopped the march at ss in the power-up
    ramp.** With ``option klu method=trap``, reltol 2e-3 and a 1 ns step
    bound, the march at ss, 0.9 V stopped at 1.024 ns ("timestep too small",
    run ``build/lead/march_r2``); with the ramp stretched to 3.5 ns it
    stopped at 2.23 ns, "trouble with node clk". The read at ss, 0.8 V
    stopped the same way. Cause: undamped trapezoidal integration rings from
    step to step on the stiff nodes behind the host's 200 ohm sources (a few
    fF, a time constant of about 1 ps against steps of 100 ps), and the
    Miller kick of the clock input gates as VDD passes their threshold set
    it off until Newton failed. Fix: ``xmu=0.4`` (trapezoidal integration
    with a little damping) in every whole-macro deck; the first 6 ns of the
    same deck then ran at ss with 47 accepted points, and gear passed as
    well (scratch copies of the signoff deck, ss, 0.9 V). The whole march at
    ss with trap and xmu 0.4 took 569 s against 964 s for the first stage's
    settings.
12. **The slimmer write driver wrote 1 in place of 0 at fs and ss.** The
    first cut of the shared-clock write driver kept two input inverters
    before its data latch, as ctl's input latches have. March at fs, 0.9 V:
    52 wrong bits, every 0 read back as 1, the written '1' node of the probed
    cells at -0.012 V after the inverse pattern (run ``build/lead/march_r2``);
    the sleep bench at ss read 38 wrong bits (``build/lead/sleep_a``). Cause:
    the latch's NMOS side is shut by CKIB, now a global net that falls three
    stages after CLK and late at fs and ss, where the NMOS is slow; D rising
    0.3 ns after the edge went through two inverters and pulled the latch
    node low before CKIB fell, while a falling D met the PMOS side already
    shut by CKI. Fix: four input inverters again (36 devices a column,
    against 42 in the first stage).
13. **Damped trapezoidal steps stop the macro's read at fs, 0.9 V, -20 C.**
    A crossing, outside the lock's corners (``make crossings``, run X2):
    "timestep too small" at 6.14 ns, "trouble with node clk", with xmu 0.4
    and a 1 ns step bound. Cause: the same stiff input nodes as item 11;
    xmu 0.4 damps them enough at the five corners of the lock (R4) but not
    at every crossing, and the outcome moves erratically with xmu (0.3 ran
    through, 0.2 stopped in the ramp; scratch copies of the X2 deck, run
    FC). Gear integration ran through there and at ss, but a march with it
    took 808 s against 606 s. Not mended: the lock's corners keep xmu 0.4,
    and the crossing's read ran with Gear (``doc/crossings.rst``).
14. **The whole CI sits at its 9,000 s budget, over it in two of three
    runs.** Clean-clone runs of the same circuits: 8,952 s (R5), 9,340 s
    (R6) and 9,680 s (R7), all under the 12,000 s ceiling. Cause: ten march
    runs of 500 to 650 s and five sleep runs of 470 to 580 s are nine tenths
    of it, each bound by about 2,650 PSP device loads a Newton iteration;
    the same march deck took 5,822 to 6,212 s across the three runs, so the
    machine moves the total by several percent. Not mended further: the
    cuts left (the write driver's latch feedback, a shared REN inverter)
    come to under 4 % (doc/cost.rst). With the model and flow benches and
    faults G1 and C2's model entry added, R8 took 9,683 s and R10 10,055 s; the budget is
    listed as missed (``signoff/pending``, ci_cpu).
15. **Looser step control for the whole-macro decks stops them.** Three
    attempts on the march deck at ss, 0.9 V, to make room for the model
    and flow benches (scratch copies of the tree, runs XT, RT3, XT2, CB).
    ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE
    device is present (the sequencer's d_cosim), so ``set xtrtol=7`` gives
    back the default of the analog-only decks: the march stopped with
    "timestep too small" at 126 ns (ss) and 186 ns (tt). reltol 3e-3 alone
    and ``xtrtol=2`` alone each ran through with 8 % fewer Newton
    iterations (35,706 and 35,847 against 38,901 in R7) and the same
    figures (written '1' least 0.8698 and 0.8699 V against 0.8697 V); both
    together stopped the march at 650 ns and the sleep bench at 1.44 us.
    Cause: the damped trapezoidal steps on the stiff input nodes (item 11)
    have little margin, and a looser truncation bound lets a step grow
    until Newton fails. Not taken: an 8 % cut that sits this close to a
    stopped run at one corner is no cut for every corner and crossing.
16. **The sequencer's flow took its inputs as launched at the falling
    edge.** The first cut of ``flow/sleep_seq/constraint.sdc`` gave SLEEP_REQ,
    CE and RST_N an input delay of 1 ns after the falling edge of CLK, so
    the flow timed them with 4 ns more set-up than the macro's inputs get
    (valid 1 ns before the rising edge, held 0.3 ns after it, as the march
    and sleep benches drive them). Its 3.23 ns of setup slack at the slow
    corner (R8) came from the PARK output and said nothing about the
    inputs. Cause: the constraint followed a host that changes its inputs
    at the falling edge, not the set-up and hold of the datasheet. Fix: the
    input delays are the macro's own (max 9 ns, min 0.3 ns after the rising
    edge); the tightest path is then CE to the READY flop, 0.46 ns at slow
    (R10).

Retention sleep, first part (not landed)
----------------------------------------

These failures were met while building a first retention sleep, which was
not landed. Every figure below is from the schematic periphery with the
extracted tile, in scratch runs of that part that were not kept, unless it
is said to come from the review that followed it.

17. **With the periphery behind its header, whole-macro runs stopped with
    "timestep too small, cause unrecorded".** The reason that part was not
    landed. Damped trapezoidal steps (xmu 0.4, reltol 2e-3)
    stopped about one run in four, at random corners and events: the march
    at sf at 322 and 497 ns and at ss, 1.32 V in the power-up ramp
    (1.87 ns), the sleep bench at ff at 66 ns and 1.39 us, the deep_sleep
    bench at ff at 66 ns. A 0.25 ns step bound,
    reltol 1e-3, gmin, rshunt, a 10 kohm bleeder from VDDP to VSS, a wider
    or fingered header and ideal gate drive each left runs that stopped. A
    57 ohm resistor with 0.7 pF in place of the header stopped the march at
    ss, 1.32 V the same way; that deck ran with a static header, with plain
    trapezoidal steps, with Gear steps and with a 0.05 ns bound, so each
    change only moves the stops. At a stop Newton fails at every step from
    0.2 ns down to 1e-21 s, 100 iterations each (itl4 takes effect only in
    ``.option``; 400 gave the same stop). Gear steps with the light-sleep
    stage's bounds (1 ns, 5 ns where the clock stops) ran the march at ss
    and sf and the sleep bench at ff and tt, but stopped the deep_sleep
    bench at ss and ff near its second entry (1.37 and 1.39 us), and the
    Gear march took about twice the CPU of the damped trapezoidal one. The
    deep_sleep bench at ss with the final header ran through with Gear or
    damped trapezoidal steps at a 0.25 ns bound (1,223 and 1,053 s) and
    stopped with Gear at 1 ns (1.66 us).
    Cause (found at review on scratch copies of the landed decks): the stops
    come from the decks themselves, and the header only changed the step
    sequence that met them. The power-up ramp was one PWL segment, so with
    nothing moving at low VDD the step grew to 0.39 ns across the threshold,
    where every latch and cell first switches. The latches had no power-up
    state. At ss, 0.9 V, 669 nodes were still undecided after the reset (the
    write drivers' and read senses' latches, ctl's input latches and the
    real cells), and with no noise to break the tie the sixteen write driver
    latches resolved together in one 0.6 ns step. The later stops were
    regenerative loops firing inside a long step, such as ctl's address and
    CE latches switching in one 0.115 ns step, or eight read senses tripping
    at once in a read. Fix, in the power-up state that followed: every
    supply ramp of the whole-macro decks is typed with a point every 0.1 ns
    up to 5 ns, each a breakpoint. ISO clears every latch of the periphery
    from each reset until the first edge after its release (item 21). The
    decks take Gear steps at XSPICE's default trtol of 1, and the march and
    sleep decks ``rshunt=1e9`` (item 22). The review had
    run the march with ``xtrtol=3`` at all ten corner and supply points,
    with the clears emulated by bench devices; on the design's own clears
    that setting stopped the march and the read bench (items 20 and 22).
    The latch rows latch_clear and latch_clear_read hold the clears.
18. **A header of W 24 and 36 um let the written '1' fall to 0.716 V.** The
    march at ss, 0.9 V on a scratch copy: no bit wrong, but the least
    written '1' node of the probed cells 0.716 V against 0.870 V with the
    periphery on VDD. Cause: a write's drivers and precharges draw their
    peak through the header, and VDDP sagged under it. Fix: a
    second step of W 150 um in fingers (ng = 30), 0.872 V. Its off current
    is the price: 1.22 nA at tt, 37 C and 44.5 nA at ff, 85 C from VDD in
    retention sleep, against 0.10 and 2.7 nA with the narrow header. The
    header as built keeps the narrow second step (W 36 um). At review, with
    the ramp typed, Gear steps and the clears emulated, it held the least
    written '1' within 2 mV of the periphery on VDD at every corner and
    supply of the march (fs, 0.9 V: 0.8640 V against 0.8631 V). Rerun on
    the design's own clears with Gear steps (the march at ss, 0.9 V, item
    22): 0.8696 V against 0.870 V, so the 0.716 V is not reproduced. The
    undecided write-driver latches of item 17 are the likely difference;
    no run separated them.
19. **The wake's in-rush passed a read's peak at ff.** With a first step of
    W 24 um the peak VDD current of the wake was 1.12 to 1.18 times the
    largest read's after it at ff (deep_sleep), 1.06 at fs
    and 1.00 at ss. Cause: the first step sets the in-rush, and the fast
    corner's PMOS is the strongest. Fix: W 18 um (ng = 4), its in-rush not
    yet measured. The header as built keeps W 24 um, because it is never
    switched off in this stage (PG_REQ is tied low), so there is no wake
    in-rush yet. The in-rush is sized with the retention sleep.

Power-up state
--------------

20. **Gear steps with xtrtol 3 stopped the read bench at ss, 0.9 V.** The
    read deck with ``method=gear`` and ``set xtrtol=3``, as the march runs,
    stopped with "timestep too small" at 52.2 ns, in the read of all ones,
    where the sense loops of all 16 columns trip together. Cause: sixteen
    regenerative loops fire in one step, and with trtol 3 the step there is
    too long for Newton (item 17). Fix: the read deck takes Gear steps at
    XSPICE's default trtol of 1, as the sleep deck does, and then ran at ss,
    0.9 V in 125 s.
21. **The first cut of the latch clears left 32 latches uncleared on the
    read bench at ss, 0.9 V.** Each clear acted only through the latch's
    feedback gate. The clock runs through a reset, and the latches that open
    in the low phase opened in each one. The write drivers' data latches had
    not cleared when ISO fell (A at 0.76 V of 0.9 V, 0.63 ns after the edge,
    where ISO crossed 90 % of VDD on its fall), 16 at each of the read
    bench's two samples. ctl's input latches do the same when the host
    presents pins during a reset. Cause: a latch that is open until the
    rising edge closes with CKI, which takes 0.7 ns to rise at ss, and ISO
    falls about 0.6 ns after the edge, so the clear has no time left to act.
    Fix: ISO also holds ctl's OPEN low and the write drivers' CKI high, so
    these latches stay closed while ISO is high, clear and hold. They reopen
    at the next falling edge as before. latch_clear_read then counted 0 at
    ss.
22. **Gear steps stopped the march and the sleep bench at random points.**
    With ``set xtrtol=3``, as measured at review on an emulation of the
    clears, the march stopped at ss, 0.9 V (332.5 ns), tt, 1.32 V
    (655.8 ns) and sf, 0.9 V (15.6 ns), and ran at tt and ss at 0.9 and
    1.32 V and ff at 0.9 V. Every node saved from 331 ns at ss showed the
    last accepted step: read_sense's latch node X of the eight odd columns
    falling from 0.94 to 0.44 V in one 0.3 ns step, the read of word 15
    (0xAAAA). A breakpoint every 0.1 ns across each read's sense window (a
    bench-only source, 992 points) moved that stop to 379.5 ns, in a
    write's low phase. At XSPICE's default trtol of 1 the march at ss,
    0.9 V ran (49,974 Newton iterations against 38,901 for the landed deck,
    0 bits wrong, least written '1' 0.8696 V), but the sleep bench stopped
    at ss (182.1 ns, a read of word 14, after the step had doubled to
    0.36 ns). A 0.2 ns step bound then ran the march at ss and sf, 0.9 V
    and tt, 1.32 V and the sleep bench at ss and tt, and stopped the sleep
    bench at fs (1.502 us) and at ff, 1.32 V (190.9 ns), each at a sleep
    entry. Every node saved before the stop at ff showed the sense node SN
    of all sixteen columns rising from 0.02 to 0.28 V in one 0.057 ns
    step, as the park discharges every read bitline at once. Cause: where
    many identical regenerative loops switch together, one Newton failure
    is never recovered. Newton fails at every retry down to 1e-21 s, 101
    iterations each, because ngspice evaluates the kit's OSDI devices at
    the last iterate and not at a predicted point, so each retry starts
    from the failed one (read in ngspice's OSDI loader and transient loop,
    not measured). The stopping deck at ff, 1.32 V spent 33,284 iterations
    on its first 191 ns. Fix: ``rshunt=1e9`` on the march and sleep decks,
    1 Gohm from every node to ground, which conditions the floating middle
    nodes of the stacks. On the same deck it passed the stop and took
    15,661 iterations to 200 ns, fewer than reltol 1e-3 (18,596), a
    0.05 ns bound (19,908) or damped trapezoidal steps (12,923, the
    setting that stopped runs in item 17). The shunts did not move the
    sleep bench's stop at ss (182.1 ns with a 5 ns bound), which the
    0.2 ns bound had run through, so the sleep deck takes both. The march
    keeps its 1 ns bound with the shunts. With these settings the march
    ran at all ten corner and supply points (43,634 to 52,817 iterations)
    and the sleep bench at all five corners (50,431 to 52,815), every row
    met, in ``signoff sim`` runs of the committed decks. The shunts add
    about 1 nA a node, which no figure of the march measures; the sleep
    bench's reset_idd_ua includes them. They also pull a node that a
    design slip left floating toward VSS, where it would otherwise drift
    or sit undecided, so the march and sleep benches no longer show such a
    node; the read bench, without shunts, still would. The read bench keeps Gear steps
    without them, because they add 1.5 % to the read energy (1.768
    against 1.741 pJ at tt), and it ran without them at ss and tt.
23. **Q was cleared too late for a 2 ns reset at ss.** The sleep bench at
    ss and tt counted one bit in blocked_access: after the reset at
    1515 ns, Q15 fell only at 1518.5 ns, after RST_N's release at 1517 ns.
    Cause: the clear ran through three slow stages, ISO from the sleep
    buffer (0.65 ns), ISOB from an inverter in ctl and read_sense's clear
    through two stacked W 0.15 PMOS (0.85 ns alone at ss), so Q fell
    2.1 ns after RST_N on the read bench at ss. Fix: the sleep buffer
    drives ISOB itself, one stage from ISO_REQ with an NMOS of W 1.0,
    ISO's PMOS is W 2.4, and the clear devices of read_sense are W 0.6 and
    0.45. Q then falls 1.56 ns after RST_N at ss (read bench), inside the
    2 ns pulse.
24. **Fault C3 stopped the read bench at ss.** With the write drivers'
    output-latch clear left out, the read at ss, 0.9 V stopped at 6.8 ns
    with "timestep too small", where the sixteen undecided latches resolve
    (item 17), and a stopped run is no catch. At tt, 1.2 V the same copy
    ran and counted 16 uncleared latches. Fix: latch_clear_read, the short
    row that C3 aims at, binds at tt, which the read bench runs for
    read_energy; latch_clear holds the clears at every corner.

* leak_resistor: known-answer record for measure/leak.py (DR-5)
*
* The leak bench's sources, with a resistor from VDD to one bitline standing
* in each copy's cell: ss1 to WBL, ss0 to WBLB, rf1 to BL, rf0 to BLB. The
* stand-in also holds its node q at the stored state. Each copy's per-bit
* current is then vdd / R: not 0 (the bitline's current taken as a credit)
* and not 2 vdd / R (counted once at VDD and again at the bitline).
* Records written from this deck, run in tests/cases with plain ngspice:
*   ngspice -b leak_resistor.sp   (leak_resistor_a.txt, leak_resistor_b.txt)
* a: ss copies 1 G, ref copies 4 G (ratio 4); b: ss 4 G, ref 1 G (ratio 0.25),
* its columns written in the reverse order.
.param vdd=1.32 rss=1g rrf=4g

.subckt ssr WBL WBLB RBL WWL RWL S SB VDD VSS r=1g side=0 hi=1
R1 VDD bl {r}
Rq q VSS {hi ? 1e15 : 1}
Rq2 VDD q {hi ? 1 : 1e15}
* the resistor's far end on WBL (side 0) or WBLB (side 1)
Rsel0 bl WBL {side ? 1e15 : 1m}
Rsel1 bl WBLB {side ? 1m : 1e15}
.ends ssr

.subckt rfr BL BLB WL VDD VSS r=1g side=0 hi=1
R1 VDD bl {r}
Rq q VSS {hi ? 1e15 : 1}
Rq2 VDD q {hi ? 1 : 1e15}
Rsel0 bl BL {side ? 1e15 : 1m}
Rsel1 bl BLB {side ? 1m : 1e15}
.ends rfr

Vdd_ss1 vdd_ss1 0 {vdd}
Vss_ss1 vss_ss1 0 0
Vs_ss1 s_ss1 0 {vdd}
Vsb_ss1 sb_ss1 0 0
Vwwl_ss1 wwl_ss1 0 0
Vrwl_ss1 rwl_ss1 0 0
Vwbl_ss1 wbl_ss1 0 0
Vwblb_ss1 wblb_ss1 0 0
Vrbl_ss1 rbl_ss1 0 0
Xss1 wbl_ss1 wblb_ss1 rbl_ss1 wwl_ss1 rwl_ss1 s_ss1 sb_ss1 vdd_ss1 vss_ss1 ssr r={rss} side=0 hi=1

Vdd_ss0 vdd_ss0 0 {vdd}
Vss_ss0 vss_ss0 0 0
Vs_ss0 s_ss0 0 {vdd}
Vsb_ss0 sb_ss0 0 0
Vwwl_ss0 wwl_ss0 0 0
Vrwl_ss0 rwl_ss0 0 0
Vwbl_ss0 wbl_ss0 0 0
Vwblb_ss0 wblb_ss0 0 0
Vrbl_ss0 rbl_ss0 0 0
Xss0 wbl_ss0 wblb_ss0 rbl_ss0 wwl_ss0 rwl_ss0 s_ss0 sb_ss0 vdd_ss0 vss_ss0 ssr r={rss} side=1 hi=0

Vdd_rf1 vdd_rf1 0 {vdd}
Vss_rf1 vss_rf1 0 0
Vwl_rf1 wl_rf1 0 0
Vbl_rf1 bl_rf1 0 0
Vblb_rf1 blb_rf1 0 0
Xrf1 bl_rf1 blb_rf1 wl_rf1 vdd_rf1 vss_rf1 rfr r={rrf} side=0 hi=1

Vdd_rf0 vdd_rf0 0 {vdd}
Vss_rf0 vss_rf0 0 0
Vwl_rf0 wl_rf0 0 0
Vbl_rf0 bl_rf0 0 0
Vblb_rf0 blb_rf0 0 0
Xrf0 bl_rf0 blb_rf0 wl_rf0 vdd_rf0 vss_rf0 rfr r={rrf} side=1 hi=0

.control
set wr_singlescale
set wr_vecnames
tran 5n 20n 0 5n
wrdata leak_resistor_a.txt v(vdd_ss1) v(xss1.q) v(xss0.q) v(xrf1.q) v(xrf0.q) i(vdd_ss1) i(vss_ss1) i(vs_ss1) i(vsb_ss1) i(vwwl_ss1) i(vrwl_ss1) i(vwbl_ss1) i(vwblb_ss1) i(vrbl_ss1) i(vdd_ss0) i(vss_ss0) i(vs_ss0) i(vsb_ss0) i(vwwl_ss0) i(vrwl_ss0) i(vwbl_ss0) i(vwblb_ss0) i(vrbl_ss0) i(vdd_rf1) i(vss_rf1) i(vwl_rf1) i(vbl_rf1) i(vblb_rf1) i(vdd_rf0) i(vss_rf0) i(vwl_rf0) i(vbl_rf0) i(vblb_rf0)
alterparam rss=4g
alterparam rrf=1g
reset
tran 5n 20n 0 5n
wrdata leak_resistor_b.txt i(vblb_rf0) i(vbl_rf0) i(vwl_rf0) i(vss_rf0) i(vdd_rf0) i(vblb_rf1) i(vbl_rf1) i(vwl_rf1) i(vss_rf1) i(vdd_rf1) i(vrbl_ss0) i(vwblb_ss0) i(vwbl_ss0) i(vrwl_ss0) i(vwwl_ss0) i(vsb_ss0) i(vs_ss0) i(vss_ss0) i(vdd_ss0) i(vrbl_ss1) i(vwblb_ss1) i(vwbl_ss1) i(vrwl_ss1) i(vwwl_ss1) i(vsb_ss1) i(vs_ss1) i(vss_ss1) i(vdd_ss1) v(xrf0.q) v(xrf1.q) v(xss0.q) v(xss1.q) v(vdd_ss1)
.endc
.end

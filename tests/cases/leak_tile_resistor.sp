* leak_tile_resistor: known-answer records for measure/leak.py with the tile
*
* leak_resistor.sp's stand-ins for the four copies, and one for ss_tile: a
* resistor from VDD to WBL0 and one from S to SB, its four storage nodes held
* in the checkerboard. The tile's per-bit current is then
* vdd (1/Rdd + 1/Rs) / 4, and each resistor's far end is printed apart.
* The storage nodes are named as in the extraction (xtile.xc00_q).
* Records written from this deck, run in tests/cases with plain ngspice:
*   ngspice -b leak_tile_resistor.sp   (leak_tile_resistor_a.txt, leak_tile_resistor_b.txt)
* a: tile 2 G from VDD, 8 G from S; b: 8 G from VDD, 1 G from S, its columns
* written in the reverse order. The copies as in leak_resistor.sp.
.param vdd=1.32 rss=1g rrf=4g rtd=2g rts=8g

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

.subckt tlr WBL0 RBL0 WBLB0 WBL1 RBL1 WBLB1 WWL0 RWL0 WWL1 RWL1 S SB VDD VSS rdd=2g rs=8g
R1 VDD WBL0 {rdd}
R2 S SB {rs}
* checkerboard: xc00 and xc11 hold 1
Rq00 VDD xc00_q 1
Rq01 xc01_q VSS 1
Rq10 xc10_q VSS 1
Rq11 VDD xc11_q 1
.ends tlr

Vdd_tile vdd_tile 0 {vdd}
Vss_tile vss_tile 0 0
Vs_tile s_tile 0 {vdd}
Vsb_tile sb_tile 0 0
Vwwl0_tile wwl0_tile 0 0
Vrwl0_tile rwl0_tile 0 0
Vwwl1_tile wwl1_tile 0 0
Vrwl1_tile rwl1_tile 0 0
Vwbl0_tile wbl0_tile 0 0
Vrbl0_tile rbl0_tile 0 0
Vwblb0_tile wblb0_tile 0 0
Vwbl1_tile wbl1_tile 0 0
Vrbl1_tile rbl1_tile 0 0
Vwblb1_tile wblb1_tile 0 0
Xtile wbl0_tile rbl0_tile wblb0_tile wbl1_tile rbl1_tile wblb1_tile wwl0_tile rwl0_tile wwl1_tile rwl1_tile s_tile sb_tile vdd_tile vss_tile tlr rdd={rtd} rs={rts}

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
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 20n 0 5n
wrdata leak_tile_resistor_a.txt v(vdd_ss1) v(xss1.q) v(xss0.q) v(xrf1.q) v(xrf0.q) v(xtile.xc00_q) v(xtile.xc01_q) v(xtile.xc10_q) v(xtile.xc11_q) i(vdd_ss1) i(vss_ss1) i(vs_ss1) i(vsb_ss1) i(vwwl_ss1) i(vrwl_ss1) i(vwbl_ss1) i(vwblb_ss1) i(vrbl_ss1) i(vdd_ss0) i(vss_ss0) i(vs_ss0) i(vsb_ss0) i(vwwl_ss0) i(vrwl_ss0) i(vwbl_ss0) i(vwblb_ss0) i(vrbl_ss0) i(vdd_rf1) i(vss_rf1) i(vwl_rf1) i(vbl_rf1) i(vblb_rf1) i(vdd_rf0) i(vss_rf0) i(vwl_rf0) i(vbl_rf0) i(vblb_rf0) i(vdd_tile) i(vss_tile) i(vs_tile) i(vsb_tile) i(vwwl0_tile) i(vrwl0_tile) i(vwwl1_tile) i(vrwl1_tile) i(vwbl0_tile) i(vrbl0_tile) i(vwblb0_tile) i(vwbl1_tile) i(vrbl1_tile) i(vwblb1_tile)
alterparam rss=4g
alterparam rrf=1g
alterparam rtd=8g
alterparam rts=1g
reset
tran 5n 20n 0 5n
wrdata leak_tile_resistor_b.txt i(vwblb1_tile) i(vrbl1_tile) i(vwbl1_tile) i(vwblb0_tile) i(vrbl0_tile) i(vwbl0_tile) i(vrwl1_tile) i(vwwl1_tile) i(vrwl0_tile) i(vwwl0_tile) i(vsb_tile) i(vs_tile) i(vss_tile) i(vdd_tile) i(vblb_rf0) i(vbl_rf0) i(vwl_rf0) i(vss_rf0) i(vdd_rf0) i(vblb_rf1) i(vbl_rf1) i(vwl_rf1) i(vss_rf1) i(vdd_rf1) i(vrbl_ss0) i(vwblb_ss0) i(vwbl_ss0) i(vrwl_ss0) i(vwwl_ss0) i(vsb_ss0) i(vs_ss0) i(vss_ss0) i(vdd_ss0) i(vrbl_ss1) i(vwblb_ss1) i(vwbl_ss1) i(vrwl_ss1) i(vwwl_ss1) i(vsb_ss1) i(vs_ss1) i(vss_ss1) i(vdd_ss1) v(xtile.xc11_q) v(xtile.xc10_q) v(xtile.xc01_q) v(xtile.xc00_q) v(xrf0.q) v(xrf1.q) v(xss0.q) v(xss1.q) v(vdd_ss1)
.endc
.end

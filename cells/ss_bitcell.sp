* ss_bitcell: the 20T sleepy-stack SRAM bitcell (hand-written SPICE).
* Two ss_half (cross-coupled inverters, each with its write access stack) and
* a 2T read port on its own read bitline. Storage nodes q and qb.
* Write: WBL = D, WBLB = not D, WWL high gives q = D. Read: RBL precharged
* high, RWL high, RBL falls when q = 1.
* Sleep: S = VDD, SB = 0, WWL = RWL = 0, WBL = WBLB = RBL = 0 (parked).
* Junctions: contacted diffusion W x 0.34 um; the read port's inner node is
* W x 0.2 um shared by two devices (area W*0.1u, perimeter W+0.2u each).
.include ss_half.sp
.subckt ss_bitcell WBL WBLB RBL WWL RWL S SB VDD VSS

* half A drives q from qb and writes q from WBL
XA qb q WBL WWL S SB VDD VSS ss_half
* half B drives qb from q and writes qb from WBLB
XB q qb WBLB WWL S SB VDD VSS ss_half

* read port: RBL - XR1 - rn - XR2 - VSS
* RWL device W 0.3: discharges about 40 fF of RBL within the 5 ns high phase at ss
XR1 RBL RWL rn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ps=0.5u ad=0.102p pd=1.28u
* device gated by q: W 0.15, least gate current on a storage node (DR-4)
XR2 rn q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.015p pd=0.35u

.ends ss_bitcell

* ss_bitcell: 20T sleepy-stack bitcell
.include ss_half.sp
.subckt ss_bitcell WBL WBLB RBL WWL RWL S SB VDD VSS

* half A: q from qb, written from WBL
XA qb q WBL WWL S SB VDD VSS ss_half
* half B: qb from q, written from WBLB
XB q qb WBLB WWL S SB VDD VSS ss_half

* read port, RBL falls when q = 1
* W 0.3: discharges 40 fF of RBL in the 5 ns high phase at ss
XR1 RBL RWL rn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ps=0.5u ad=0.102p pd=1.28u
* W 0.15: least gate current on q (DR-4)
XR2 rn q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.015p pd=0.35u

.ends ss_bitcell

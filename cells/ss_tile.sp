* ss_tile: 2 x 2 tile of ss_bitcell, the leaf cell of the array
.include ss_bitcell.sp
.subckt ss_tile WBL0 RBL0 WBLB0 WBL1 RBL1 WBLB1 WWL0 RWL0 WWL1 RWL1 S SB VDD VSS

* drawn as WBL0 RBL0 WBLB0 | WBLB1 RBL1 WBL1 (DR-7)
XC00 WBL0 WBLB0 RBL0 WWL0 RWL0 S SB VDD VSS ss_bitcell
XC01 WBL1 WBLB1 RBL1 WWL0 RWL0 S SB VDD VSS ss_bitcell
XC10 WBL0 WBLB0 RBL0 WWL1 RWL1 S SB VDD VSS ss_bitcell
XC11 WBL1 WBLB1 RBL1 WWL1 RWL1 S SB VDD VSS ss_bitcell
.ends ss_tile

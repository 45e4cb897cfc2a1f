* ss_tile: 2 x 2 tile of ss_bitcell, the leaf cell of the array (hand-written
* SPICE). Cell (r, c) sits on WWLr/RWLr and WBLc/RBLc/WBLBc. The drawn tile
* (layout/ss_tile.py) mirrors the cells in x and y: the tracks run WBL0 RBL0
* WBLB0 | WBLB1 RBL1 WBL1, so every read bitline lies between its own write
* bitlines (DR-7). Wire loads come from the tile's extraction.
.include ss_bitcell.sp
.subckt ss_tile WBL0 RBL0 WBLB0 WBL1 RBL1 WBLB1 WWL0 RWL0 WWL1 RWL1 S SB VDD VSS

XC00 WBL0 WBLB0 RBL0 WWL0 RWL0 S SB VDD VSS ss_bitcell
XC01 WBL1 WBLB1 RBL1 WWL0 RWL0 S SB VDD VSS ss_bitcell
XC10 WBL0 WBLB0 RBL0 WWL1 RWL1 S SB VDD VSS ss_bitcell
XC11 WBL1 WBLB1 RBL1 WWL1 RWL1 S SB VDD VSS ss_bitcell
.ends ss_tile

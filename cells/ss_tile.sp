* ss_tile: 2 x 2 tile of ss_bitcell, the leaf cell of the array (hand-written
* SPICE). Cell (r, c) sits on WWLr/RWLr and WBLc/RBLc/WBLBc; in the layout to
* come the cells are mirrored in x and y and share rails, wells and ties.
* Each column runs its tracks WBL, RBL, WBLB, so every read bitline lies
* between its own write bitlines (DR-7); WBLB0 neighbours WBL1.
* Estimated wire loads of the tile's own segments (first-guess cell pitch
* 5 um along a wordline by 7 um along a bitline), kit capacitor cparasitic so
* they follow the cap corner: 0.2 fF/um to ground, 0.05 fF/um to each
* neighbouring wire. They go when the tile is drawn and extracted.
.include ss_bitcell.sp
.subckt ss_tile WBL0 RBL0 WBLB0 WBL1 RBL1 WBLB1 WWL0 RWL0 WWL1 RWL1 S SB VDD VSS

XC00 WBL0 WBLB0 RBL0 WWL0 RWL0 S SB VDD VSS ss_bitcell
XC01 WBL1 WBLB1 RBL1 WWL0 RWL0 S SB VDD VSS ss_bitcell
XC10 WBL0 WBLB0 RBL0 WWL1 RWL1 S SB VDD VSS ss_bitcell
XC11 WBL1 WBLB1 RBL1 WWL1 RWL1 S SB VDD VSS ss_bitcell

* bitlines, 2 x 7 um each: 14 um x 0.2 fF/um = 2.8 fF to ground
XCwbl0 WBL0 VSS cparasitic c=2.8f
XCrbl0 RBL0 VSS cparasitic c=2.8f
XCwblb0 WBLB0 VSS cparasitic c=2.8f
XCwbl1 WBL1 VSS cparasitic c=2.8f
XCrbl1 RBL1 VSS cparasitic c=2.8f
XCwblb1 WBLB1 VSS cparasitic c=2.8f
* coupling along 14 um at 0.05 fF/um = 0.7 fF: each RBL to its own WBL and WBLB
XCc0a RBL0 WBL0 cparasitic c=0.7f
XCc0b RBL0 WBLB0 cparasitic c=0.7f
XCc1a RBL1 WBL1 cparasitic c=0.7f
XCc1b RBL1 WBLB1 cparasitic c=0.7f
* WBLB0 runs beside WBL1 across the column boundary
XCc01 WBLB0 WBL1 cparasitic c=0.7f

* wordlines, S and SB, 2 x 5 um each: 10 um x 0.2 fF/um = 2 fF to ground
XCwwl0 WWL0 VSS cparasitic c=2f
XCrwl0 RWL0 VSS cparasitic c=2f
XCwwl1 WWL1 VSS cparasitic c=2f
XCrwl1 RWL1 VSS cparasitic c=2f
XCs S VSS cparasitic c=2f
XCsb SB VSS cparasitic c=2f

.ends ss_tile

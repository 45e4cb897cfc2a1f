* ref_6t: minimum-size 6T SRAM cell of the same sg13_lv devices (hand-written
* SPICE), the leakage reference of the sleepy-stack cell only (leak bench).
* Every device W 0.15 um, L 0.13 um; every diffusion is contacted, W x 0.34 um
* (area 0.051 um2, perimeter 0.98 um), the same junction rule as ss_bitcell.
* Sleep bias as for ss_bitcell: WL = 0, BL = BLB = 0.
.subckt ref_6t BL BLB WL VDD VSS

* pull-ups: minimum size, the reference's devices
XP1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
XP2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
* pull-downs: minimum size
XN1 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
XN2 qb q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
* access devices: minimum size
XA1 q WL BL VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
XA2 qb WL BLB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u

* storage-node wire, about 1 um of Metal1 each, as in ss_bitcell
XCq q VSS cparasitic c=0.2f
XCqb qb VSS cparasitic c=0.2f

.ends ref_6t

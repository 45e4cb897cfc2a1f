* ref_6t: minimum 6T cell, the leakage reference of the leak bench
.subckt ref_6t BL BLB WL VDD VSS

* pull-ups
XP1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
XP2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
* pull-downs
XN1 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
XN2 qb q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
* access devices
XA1 q WL BL VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u
XA2 qb WL BLB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.051p pd=0.98u

* storage-node wire, about 1 um of Metal1
XCq q VSS cparasitic c=0.2f
XCqb qb VSS cparasitic c=0.2f

.ends ref_6t

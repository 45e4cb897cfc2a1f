* ss_half: one half of the sleepy-stack bitcell
.subckt ss_half IN OUT BL WWL S SB VDD VSS

* pull-up stack
* inner nodes pu, pd, ax: a third of W x 0.2 um each
* minimum: the long pair sets the current
XP1 pu IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.01p pd=0.2333u
* L 1 um: a longer sg13_lv PMOS leaks less (DR-10)
XP2 OUT IN pu VDD sg13_lv_pmos w=0.15u l=1u as=0.01p ps=0.2333u ad=0.051p pd=0.98u
* sleep PMOS, long like XP2
XP3 OUT S pu VDD sg13_lv_pmos w=0.15u l=1u as=0.01p ps=0.2333u ad=0.051p pd=0.98u

* pull-down stack
* L 0.13 um: highest threshold of the kit's NMOS (DR-9); W 0.15 for gate current (DR-4)
XN1 OUT IN pd VSS sg13_lv_nmos w=0.15u l=0.13u as=0.01p ps=0.2333u ad=0.051p pd=0.98u
* sleep NMOS, minimum L: a longer one leaks more (DR-9)
XN2 OUT SB pd VSS sg13_lv_nmos w=0.15u l=0.13u as=0.01p ps=0.2333u ad=0.051p pd=0.98u
* minimum: least gate area on the storage node
XN3 pd IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.01p pd=0.2333u

* write access stack
* W 0.3: about twice the pull-up stack's drive, for writes at sf
XA1 OUT WWL ax VSS sg13_lv_nmos w=0.3u l=0.13u as=0.02p ps=0.3333u ad=0.102p pd=1.28u
* sleep NMOS, as XA1
XA2 OUT SB ax VSS sg13_lv_nmos w=0.3u l=0.13u as=0.02p ps=0.3333u ad=0.102p pd=1.28u
XA3 ax WWL BL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ps=1.28u ad=0.02p pd=0.3333u

.ends ss_half

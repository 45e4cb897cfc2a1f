* ss_half: one half of the sleepy-stack bitcell (hand-written SPICE).
* An inverter IN -> OUT whose pull-up and pull-down are sleepy stacks, and the
* write access stack OUT -- BL. In every stack the sleep device sits across
* the cell-side device (DR-11): a paralleled pair costs least where the device
* takes the full drain voltage. Sleep: S = VDD, SB = 0, WWL = 0, BL = 0.
* Internal nodes: pu (pull-up stack), pd (pull-down stack), ax (access stack).
* Junctions: a contacted diffusion (VDD, VSS, OUT, BL) is W x 0.34 um; the
* uncontacted node inside a stack is W x 0.2 um in all, here shared by three
* devices, so each takes a third (area W*0.2u/3, perimeter 2*(W+0.2u)/3).
.subckt ss_half IN OUT BL WWL S SB VDD VSS

* pull-up stack: VDD - XP1 - pu - (XP2 || XP3) - OUT
* rail-side PMOS: minimum size; the long pair above it sets the stack's current
XP1 pu IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.01p pd=0.2333u
* cell-side PMOS: L 1 um, a longer sg13_lv PMOS leaks less (DR-10); least W for gate current
XP2 OUT IN pu VDD sg13_lv_pmos w=0.15u l=1u as=0.01p ps=0.2333u ad=0.051p pd=0.98u
* sleep PMOS across XP2, gate S: off in sleep; long like its partner
XP3 OUT S pu VDD sg13_lv_pmos w=0.15u l=1u as=0.01p ps=0.2333u ad=0.051p pd=0.98u

* pull-down stack: OUT - (XN1 || XN2) - pd - XN3 - VSS
* cell-side NMOS: L 0.13 um, the kit's highest-threshold NMOS (DR-9); W 0.15, least gate current (DR-4)
XN1 OUT IN pd VSS sg13_lv_nmos w=0.15u l=0.13u as=0.01p ps=0.2333u ad=0.051p pd=0.98u
* sleep NMOS across XN1, gate SB: off in sleep; minimum length, a longer one leaks more (DR-9)
XN2 OUT SB pd VSS sg13_lv_nmos w=0.15u l=0.13u as=0.01p ps=0.2333u ad=0.051p pd=0.98u
* rail-side NMOS: minimum size, least gate area on the storage node it is gated by
XN3 pd IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.01p pd=0.2333u

* write access stack: OUT - (XA1 || XA2) - ax - XA3 - BL
* W 0.3: about twice the pull-up stack's drive for writes at sf; gates low in sleep
* cell-side access NMOS, gate WWL
XA1 OUT WWL ax VSS sg13_lv_nmos w=0.3u l=0.13u as=0.02p ps=0.3333u ad=0.102p pd=1.28u
* sleep NMOS across XA1, gate SB: off in sleep; same size as its partner
XA2 OUT SB ax VSS sg13_lv_nmos w=0.3u l=0.13u as=0.02p ps=0.3333u ad=0.102p pd=1.28u
* bitline-side access NMOS, gate WWL
XA3 ax WWL BL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ps=1.28u ad=0.02p pd=0.3333u

.ends ss_half

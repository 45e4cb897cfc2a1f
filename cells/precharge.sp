* precharge: read-bitline precharge and park device of one column of the
* sram16x16 macro. Hand-written SPICE, sg13_lv only.
* PCH_N low (CLK low phase, awake): the PMOS brings RBL (16 read ports plus
* 112 um of wire and its coupling, about 40 fF) to VDD.
* PARK high (sleep, driven by ctl's PRK): PCH_N is high and the NMOS holds RBL
* at 0, so the read ports carry no leakage.
* Junctions: contacted diffusion W x 0.34 um.
.subckt precharge PCH_N PARK RBL VDD VSS
* precharge PMOS W 0.6: charges 40 fF from 0 to 0.9*VDD in about 1 ns at
* ss 0.9 V -20 C, well inside the 5 ns low phase; no wider, since it leaks
* into the parked RBL in sleep
XMP1 RBL PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* park NMOS W 0.15 (minimum): discharges 40 fF within a few ns; sleep comes a
* full cycle after PARK. Off while awake, its leakage is held by the keeper
XMN1 RBL PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends precharge

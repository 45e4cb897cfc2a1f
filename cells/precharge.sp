* precharge: read-bitline precharge and park of one column
.subckt precharge PCH_N PARK RBL VDD VSS
* W 0.6: 40 fF to 0.9*VDD in about 1 ns at ss; no wider, it leaks into the parked RBL
XMP1 RBL PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* park: minimum, S rises a full cycle after PARK
XMN1 RBL PARK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends precharge

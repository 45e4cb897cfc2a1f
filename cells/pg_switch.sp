* pg_switch: two-step header from VDD to the periphery's supply VDDP
.subckt pg_switch PG_N VDD VDDP VSS

* first step, W 24
* Carries the wake's charge of VDDP alone, so its width sets the in-rush.
* Junctions as the kit's wrapper gives them for even fingers.
XMP1 VDDP PG_N VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* second step after four inverters
* Both steps on carry a write's mean current with under 5 % drop at ss,
* 0.9 V; W 36 and not wider, because its off current is the periphery's
* floor once the header can be switched off.
XMN2 h1 PG_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 h1 PG_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN3 h2 h1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 h2 h1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 h3 h2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP4 h3 h2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 pg2 h3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5 pg2 h3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP6 VDDP pg2 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u

* decoupling, 0.70 pF of MIM
* The value the header was first tried with, not sized from a write's
* charge; VDDP dips 3.4 % at ss and 4.9 % at tt in the read of all ones.
* MIM and not MOS gates, which leak.
XC1 VDDP VSS cap_cmim w=21.6u l=21.6u
.ends pg_switch

* wl_driver: wordline driver of one row of the sram16x16 macro.
* Hand-written SPICE, sg13_lv only.
*   WWL = ROW & WEN   (NAND2 + inverter)
*   RWL = ROW & REN   (NAND2 + inverter)
* WWL load: 16 cells x 4 access NMOS gates (W 0.3, L 0.13) plus 80 um of wire
* with its neighbours, about 50 fF. RWL load: 16 read-port gates (W 0.3,
* L 0.13) plus 80 um of wire, about 30 fF.
* Junctions: contacted diffusion W x 0.34 um; diffusion shared inside a stack
* W x 0.2 um, half to each device (area W*0.1u, perimeter W+0.2u each).
.subckt wl_driver ROW WEN REN WWL RWL VDD VSS

* ---- write wordline -----------------------------------------------------------
* NAND2(ROW, WEN): ROW arrives last (one NOR3 after ENB), next to the output;
* drives the WWL inverter (2.4 um of gate); NMOS W 0.6 stacked, PMOS W 0.45
XMN1 wwn ROW wm VSS sg13_lv_nmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN2 wm WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP1 wwn ROW VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMP2 wwn WEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* WWL inverter: PMOS W 1.6 raises 50 fF in about 0.3 ns at ss 0.9 V; NMOS
* W 0.8 closes the write at the falling edge. No larger: the off PMOS leaks
* in sleep (WWL held low)
XMN3 WWL wwn VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP3 WWL wwn VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* ---- read wordline ------------------------------------------------------------
* NAND2(ROW, REN): on the read access path, NMOS W 0.9 stacked, PMOS W 0.45;
* drives the RWL inverter (2.4 um of gate)
XMN4 rwn ROW rm VSS sg13_lv_nmos w=0.9u l=0.13u as=0.09p ad=0.306p ps=1.1u pd=2.48u
XMN5 rm REN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.09p ps=2.48u pd=1.1u
XMP4 rwn ROW VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMP5 rwn REN VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* RWL inverter: PMOS W 1.6 raises 30 fF fast (the read access path); NMOS
* W 0.8
XMN6 RWL rwn VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP6 RWL rwn VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends wl_driver

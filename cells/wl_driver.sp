* wl_driver: write and read wordline driver of one row
.subckt wl_driver ROW WEN REN WWL RWL VDD VSS

* write wordline, WWL = ROW & WEN
* ROW arrives last, next to the output
XMN1 wwn ROW wm VSS sg13_lv_nmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN2 wm WEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP1 wwn ROW VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMP2 wwn WEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* PMOS W 1.6: 50 fF in about 0.3 ns at ss; no wider, it leaks in sleep
XMN3 WWL wwn VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP3 WWL wwn VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* read wordline, RWL = ROW & REN
* NMOS W 0.9 stacked for the read access path
XMN4 rwn ROW rm VSS sg13_lv_nmos w=0.9u l=0.13u as=0.09p ad=0.306p ps=1.1u pd=2.48u
XMN5 rm REN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.09p ps=2.48u pd=1.1u
XMP4 rwn ROW VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMP5 rwn REN VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* PMOS W 1.6: 30 fF on the read access path
XMN6 RWL rwn VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP6 RWL rwn VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
.ends wl_driver

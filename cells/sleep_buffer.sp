* sleep_buffer: always-on drivers of the sleep gates, ISO and the header
.subckt sleep_buffer S_REQ ISO_REQ PG_REQ S SB ISO ISOB PG_N VDD VSS
* input gate
XMN1 n1 S_REQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 n1 S_REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* second stage, 15 um of gate
XMN2 n2 n1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 n2 n1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* third S stage, 12 um of gate
XMN3 n3 n2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 n3 n2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* S driver, about 0.9 pF
* Both edges settle in about 2 ns at ss 0.9 V -20 C (2.41 ns with wcs wire,
* crossings X1). The off NMOS leaks in sleep, so it is no wider than that needs.
* NMOS W 4 for wake; PMOS W 12, on in sleep, for sleep entry
XMN4 S n3 VSS VSS sg13_lv_nmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP4 S n3 VDD VDD sg13_lv_pmos w=12.0u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* SB driver, about 0.8 pF
* PMOS W 8 for wake, off and leaking in sleep; NMOS W 4, on in sleep
XMN5 SB n2 VSS VSS sg13_lv_nmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5 SB n2 VDD VDD sg13_lv_pmos w=8.0u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ISO, about 80 fF
* 16 write drivers, ctl and 200 um of wire. High from every reset, so the
* periphery's latches power up cleared. PMOS W 2.4 for a fast rise at a
* reset; NMOS W 0.6, off while ISO is high
XMN6 i1 ISO_REQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 i1 ISO_REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN7 ISO i1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP7 ISO i1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* ISOB, about 50 fF, one stage from ISO_REQ
* 16 read senses, ctl and 200 um of wire. Its fall starts every clear, so
* NMOS W 1.0 clears Q inside a 2 ns reset pulse at ss; PMOS W 0.6, off
* while ISO is high
XMN10 ISOB ISO_REQ VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP10 ISOB ISO_REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* PG_N, the header's first step and its delay chain, about 40 fF
XMN8 g1 PG_REQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP8 g1 PG_REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN9 PG_N g1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP9 PG_N g1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends sleep_buffer

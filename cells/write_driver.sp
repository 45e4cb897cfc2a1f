* write_driver: write data latches and bitline drivers of one column
.subckt write_driver D CKI CKIB WEN WENB PARK ISO WBL WBLB VDD VSS

* d input and hold delay
* Delay D by four inverters, because CKIB, which shuts l1's NMOS side, falls
* late at fs and a D that rises 0.3 ns after the edge must not pass; two were too few.
XMN1 d1 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1 d1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 d2 d1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN17 d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP17 d3 d2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN18 d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP18 d4 d3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* l1: clocked inverter d4 -> A, on while CKI is low
XMP3 l1 d4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP4 A CKI l1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN3 A CKIB l2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN4 l2 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
* B = D, 1.35 um of gate
XMN5 B A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 B A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* feedback NOR(B, ISO), on while CKI is high
* ISO clears the latch to A = 0, ctl keeps it closed meanwhile
XMP19 l9 ISO VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP6 l3 B l9 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMP7 A CKIB l3 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN6 A CKI l4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN7 l4 B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMN19 l4 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* l2: clocked inverter B -> M, on while WEN is high
XMP8 l5 B VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.09p ps=2.48u pd=1.1u
XMP9 M WENB l5 VDD sg13_lv_pmos w=0.9u l=0.13u as=0.09p ad=0.306p ps=1.1u pd=2.48u
XMN8 M WEN l6 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.045p ad=0.153p ps=0.65u pd=1.58u
XMN9 l6 B VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.045p ps=1.58u pd=0.65u
* M2 = !M
XMN10 M2 M VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP10 M2 M VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* feedback NOR(M2, ISO), on while WEN is low
* ISO clears the closed latch to M = 0, so it powers up decided
XMP20 l10 ISO VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP11 l7 M2 l10 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMP12 M WEN l7 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN11 M WENB l8 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN12 l8 M2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMN20 l8 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* bitline drivers, WBL = NOR(M, PARK), WBLB = NOR(M2, PARK)
* PARK is ctl's PRK, high while ISO is
* data NMOS W 0.6: holds the low bitline against the flipping cell, 40 fF in
* 0.3 ns at ss; PMOS stack W 1.0, no wider, it leaks in sleep
XMP13 wb1 PARK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.1p ps=2.68u pd=1.2u
XMP14 WBL M wb1 VDD sg13_lv_pmos w=1.0u l=0.13u as=0.1p ad=0.34p ps=1.2u pd=2.68u
XMN13 WBL M VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN14 WBL PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP15 wb2 PARK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.1p ps=2.68u pd=1.2u
XMP16 WBLB M2 wb2 VDD sg13_lv_pmos w=1.0u l=0.13u as=0.1p ad=0.34p ps=1.2u pd=2.68u
XMN15 WBLB M2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN16 WBLB PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends write_driver

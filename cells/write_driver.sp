* write_driver: write data latches and bitline drivers of one column of the
* sram16x16 macro. Hand-written SPICE, sg13_lv only.
*   L1: clocked-inverter latch on D, transparent while CLK (ctl's CKI) is low,
*       closing at the rising edge.
*   L2: clocked-inverter latch on L1, transparent while WEN is high (a write's
*       high phase), holding otherwise.
*   WBL = NOR(M, PARK) = L2, WBLB = NOR(M2, PARK) = !L2: the write bitlines
*       change only early in a write's high phase and stay put through the
*       falling edge until the next write (DR-3); both are 0 while PARK = 1.
* CKI (ctl) falls only after WEN has fallen, so L1 reopens on new data only
* when L2 is already shut.
* Bitline load: 16 access junctions plus 112 um of wire, about 30 to 40 fF.
* Junctions: contacted diffusion W x 0.34 um; diffusion shared inside a stack
* W x 0.2 um, half to each device (area W*0.1u, perimeter W+0.2u each).
.subckt write_driver D CLK WEN PARK WBL WBLB VDD VSS

* ---- clock input gate and phases ---------------------------------------------
XMN1 CKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP1 CKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 CKT CKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 CKT CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- D input gate and hold delay ---------------------------------------------
* four minimum inverters: D's path must outlast CKI's (two stages in ctl, the
* wire, two here), so D changed 0.3 ns after the edge is not taken
XMN3 d1 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 d1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN4 d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP4 d2 d1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN5 d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP5 d3 d2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP6 d4 d3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- L1: clocked inverter d4 -> A, on while CLK is low ---------------------------
XMP7 l1 d4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP8 A CKT l1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN7 A CKB l2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN8 l2 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
* forward inverter A -> B (B = D); B drives L2's input (1.35 um of gate)
XMN9 B A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP9 B A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* feedback clocked inverter B -> A, on while CLK is high (minimum)
XMP10 l3 B VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP11 A CKB l3 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN10 A CKT l4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN11 l4 B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* ---- WEN input gate -------------------------------------------------------------
* WEN itself drives L2's NMOS enable (so L2 opens with WEN's first rise);
* WENB drives the PMOS enable
XMN12 WENB WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP12 WENB WEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- L2: clocked inverter B -> M, on while WEN is high ---------------------------
* drives the WBL NOR2 and the M2 inverter (2.4 um of gate): NMOS W 0.45,
* PMOS W 0.9, stacked
XMP13 l5 B VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.09p ps=2.48u pd=1.1u
XMP14 M WENB l5 VDD sg13_lv_pmos w=0.9u l=0.13u as=0.09p ad=0.306p ps=1.1u pd=2.48u
XMN13 M WEN l6 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.045p ad=0.153p ps=0.65u pd=1.58u
XMN14 l6 B VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.045p ps=1.58u pd=0.65u
* M2 = !M: drives the WBLB NOR2 and the feedback
XMN15 M2 M VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP15 M2 M VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* feedback clocked inverter M2 -> M, on while WEN is low (minimum)
XMP16 l7 M2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP17 M WEN l7 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN16 M WENB l8 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN17 l8 M2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* ---- bitline drivers: WBL = NOR(M, PARK), WBLB = NOR(M2, PARK) -------------------
* The NMOS on M (M2), W 0.6, holds the low bitline near 0 V while it sinks the
* flipping cell's access current, and discharges 40 fF in about 0.3 ns at ss.
* PMOS stack W 1.0 each (PARK at the rail, data next to the output): the high
* bitline only helps the flip; no wider, as the off stack leaks in sleep.
* PARK NMOS W 0.3: holds the bitline at 0 in sleep.
XMP18 wb1 PARK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.1p ps=2.68u pd=1.2u
XMP19 WBL M wb1 VDD sg13_lv_pmos w=1.0u l=0.13u as=0.1p ad=0.34p ps=1.2u pd=2.68u
XMN18 WBL M VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN19 WBL PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP20 wb2 PARK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.1p ps=2.68u pd=1.2u
XMP21 WBLB M2 wb2 VDD sg13_lv_pmos w=1.0u l=0.13u as=0.1p ad=0.34p ps=1.2u pd=2.68u
XMN20 WBLB M2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN21 WBLB PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends write_driver

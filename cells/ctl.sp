* ctl: control block of the sram16x16 macro. Hand-written SPICE, sg13_lv only.
*
* Input latches on CE, WE, A0..A3 and ACC_EN (CEL, WEL, AL0..3, ACCL), each a
* clocked-inverter latch, transparent while CLK is low and closing at CLK's
* rising edge. The latch enable is OPEN = !CLK & ENB: after a falling edge the
* latches open only once ENB is back high, so a new address can never reach
* the row decoder while a row is still enabled (no glitch on another row).
* Every data input passes two inverters (ACC_EN six) before its latch, so an
* input changed 0.3 ns after the rising edge (ACC_EN 0.1 ns) is not taken.
*
*   GO    = CLK & CEL & ACCL       high phase of a legal access
*   ENB   = !GO                    to the 16 NOR3s of row_dec (one NAND2 on CLK
*                                  and CA = CEL & ACCL)
*   WEN   = GO & WEL               to 16 wl_driver NAND2s and 16 write drivers
*   REN   = GO & !WEL              to 16 wl_driver NAND2s and 16 read_sense
*                                  (NAND3 and driver: two stages from CLK, like
*                                  the rows)
*   PCH_N = CLK | PARK | REN_d     precharge off; REN_d is REN through five
*                                  inverters, so PCH_N falls five gate delays
*                                  after the read latches (shut one inverter
*                                  after REN) have closed
*   CKI   = CLK | WEN              write-driver data latches; reopens only after
*                                  WEN has fallen, so new data never reaches the
*                                  bitlines before the write wordline closes
*   PRK   = PARK                   buffered, to 16 precharges and 16 write drivers
*
* Junctions: contacted diffusion W x 0.34 um; diffusion shared inside a stack
* W x 0.2 um, half to each device (area W*0.1u, perimeter W+0.2u each).
.subckt ctl CLK CE WE A0 A1 A2 A3 ACC_EN PARK AL0 AL1 AL2 AL3 ENB WEN WENB REN PCH_N CKI CKIB PRK VDD VSS

* ---- clock input gates ------------------------------------------------------
* CLK enters four gates: this inverter, and the ENB NAND2 and the WEN and REN
* NAND3s below (the read and write paths start at the pin). CLKB drives the latch-enable NAND2, the
* PCH_N NAND3 (its PMOS W 3.0) and the CKI NAND2, about 10 fF
XMN1 CLKB CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 CLKB CLK VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- latch enable: OPENB = NAND(CLKB, ENB), OPEN = !OPENB ---------------------
* NAND2: drives 7 input-PMOS enables (W 0.6), 7 feedback NMOS enables and OPEN
* inverter; ENB device next to the output, it arrives last (falling edge)
XMN3 OPENB ENB o1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN4 o1 CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP3 OPENB ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* CLKB PMOS closes the latches at the rising edge: the hold path, made strong
XMP4 OPENB CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* OPEN: drives 7 input-NMOS enables (W 0.3) and 7 feedback PMOS enables, 5 fF
XMN5 OPEN OPENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5 OPEN OPENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ---- input latch CE -> CEL -------------------------------------------------
* two minimum inverters: the input gate, and delay for the 0.3 ns hold
XMN10 ce1 CE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP10 ce1 CE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN11 ce2 ce1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP11 ce2 ce1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clocked inverter, on while OPEN: drives the latch node (3 gates, 1.5 fF)
XMP12 ce3 ce2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP13 cex OPENB ce3 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN12 cex OPEN ce4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN13 ce4 ce2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
* forward inverter: CEL, to the CA NAND2 and the feedback (minimum)
XMN14 CEL cex VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP14 CEL cex VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* feedback clocked inverter, on while the latch holds: minimum, never fights
XMP15 ce5 CEL VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP16 cex OPEN ce5 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN15 cex OPENB ce6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN16 ce6 CEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* ---- input latch WE -> WEL (WELB is the latch node) -------------------------
XMN20 we1 WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP20 we1 WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN21 we2 we1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP21 we2 we1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clocked inverter: latch node WELB also drives the REN NAND3 (1.5 um)
XMP22 we3 we2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP23 WELB OPENB we3 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN22 WELB OPEN we4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN23 we4 we2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
* forward inverter: WEL to the WEN NAND3 and the feedback
XMN24 WEL WELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP24 WEL WELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* feedback clocked inverter (minimum)
XMP25 we5 WEL VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP26 WELB OPEN we5 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN25 WELB OPENB we6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN26 we6 WEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* ---- input latch ACC_EN -> ACCL ---------------------------------------------
* six minimum inverters: input gate plus delay, so ACC_EN changing 0.1 ns
* after the rising edge (the sequencer's flop) is not taken; ACC_EN is set a
* whole cycle ahead, so its set-up has room for them
XMN30 ac1 ACC_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP30 ac1 ACC_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN31 ac2 ac1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP31 ac2 ac1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN32 ac3 ac2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP32 ac3 ac2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN33 ac4 ac3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP33 ac4 ac3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN34 ac5 ac4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP34 ac5 ac4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN35 ac6 ac5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP35 ac6 ac5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clocked inverter
XMP36 ac7 ac6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP37 acx OPENB ac7 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN36 acx OPEN ac8 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN37 ac8 ac6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
* forward inverter: ACCL to the CA NAND2 and the feedback
XMN38 ACCL acx VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP38 ACCL acx VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* feedback clocked inverter (minimum)
XMP39 ac9 ACCL VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP40 acx OPEN ac9 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN39 acx OPENB ac10 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN40 ac10 ACCL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* ---- input latches A0..A3 -> AL0..AL3 (same cell four times) -----------------
* each: two minimum inverters (input gate, hold delay), clocked inverter,
* forward and feedback inverters (minimum), and an output inverter W 0.3/0.6
* that drives AL over about 30 um of wire to row_dec's input inverter (5 fF)
* A0
XMN50 a01 A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP50 a01 A0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN51 a02 a01 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP51 a02 a01 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP52 a03 a02 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP53 a0x OPENB a03 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN52 a0x OPEN a04 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN53 a04 a02 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMN54 a0y a0x VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP54 a0y a0x VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP55 a05 a0y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP56 a0x OPEN a05 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN55 a0x OPENB a06 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN56 a06 a0y VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMN57 AL0 a0x VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP57 AL0 a0x VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* A1
XMN60 a11 A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP60 a11 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN61 a12 a11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP61 a12 a11 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP62 a13 a12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP63 a1x OPENB a13 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN62 a1x OPEN a14 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN63 a14 a12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMN64 a1y a1x VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP64 a1y a1x VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP65 a15 a1y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP66 a1x OPEN a15 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN65 a1x OPENB a16 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN66 a16 a1y VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMN67 AL1 a1x VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP67 AL1 a1x VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* A2
XMN70 a21 A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP70 a21 A2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN71 a22 a21 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP71 a22 a21 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP72 a23 a22 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP73 a2x OPENB a23 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN72 a2x OPEN a24 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN73 a24 a22 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMN74 a2y a2x VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP74 a2y a2x VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP75 a25 a2y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP76 a2x OPEN a25 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN75 a2x OPENB a26 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN76 a26 a2y VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMN77 AL2 a2x VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP77 AL2 a2x VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* A3
XMN80 a31 A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP80 a31 A3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN81 a32 a31 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP81 a32 a31 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP82 a33 a32 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP83 a3x OPENB a33 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN82 a3x OPEN a34 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN83 a34 a32 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMN84 a3y a3x VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP84 a3y a3x VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP85 a35 a3y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP86 a3x OPEN a35 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN85 a3x OPENB a36 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN86 a36 a3y VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMN87 AL3 a3x VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP87 AL3 a3x VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- CA = CEL & ACCL (settled in the low phase, while the latches are open) --
XMN130 can CEL c1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN131 c1 ACCL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP130 can CEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP131 can ACCL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* CA drives the ENB NAND2 and the WEN and REN NAND3s (6 um of gate)
XMN132 CA can VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP132 CA can VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ---- ENB = NAND2(CLK, CA) = !GO ---------------------------------------------------
* CLK straight from the pin: the rows start one stage after the edge. ENB
* drives 16 NOR3 inputs (1.5 um of gate each), the latch-enable NAND2 and 112 um
* of wire, about 70 fF. NMOS W 2.0 stacked (as one W 1.0): its fall starts the
* rows; CLK next to the output (it arrives last). The CLK PMOS (W 1.5) raises
* ENB at the falling edge, which disables the rows before the latches reopen.
XMN90 ENB CLK g1 VSS sg13_lv_nmos w=2.0u l=0.13u as=0.2p ad=0.68p ps=2.2u pd=4.68u
XMN91 g1 CA VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.2p ps=4.68u pd=2.2u
XMP90 ENB CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP91 ENB CA VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ---- WEN = CLK & CA & WEL ---------------------------------------------------------
* NAND3 (CLK next to the output) then the driver: two stages from the pin,
* like the rows (ENB, NOR3). NMOS W 1.2 stacked; drives the WEN driver
* (6.5 um); the CLK PMOS (W 1.0) ends the write at the falling edge
XMN92 wn CLK w1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN93 w1 CA w2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMN94 w2 WEL VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP92 wn CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP93 wn CA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP94 wn WEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* WEN driver: 16 wl_driver NAND2s, 16 write drivers and about 190 um of wire,
* about 110 fF; NMOS W 2.0 for the fall, which closes the write wordlines
XMN95 WEN wn VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP95 WEN wn VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* ---- REN = CLK & CA & !WEL (same as WEN, on WELB) ---------------------------------
XMN96 rn CLK r1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN97 r1 CA r2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMN98 r2 WELB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP96 rn CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP97 rn CA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP98 rn WELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* REN driver: 16 wl_driver NAND2s, 16 read_sense inputs and about 190 um of
* wire, about 120 fF (the read path); NMOS W 2.0 for the fall, which closes
* the read latches and then lets the precharge start
XMN99 REN rn VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP99 REN rn VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* ---- PCH_N = NAND3(CLKB, PARKB, RENDB) -----------------------------------------
* REN through five minimum inverters: read_sense shuts its latch one
* inverter after REN falls, PCH_N falls six stages after REN
XMN110 rd1 REN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP110 rd1 REN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN111 rd2 rd1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP111 rd2 rd1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN108 rd3 rd2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP108 rd3 rd2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN109 rd4 rd3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP109 rd4 rd3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN112 RENDB rd4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP112 RENDB rd4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PARK input gate
XMN113 PARKB PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP113 PARKB PARK VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* NAND3 driving PCH_N: 16 precharge PMOS gates (W 0.6) and 80 um of wire,
* about 40 fF. The CLKB PMOS (W 3.0) raises PCH_N at the rising edge, two
* stages after CLK, against the read wordline's four. NMOS stack W 1.2: the
* fall is meant to be late; CLKB next to the output (last for a non-read)
XMN114 PCH_N CLKB p1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN115 p1 RENDB p2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMN116 p2 PARKB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP114 PCH_N CLKB VDD VDD sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* the RENDB and PARKB PMOS only hold PCH_N high (already high when they act)
XMP115 PCH_N RENDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP116 PCH_N PARKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- WENB, CKI = NAND2(CLKB, WENB), CKIB ---------------------------------------
* the write drivers' latch phases, shared by the 16 columns
* WENB: 16 second-latch PMOS enables (W 0.9), 16 feedback NMOS enables, the
* CKI NAND2 and 80 um of wire, about 35 fF
XMN117 WENB WEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP117 WENB WEN VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* CKI: 16 first-latch PMOS enables (W 0.3), 16 feedback NMOS enables, the
* CKIB inverter and 80 um of wire, about 30 fF. CLKB PMOS W 1.2 raises CKI
* two stages after CLK (closes the data latches: their hold)
XMN118 CKI CLKB k1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN119 k1 WENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP118 CKI CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP119 CKI WENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* CKIB: 16 first-latch NMOS enables (W 0.15), 16 feedback PMOS enables and
* 80 um of wire, about 25 fF
XMN121 CKIB CKI VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP121 CKIB CKI VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* ---- PRK driver ---------------------------------------------------------------
* 16 park NMOS gates, 16 write drivers' NOR2 pairs and 80 um of wire, about
* 60 fF; not timing-critical (sleep entry and wake, a low phase of slack)
XMN120 PRK PARKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP120 PRK PARKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends ctl

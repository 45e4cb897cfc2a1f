* ctl: control block of the sram16x16 macro
.subckt ctl CLK CE WE A0 A1 A2 A3 ACC_EN PARK ISO AL0 AL1 AL2 AL3 ENB WEN WENB REN PCH_N CKI CKIB PRK ISOB VDD VSS

* clock inverter
* CLKB: latch enable, PCH_N and CKI gates, about 10 fF
XMN1 CLKB CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 CLKB CLK VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch enable, OPEN = !CLK & ENB & !ISO
* The latches reopen only once ENB is back high, so a new address never
* reaches the row decoder while a row is still enabled. ISO keeps them
* closed, because an open latch closing at the edge where ISO falls has no
* time left to clear.
* ENB next to the output, it arrives last
XMN3 OPENB ENB o1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN4 o1 CLKB o2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.06p ad=0.06p ps=0.8u pd=0.8u
XMN6 o2 ISOB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP3 OPENB ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP6 OPENB ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* strong: closes the latches at the rising edge (hold)
XMP4 OPENB CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* OPEN: 14 latch enables, 5 fF
XMN5 OPEN OPENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP5 OPEN OPENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* input latch CE -> CEL
* two inverters of delay for the 0.3 ns hold
XMN10 ce1 CE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP10 ce1 CE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN11 ce2 ce1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP11 ce2 ce1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clocked inverter, on while OPEN
XMP12 ce3 ce2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP13 cex OPENB ce3 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN12 cex OPEN ce4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN13 ce4 ce2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
* forward inverter
XMN14 CEL cex VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP14 CEL cex VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* feedback NAND(CEL, ISOB)
* ISO clears the latch to cex = 1; it is closed while ISO is high
XMP15 ce5 CEL VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP17 ce5 ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP16 cex OPEN ce5 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN15 cex OPENB ce6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN16 ce6 CEL ce7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMN17 ce7 ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* input latch WE -> WEL
XMN20 we1 WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP20 we1 WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN21 we2 we1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP21 we2 we1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clocked inverter, latch node WELB
XMP22 we3 we2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP23 WELB OPENB we3 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN22 WELB OPEN we4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN23 we4 we2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
* forward inverter
XMN24 WEL WELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP24 WEL WELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* feedback NAND with ISOB
XMP25 we5 WEL VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP27 we5 ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP26 WELB OPEN we5 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN25 WELB OPENB we6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN26 we6 WEL we7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMN27 we7 ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* input latch ACC_EN -> ACCL
* Six inverters of delay, because the sequencer's flop changes ACC_EN only
* 0.1 ns after the edge. ACC_EN is set a cycle ahead, so set-up has room.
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
* forward inverter
XMN38 ACCL acx VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP38 ACCL acx VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* feedback NAND with ISOB
XMP39 ac9 ACCL VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP41 ac9 ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP40 acx OPEN ac9 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN39 acx OPENB ac10 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN40 ac10 ACCL ac11 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMN41 ac11 ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* input latches A0..A3 -> AL0..AL3
* output inverter W 0.3/0.6: 30 um of wire to row_dec, 5 fF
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
* feedback NAND with ISOB
XMP55 a05 a0y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP58 a05 ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP56 a0x OPEN a05 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN55 a0x OPENB a06 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN56 a06 a0y a07 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMN58 a07 ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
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
* feedback NAND with ISOB
XMP65 a15 a1y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP68 a15 ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP66 a1x OPEN a15 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN65 a1x OPENB a16 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN66 a16 a1y a17 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMN68 a17 ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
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
* feedback NAND with ISOB
XMP75 a25 a2y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP78 a25 ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP76 a2x OPEN a25 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN75 a2x OPENB a26 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN76 a26 a2y a27 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMN78 a27 ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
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
* feedback NAND with ISOB
XMP85 a35 a3y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP88 a35 ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP86 a3x OPEN a35 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN85 a3x OPENB a36 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN86 a36 a3y a37 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMN88 a37 ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMN87 AL3 a3x VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP87 AL3 a3x VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CA = CEL & ACCL, settles in the low phase
XMN130 can CEL c1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMN131 c1 ACCL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.03p ps=1.28u pd=0.5u
XMP130 can CEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP131 can ACCL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 6 um of gate
XMN132 CA can VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP132 CA can VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* ENB = NAND2(CLK, CA)
* 16 NOR3 inputs and 112 um of wire, about 70 fF; CLK from the pin, next to
* the output. NMOS W 2.0 stacked: its fall starts the rows. CLK PMOS W 1.5
* disables the rows at the falling edge, before the latches reopen.
XMN90 ENB CLK g1 VSS sg13_lv_nmos w=2.0u l=0.13u as=0.2p ad=0.68p ps=2.2u pd=4.68u
XMN91 g1 CA VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.2p ps=4.68u pd=2.2u
XMP90 ENB CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP91 ENB CA VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* WEN = CLK & CA & WEL
* two stages from CLK, like the rows; CLK PMOS W 1.0 ends the write
XMN92 wn CLK w1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN93 w1 CA w2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMN94 w2 WEL VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP92 wn CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP93 wn CA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP94 wn WEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* WEN driver: about 110 fF; NMOS W 2.0 closes the write wordlines
XMN95 WEN wn VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP95 WEN wn VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* REN = CLK & CA & !WEL
XMN96 rn CLK r1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN97 r1 CA r2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMN98 r2 WELB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP96 rn CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP97 rn CA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP98 rn WELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* REN driver: about 120 fF; NMOS W 2.0 closes the read latches
XMN99 REN rn VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP99 REN rn VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u

* PCH_N = NAND3(CLKB, PARKB, RENDB)
* Delay REN by five inverters, because read_sense shuts its latch one
* inverter after REN falls and the precharge must start after that.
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
* park, PARKB = NOR(PARK, ISO)
* ISO parks too, so the precharge is off and both write bitlines are low
* while the always-on side holds the macro in reset
XMN113 PARKB PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN123 PARKB ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP123 pk1 ISO VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP113 PARKB PARK pk1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u

* about 40 fF; CLKB PMOS W 3.0 ends the precharge two stages after CLK,
* ahead of the read wordline's four; the fall is meant to be late
XMN114 PCH_N CLKB p1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN115 p1 RENDB p2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMN116 p2 PARKB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP114 PCH_N CLKB VDD VDD sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* hold only
XMP115 PCH_N RENDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP116 PCH_N PARKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* write driver latch phases
* CKI = CLK | WEN | ISO reopens the data latches only after WEN has fallen,
* so new data never reaches the bitlines while the write wordline is open,
* and keeps them closed and cleared while ISO is high.
* WENB: about 35 fF
XMN117 WENB WEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP117 WENB WEN VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* CKI: about 30 fF; CLKB PMOS W 1.2 closes the data latches (hold)
XMN118 CKI CLKB k1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN119 k1 WENB k2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.06p ad=0.06p ps=0.8u pd=0.8u
XMN124 k2 ISOB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP118 CKI CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP119 CKI WENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP124 CKI ISOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* CKIB: about 25 fF
XMN121 CKIB CKI VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP121 CKIB CKI VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* PRK driver
* about 60 fF, not timing-critical
XMN120 PRK PARKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP120 PRK PARKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends ctl

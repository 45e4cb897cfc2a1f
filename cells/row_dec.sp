* row_dec: row decoder of the sram16x16 macro
.subckt row_dec AL0 AL1 AL2 AL3 ENB ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 VDD VSS

* address inverters, ALkB and ALkT
* W 0.3/0.6: one inverter's load on ctl
XMN1 A0B AL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 A0B AL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 A0T A0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2 A0T A0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN3 A1B AL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 A1B AL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4 A1T A1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP4 A1T A1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN5 A2B AL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 A2B AL2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN6 A2T A2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP6 A2T A2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN7 A3B AL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 A3B AL3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN8 A3T A3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP8 A3T A3B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* predecoder AL1:AL0, PL0..PL3 low when selected
* about 30 fF each: 4 NOR3 inputs and 112 um of wire
* PL0 = NAND(A1B, A0B)
XMN10 PL0 A0B pl0m VSS sg13_lv_nmos w=0.8u l=0.13u as=0.08p ad=0.272p ps=1.0u pd=2.28u
XMN11 pl0m A1B VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.08p ps=2.28u pd=1.0u
XMP10 PL0 A0B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP11 PL0 A1B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* PL1 = NAND(A1B, A0T)
XMN12 PL1 A0T pl1m VSS sg13_lv_nmos w=0.8u l=0.13u as=0.08p ad=0.272p ps=1.0u pd=2.28u
XMN13 pl1m A1B VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.08p ps=2.28u pd=1.0u
XMP12 PL1 A0T VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP13 PL1 A1B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* PL2 = NAND(A1T, A0B)
XMN14 PL2 A0B pl2m VSS sg13_lv_nmos w=0.8u l=0.13u as=0.08p ad=0.272p ps=1.0u pd=2.28u
XMN15 pl2m A1T VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.08p ps=2.28u pd=1.0u
XMP14 PL2 A0B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP15 PL2 A1T VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* PL3 = NAND(A1T, A0T)
XMN16 PL3 A0T pl3m VSS sg13_lv_nmos w=0.8u l=0.13u as=0.08p ad=0.272p ps=1.0u pd=2.28u
XMN17 pl3m A1T VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.08p ps=2.28u pd=1.0u
XMP16 PL3 A0T VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP17 PL3 A1T VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* predecoder AL3:AL2
* PH0 = NAND(A3B, A2B)
XMN20 PH0 A2B ph0m VSS sg13_lv_nmos w=0.8u l=0.13u as=0.08p ad=0.272p ps=1.0u pd=2.28u
XMN21 ph0m A3B VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.08p ps=2.28u pd=1.0u
XMP20 PH0 A2B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP21 PH0 A3B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* PH1 = NAND(A3B, A2T)
XMN22 PH1 A2T ph1m VSS sg13_lv_nmos w=0.8u l=0.13u as=0.08p ad=0.272p ps=1.0u pd=2.28u
XMN23 ph1m A3B VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.08p ps=2.28u pd=1.0u
XMP22 PH1 A2T VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP23 PH1 A3B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* PH2 = NAND(A3T, A2B)
XMN24 PH2 A2B ph2m VSS sg13_lv_nmos w=0.8u l=0.13u as=0.08p ad=0.272p ps=1.0u pd=2.28u
XMN25 ph2m A3T VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.08p ps=2.28u pd=1.0u
XMP24 PH2 A2B VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP25 PH2 A3T VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* PH3 = NAND(A3T, A2T)
XMN26 PH3 A2T ph3m VSS sg13_lv_nmos w=0.8u l=0.13u as=0.08p ad=0.272p ps=1.0u pd=2.28u
XMN27 ph3m A3T VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.08p ps=2.28u pd=1.0u
XMP26 PH3 A2T VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP27 PH3 A3T VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* rows, ROWk = NOR3(PH, PL, ENB)
* ENB rises before ctl reopens the address latches, so a new address never
* reaches a row that is still enabled.
* ENB next to the output: it falls last and finds the inner nodes at VDD
* ROW0: PH0, PL0
XMP30 r0a PH0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP31 r0b PL0 r0a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP32 ROW0 ENB r0b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN30 ROW0 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN31 ROW0 PL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN32 ROW0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW1: PH0, PL1
XMP33 r1a PH0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP34 r1b PL1 r1a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP35 ROW1 ENB r1b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN33 ROW1 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN34 ROW1 PL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN35 ROW1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW2: PH0, PL2
XMP36 r2a PH0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP37 r2b PL2 r2a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP38 ROW2 ENB r2b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN36 ROW2 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN37 ROW2 PL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN38 ROW2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW3: PH0, PL3
XMP39 r3a PH0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP40 r3b PL3 r3a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP41 ROW3 ENB r3b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN39 ROW3 PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN40 ROW3 PL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN41 ROW3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW4: PH1, PL0
XMP42 r4a PH1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP43 r4b PL0 r4a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP44 ROW4 ENB r4b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN42 ROW4 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN43 ROW4 PL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN44 ROW4 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW5: PH1, PL1
XMP45 r5a PH1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP46 r5b PL1 r5a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP47 ROW5 ENB r5b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN45 ROW5 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN46 ROW5 PL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN47 ROW5 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW6: PH1, PL2
XMP48 r6a PH1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP49 r6b PL2 r6a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP50 ROW6 ENB r6b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN48 ROW6 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN49 ROW6 PL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN50 ROW6 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW7: PH1, PL3
XMP51 r7a PH1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP52 r7b PL3 r7a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP53 ROW7 ENB r7b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN51 ROW7 PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN52 ROW7 PL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN53 ROW7 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW8: PH2, PL0
XMP54 r8a PH2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP55 r8b PL0 r8a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP56 ROW8 ENB r8b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN54 ROW8 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN55 ROW8 PL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN56 ROW8 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW9: PH2, PL1
XMP57 r9a PH2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP58 r9b PL1 r9a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP59 ROW9 ENB r9b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN57 ROW9 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN58 ROW9 PL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN59 ROW9 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW10: PH2, PL2
XMP60 r10a PH2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP61 r10b PL2 r10a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP62 ROW10 ENB r10b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN60 ROW10 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN61 ROW10 PL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN62 ROW10 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW11: PH2, PL3
XMP63 r11a PH2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP64 r11b PL3 r11a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP65 ROW11 ENB r11b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN63 ROW11 PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN64 ROW11 PL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN65 ROW11 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW12: PH3, PL0
XMP66 r12a PH3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP67 r12b PL0 r12a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP68 ROW12 ENB r12b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN66 ROW12 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN67 ROW12 PL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN68 ROW12 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW13: PH3, PL1
XMP69 r13a PH3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP70 r13b PL1 r13a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP71 ROW13 ENB r13b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN69 ROW13 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN70 ROW13 PL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN71 ROW13 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW14: PH3, PL2
XMP72 r14a PH3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP73 r14b PL2 r14a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP74 ROW14 ENB r14b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN72 ROW14 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN73 ROW14 PL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN74 ROW14 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ROW15: PH3, PL3
XMP75 r15a PH3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.12p ps=3.08u pd=1.4u
XMP76 r15b PL3 r15a VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMP77 ROW15 ENB r15b VDD sg13_lv_pmos w=1.2u l=0.13u as=0.12p ad=0.408p ps=1.4u pd=3.08u
XMN75 ROW15 PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN76 ROW15 PL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN77 ROW15 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends row_dec

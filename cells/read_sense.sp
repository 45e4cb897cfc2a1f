* read_sense: read sense and output latch of one column of the sram16x16 macro.
* Hand-written SPICE, sg13_lv only.
* A skewed inverter on RBL with a high switching point (SN rises early when
* RBL falls); a weak long PMOS keeper on RBL gated by SN (holds RBL high
* against leakage, lets go once SN rises); a clocked-inverter latch that is
* transparent while REN is high and holds otherwise, so Q keeps the last read
* through writes and sleep; an output inverter driving Q.
* Polarity: Q = 1 when RBL fell (the cell stores 1).
* Junctions: contacted diffusion W x 0.34 um; diffusion shared inside a stack
* W x 0.2 um, half to each device (area W*0.1u, perimeter W+0.2u each).
.subckt read_sense RBL REN Q VDD VSS

* ---- skewed inverter RBL -> SN -------------------------------------------------
* PMOS W 2.0 against a stack of two NMOS W 0.15 puts the switching point
* at 0.56*VDD at ss 0.9 V -20 C and 0.64*VDD at ff 1.32 V 85 C (DC), so SN
* trips after a small fall of RBL, yet above the read-bitline coupling dip
* (DR-7). The wide PMOS also charges SN fast once it trips. Its gate is part
* of the RBL load (about 3 fF)
XMP1 SN RBL VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 SN RBL sm VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN2 sm RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* ---- keeper -------------------------------------------------------------------
* PMOS W 0.15, L 2 um: about 1 uA, loses against one read port (NMOS W 0.3
* and W 0.15 stacked, about 10 uA at ss 0.9 V -20 C) at ss, sf and fs, yet far
* above the leakage of 15 off read ports at ff 1.32 V 85 C (about 10 nA).
* L 2 um (not 0.13) makes it weak without a stack
XMP2 RBL SN VDD VDD sg13_lv_pmos w=0.15u l=2.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- REN input gate ------------------------------------------------------------
* REN itself drives the latch's NMOS enable (the latch opens with REN's rise);
* RENB, one stage later, the PMOS enable. After a read of 1 the precharge can
* only pull X up through that PMOS side, which RENB shuts one stage after REN
* falls; ctl drops PCH_N four stages after REN
XMN3 RENB REN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 RENB REN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- latch: clocked inverter SN -> X, on while REN is high ----------------------
* NMOS W 0.45 (stack): X falls when SN rises, the read-1 path; PMOS W 0.6
XMP5 s1 SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP6 X RENB s1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN5 X REN s2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.045p ad=0.153p ps=0.65u pd=1.58u
XMN6 s2 SN VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.045p ps=1.58u pd=0.65u
* forward inverter X -> Y (minimum)
XMN7 Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP7 Y X VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* feedback clocked inverter Y -> X, on while REN is low (minimum, never fights)
XMP8 s3 Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
XMP9 X REN s3 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN8 X RENB s4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN9 s4 Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* ---- output inverter X -> Q ---------------------------------------------------
* drives the next stage (an inverter) and 5 fF of wire; PMOS W 0.9 for the
* read-1 edge
XMN10 Q X VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP10 Q X VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends read_sense

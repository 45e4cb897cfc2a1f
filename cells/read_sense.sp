* read_sense: read sense and output latch of one column
.subckt read_sense RBL REN ISOB Q VDD VSS

* skewed inverter RBL -> SN
* PMOS W 2.0 over two stacked NMOS W 0.15: trips at 0.56*VDD (ss) to 0.64*VDD
* (ff), after a small fall of RBL yet above its coupling dip (DR-7)
XMP1 SN RBL VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 SN RBL sm VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN2 sm RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* keeper
* L 2 um: about 1 uA, loses to one read port (10 uA at ss) yet far above
* 15 off ports' leakage at ff (10 nA)
XMP2 RBL SN VDD VDD sg13_lv_pmos w=0.15u l=2.0u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* REN input
* RENB shuts the latch's PMOS side one stage after REN falls. Only that side
* can pull X up when the precharge starts after a read of 1, so ctl delays
* PCH_N behind REN.
XMN3 RENB REN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP3 RENB REN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch, transparent while REN is high
* NMOS W 0.45: X falls on the read-1 path
XMP5 s1 SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP6 X RENB s1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.06p ad=0.204p ps=0.8u pd=1.88u
XMN5 X REN s2 VSS sg13_lv_nmos w=0.45u l=0.13u as=0.045p ad=0.153p ps=0.65u pd=1.58u
XMN6 s2 SN VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.045p ps=1.58u pd=0.65u
* forward inverter
XMN7 Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP7 Y X VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* feedback NAND(Y, ISOB)
* ISO clears the closed latch to X = 1, Q = 0. ISOB PMOS W 0.6 and REN PMOS
* W 0.45: Q falls 0.5 ns after a sharp ISOB edge at ss (read_sense alone),
* 1.6 ns after RST_N in the macro, inside a 2 ns reset pulse
XMP8 s3 Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.045p ps=0.98u pd=0.65u
XMP4 s3 ISOB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.06p ps=1.88u pd=0.8u
XMP9 X REN s3 VDD sg13_lv_pmos w=0.45u l=0.13u as=0.045p ad=0.153p ps=0.65u pd=1.58u
XMN8 X RENB s4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.051p ps=0.35u pd=0.98u
XMN9 s4 Y s5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.015p ad=0.015p ps=0.35u pd=0.35u
XMN4 s5 ISOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u

* output, Q = 1 when RBL fell
* PMOS W 0.9 for the read-1 edge
XMN10 Q X VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP10 Q X VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends read_sense

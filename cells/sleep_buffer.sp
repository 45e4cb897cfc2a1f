* sleep_buffer: drivers of the array's sleep gates in the sram16x16 macro.
* Hand-written SPICE, sg13_lv only.
*   S  = S_REQ (four inverters): 512 PMOS sleep gates W 0.15 L 1 um (about
*        460 fF at ss) plus its wire through the array (about 420 fF).
*   SB = !S_REQ (three inverters): 1024 NMOS sleep gates, 512 W 0.15 and 512
*        W 0.3, L 0.13 (about 360 fF) plus its wire (about 420 fF).
* Tapered chains sharing the input gate and the second stage. Aim: S and SB
* settle (both edges) within about 2 ns at ss 0.9 V -20 C; 2.41 ns measured
* there with wcs wire (make crossings, X1), inside the low phase before the
* first access. In sleep (S = 1,
* SB = 0) the off NMOS of the S driver and the off PMOS of the SB driver leak,
* so the last stages are no larger than that aim needs.
* Junctions: contacted diffusion W x 0.34 um.
.subckt sleep_buffer S_REQ S SB VDD VSS
* input gate
XMN1 n1 S_REQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1 n1 S_REQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* second stage: drives the third S stage and the SB driver (15 um of gate)
XMN2 n2 n1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 n2 n1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* third S stage: drives the S driver (12 um of gate)
XMN3 n3 n2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP3 n3 n2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* S driver: about 0.9 pF. Its NMOS (S falls at wake) is off and leaks in
* sleep: W 4. Its PMOS is on in sleep and costs no leakage: W 12 for the
* sleep-entry edge
XMN4 S n3 VSS VSS sg13_lv_nmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP4 S n3 VDD VDD sg13_lv_pmos w=12.0u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* SB driver: about 0.8 pF. Its PMOS (SB rises at wake) is off and leaks in
* sleep: W 8. Its NMOS is on in sleep: W 4
XMN5 SB n2 VSS VSS sg13_lv_nmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5 SB n2 VDD VDD sg13_lv_pmos w=8.0u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends sleep_buffer

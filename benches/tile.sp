tile: the ss_tile alone, written in both states, kept through 1 us of sleep and read back
* the configuration lists ss_tile alone, so the deck includes the periphery
.include $ROOT/cells/wl_driver.sp
.include $ROOT/cells/sleep_buffer.sp
.include $ROOT/cells/precharge.sp
.include $ROOT/cells/read_sense.sp
.include $ROOT/benches/inc/qload.sp

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* rows and enables, edges every 10 ns
* pattern A (1 where r = c): write rows 0 and 1, read them, park at 50.3 ns,
* sleep at 60.3 ns, wake at 1070.3 ns, read again; pattern B, the
* complement, 1100 ns later

VROW0 row0_d 0 PWL(0 0 10.45n 0 10.55n {vdd} 15.45n {vdd} 15.55n 0
+ 30.45n 0 30.55n {vdd} 35.45n {vdd} 35.55n 0 1080.45n 0 1080.55n {vdd} 1085.45n {vdd} 1085.55n 0
+ 1110.45n 0 1110.55n {vdd} 1115.45n {vdd} 1115.55n 0
+ 1130.45n 0 1130.55n {vdd} 1135.45n {vdd} 1135.55n 0 2180.45n 0 2180.55n {vdd} 2185.45n {vdd} 2185.55n 0)
RROW0 row0_d row0 200
VROW1 row1_d 0 PWL(0 0 20.45n 0 20.55n {vdd} 25.45n {vdd} 25.55n 0
+ 40.45n 0 40.55n {vdd} 45.45n {vdd} 45.55n 0 1090.45n 0 1090.55n {vdd} 1095.45n {vdd} 1095.55n 0
+ 1120.45n 0 1120.55n {vdd} 1125.45n {vdd} 1125.55n 0
+ 1140.45n 0 1140.55n {vdd} 1145.45n {vdd} 1145.55n 0 2190.45n 0 2190.55n {vdd} 2195.45n {vdd} 2195.55n 0)
RROW1 row1_d row1 200
VWEN wen_d 0 PWL(0 0 10.45n 0 10.55n {vdd} 15.45n {vdd} 15.55n 0 20.45n 0 20.55n {vdd} 25.45n {vdd} 25.55n 0
+ 1110.45n 0 1110.55n {vdd} 1115.45n {vdd} 1115.55n 0 1120.45n 0 1120.55n {vdd} 1125.45n {vdd} 1125.55n 0)
RWEN wen_d wen 200
VREN ren_d 0 PWL(0 0 30.45n 0 30.55n {vdd} 35.45n {vdd} 35.55n 0 40.45n 0 40.55n {vdd} 45.45n {vdd} 45.55n 0
+ 1080.45n 0 1080.55n {vdd} 1085.45n {vdd} 1085.55n 0 1090.45n 0 1090.55n {vdd} 1095.45n {vdd} 1095.55n 0
+ 1130.45n 0 1130.55n {vdd} 1135.45n {vdd} 1135.55n 0 1140.45n 0 1140.55n {vdd} 1145.45n {vdd} 1145.55n 0
+ 2180.45n 0 2180.55n {vdd} 2185.45n {vdd} 2185.55n 0 2190.45n 0 2190.55n {vdd} 2195.45n {vdd} 2195.55n 0)
RREN ren_d ren 200
* PCH_N high while parked
VPCH pch_d 0 PWL(0 0 10.25n 0 10.35n {vdd} 16.45n {vdd} 16.55n 0 20.25n 0 20.35n {vdd} 26.45n {vdd} 26.55n 0
+ 30.25n 0 30.35n {vdd} 36.45n {vdd} 36.55n 0 40.25n 0 40.35n {vdd} 46.45n {vdd} 46.55n 0
+ 50.25n 0 50.35n {vdd} 1075.25n {vdd} 1075.35n 0
+ 1080.25n 0 1080.35n {vdd} 1086.45n {vdd} 1086.55n 0 1090.25n 0 1090.35n {vdd} 1096.45n {vdd} 1096.55n 0
+ 1110.25n 0 1110.35n {vdd} 1116.45n {vdd} 1116.55n 0 1120.25n 0 1120.35n {vdd} 1126.45n {vdd} 1126.55n 0
+ 1130.25n 0 1130.35n {vdd} 1136.45n {vdd} 1136.55n 0 1140.25n 0 1140.35n {vdd} 1146.45n {vdd} 1146.55n 0
+ 1150.25n 0 1150.35n {vdd} 2175.25n {vdd} 2175.35n 0
+ 2180.25n 0 2180.35n {vdd} 2186.45n {vdd} 2186.55n 0 2190.25n 0 2190.35n {vdd} 2196.45n {vdd} 2196.55n 0)
RPCH pch_d pch_n 200
VPARK park_d 0 PWL(0 0 50.25n 0 50.35n {vdd} 1070.25n {vdd} 1070.35n 0
+ 1150.25n 0 1150.35n {vdd} 2170.25n {vdd} 2170.35n 0)
RPARK park_d park 200
VSREQ sreq_d 0 PWL(0 0 60.25n 0 60.35n {vdd} 1070.25n {vdd} 1070.35n 0
+ 1160.25n 0 1160.35n {vdd} 2170.25n {vdd} 2170.35n 0)
RSREQ sreq_d s_req 200

* write data as the write drivers' latches hold it
VD0 d0_d 0 PWL(0 {vdd} 20.25n {vdd} 20.35n 0 1120.25n 0 1120.35n {vdd})
RD0 d0_d d0 200
VM0 m0_d 0 PWL(0 0 20.25n 0 20.35n {vdd} 1120.25n {vdd} 1120.35n 0)
RM0 m0_d m0 200
VD1 d1_d 0 PWL(0 0 20.25n 0 20.35n {vdd} 1120.25n {vdd} 1120.35n 0)
RD1 d1_d d1 200
VM1 m1_d 0 PWL(0 {vdd} 20.25n {vdd} 20.35n 0 1120.25n 0 1120.35n {vdd})
RM1 m1_d m1 200

* bitline stage of cells/write_driver.sp
.subckt blnor IN PARK BL VDD VSS
XMP1 b1 PARK VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.1p ps=2.68u pd=1.2u
XMP2 BL IN b1 VDD sg13_lv_pmos w=1.0u l=0.13u as=0.1p ad=0.34p ps=1.2u pd=2.68u
XMN1 BL IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN2 BL PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends blnor
XWD0 m0 park wbl0 vdd 0 blnor
XWDB0 d0 park wblb0 vdd 0 blnor
XWD1 m1 park wbl1 vdd 0 blnor
XWDB1 d1 park wblb1 vdd 0 blnor

* wordline drivers, loads of the other 14 columns
XWL0 row0 wen ren wwl0 rwl0 vdd 0 wl_driver
XWL1 row1 wen ren wwl1 rwl1 vdd 0 wl_driver
XLW0 0 wwl0 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR0 0 rwl0 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW0 wwl0 0 cparasitic c=14f
XCR0 rwl0 0 cparasitic c=14f
XCK0 wwl0 rwl0 cparasitic c=3.5f
XLW1 0 wwl1 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR1 0 rwl1 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW1 wwl1 0 cparasitic c=14f
XCR1 rwl1 0 cparasitic c=14f
XCK1 wwl1 rwl1 cparasitic c=3.5f

* sleep buffer, loads of the other 252 cells
* ISO and the header's gate unused here
XSB s_req 0 0 s sb iso isob pg_n vdd 0 sleep_buffer
XLS vdd s vdd vdd sg13_lv_pmos w=75.6u l=1.0u as=25.7p ad=25.7p ps=151.9u pd=151.9u
XLSB 0 sb 0 0 sg13_lv_nmos w=226.8u l=0.13u as=77.1p ad=77.1p ps=454.3u pd=454.3u
XCS s 0 cparasitic c=246f
XCSB sb 0 cparasitic c=246f
XCSS s sb cparasitic c=55f

XT wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl0 rwl0 wwl1 rwl1 s sb vdd 0 ss_tile

* rest of each column
XLRB0 rbl0 0 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCRB0 rbl0 0 cparasitic c=19.6f
XCWB0 wbl0 0 cparasitic c=19.6f
XCWBB0 wblb0 0 cparasitic c=19.6f
XKA0 rbl0 wbl0 cparasitic c=4.9f
XKB0 rbl0 wblb0 cparasitic c=4.9f
XKN0 wblb0 wbl1 cparasitic c=4.9f
XLRB1 rbl1 0 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCRB1 rbl1 0 cparasitic c=19.6f
XCWB1 wbl1 0 cparasitic c=19.6f
XCWBB1 wblb1 0 cparasitic c=19.6f
XKA1 rbl1 wbl1 cparasitic c=4.9f
XKB1 rbl1 wblb1 cparasitic c=4.9f

* column periphery
XPC0 pch_n park rbl0 vdd 0 precharge
* ISOB high: the latch clear is off
XRS0 rbl0 ren vdd q0 vdd 0 read_sense
XQL0 q0 vddl 0 qload
XPC1 pch_n park rbl1 vdd 0 precharge
XRS1 rbl1 ren vdd q1 vdd 0 read_sense
XQL1 q1 vddl 0 qload

.control
option reltol=1e-3 klu method=trap
save v(vdd) v(ren) v(s) v(q0) v(q1)
* Bound the step at 10 ns for the quiet sleep. Every PWL point is a change
* of level, so the sleep has no breakpoints and the active edges still cut the step.
tran 100p 2200n 0 10n
rusage
set wr_singlescale
set wr_vecnames
wrdata tile.txt v(vdd) v(ren) v(s) v(q0) v(q1)
.endc
.end

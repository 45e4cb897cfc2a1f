read_path: one column's read path at the far row, under mismatch

* delays after CLK, from the read bench at ss, 0.9 V, -20 C (schematic)
.param d_row_r=0.566n d_row_f=0.777n
.param d_ren_r=0.482n d_ren_f=0.500n
.param d_pch_r=0.286n d_pch_f=1.604n
* read row 14 (0) at t1, then the measured row 15 (1) at t2
.param t1=5n t2=15n half=5n edge=100p
* later ROW15 rise for make rwl-delay (DR-8)
.param row_late=0

.include $ROOT/benches/inc/qload.sp

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* reference of access_ns, drives nothing
VCLK clk_d 0 PULSE(0 {vdd} {t1-edge/2} {edge} {edge} {half-edge} 10n)
RCLK clk_d clk 200

* ctl and row_dec outputs
VROW14 row14_d 0 PWL(0 0 {t1+d_row_r-edge/2} 0 {t1+d_row_r+edge/2} {vdd} {t1+half+d_row_f-edge/2} {vdd} {t1+half+d_row_f+edge/2} 0)
RROW14 row14_d row14 200
VROW15 row15_d 0 PWL(0 0 {t2+d_row_r+row_late-edge/2} 0 {t2+d_row_r+row_late+edge/2} {vdd} {t2+half+d_row_f-edge/2} {vdd} {t2+half+d_row_f+edge/2} 0)
RROW15 row15_d row15 200
VREN ren_d 0 PWL(0 0 {t1+d_ren_r-edge/2} 0 {t1+d_ren_r+edge/2} {vdd} {t1+half+d_ren_f-edge/2} {vdd} {t1+half+d_ren_f+edge/2} 0
+ {t2+d_ren_r-edge/2} 0 {t2+d_ren_r+edge/2} {vdd} {t2+half+d_ren_f-edge/2} {vdd} {t2+half+d_ren_f+edge/2} 0)
RREN ren_d ren 200
VPCH pch_d 0 PWL(0 0 {t1+d_pch_r-edge/2} 0 {t1+d_pch_r+edge/2} {vdd} {t1+half+d_pch_f-edge/2} {vdd} {t1+half+d_pch_f+edge/2} 0
+ {t2+d_pch_r-edge/2} 0 {t2+d_pch_r+edge/2} {vdd} {t2+half+d_pch_f-edge/2} {vdd} {t2+half+d_pch_f+edge/2} 0)
RPCH pch_d pch_n 200
VPARK park_d 0 0
RPARK park_d park 200
VWEN wen_d 0 0
RWEN wen_d wen 200
VSREQ sreq_d 0 0
RSREQ sreq_d s_req 200

* idle rows 0-13: ROW held low
VROWOFF rowoff_d 0 0
RROW0 rowoff_d row0 200
RROW1 rowoff_d row1 200
RROW2 rowoff_d row2 200
RROW3 rowoff_d row3 200
RROW4 rowoff_d row4 200
RROW5 rowoff_d row5 200
RROW6 rowoff_d row6 200
RROW7 rowoff_d row7 200
RROW8 rowoff_d row8 200
RROW9 rowoff_d row9 200
RROW10 rowoff_d row10 200
RROW11 rowoff_d row11 200
RROW12 rowoff_d row12 200
RROW13 rowoff_d row13 200

* wordline drivers, one a row
XWL0 row0 wen ren wwl0 rwl0 vdd 0 wl_driver
XWL1 row1 wen ren wwl1 rwl1 vdd 0 wl_driver
XWL2 row2 wen ren wwl2 rwl2 vdd 0 wl_driver
XWL3 row3 wen ren wwl3 rwl3 vdd 0 wl_driver
XWL4 row4 wen ren wwl4 rwl4 vdd 0 wl_driver
XWL5 row5 wen ren wwl5 rwl5 vdd 0 wl_driver
XWL6 row6 wen ren wwl6 rwl6 vdd 0 wl_driver
XWL7 row7 wen ren wwl7 rwl7 vdd 0 wl_driver
XWL8 row8 wen ren wwl8 rwl8 vdd 0 wl_driver
XWL9 row9 wen ren wwl9 rwl9 vdd 0 wl_driver
XWL10 row10 wen ren wwl10 rwl10 vdd 0 wl_driver
XWL11 row11 wen ren wwl11 rwl11 vdd 0 wl_driver
XWL12 row12 wen ren wwl12 rwl12 vdd 0 wl_driver
XWL13 row13 wen ren wwl13 rwl13 vdd 0 wl_driver
XWL14 row14 wen ren wwl14 rwl14 vdd 0 wl_driver
XWL15 row15 wen ren wwl15 rwl15 vdd 0 wl_driver

* wordline loads of the other 14 columns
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
XLW2 0 wwl2 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR2 0 rwl2 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW2 wwl2 0 cparasitic c=14f
XCR2 rwl2 0 cparasitic c=14f
XCK2 wwl2 rwl2 cparasitic c=3.5f
XLW3 0 wwl3 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR3 0 rwl3 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW3 wwl3 0 cparasitic c=14f
XCR3 rwl3 0 cparasitic c=14f
XCK3 wwl3 rwl3 cparasitic c=3.5f
XLW4 0 wwl4 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR4 0 rwl4 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW4 wwl4 0 cparasitic c=14f
XCR4 rwl4 0 cparasitic c=14f
XCK4 wwl4 rwl4 cparasitic c=3.5f
XLW5 0 wwl5 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR5 0 rwl5 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW5 wwl5 0 cparasitic c=14f
XCR5 rwl5 0 cparasitic c=14f
XCK5 wwl5 rwl5 cparasitic c=3.5f
XLW6 0 wwl6 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR6 0 rwl6 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW6 wwl6 0 cparasitic c=14f
XCR6 rwl6 0 cparasitic c=14f
XCK6 wwl6 rwl6 cparasitic c=3.5f
XLW7 0 wwl7 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR7 0 rwl7 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW7 wwl7 0 cparasitic c=14f
XCR7 rwl7 0 cparasitic c=14f
XCK7 wwl7 rwl7 cparasitic c=3.5f
XLW8 0 wwl8 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR8 0 rwl8 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW8 wwl8 0 cparasitic c=14f
XCR8 rwl8 0 cparasitic c=14f
XCK8 wwl8 rwl8 cparasitic c=3.5f
XLW9 0 wwl9 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR9 0 rwl9 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW9 wwl9 0 cparasitic c=14f
XCR9 rwl9 0 cparasitic c=14f
XCK9 wwl9 rwl9 cparasitic c=3.5f
XLW10 0 wwl10 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR10 0 rwl10 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW10 wwl10 0 cparasitic c=14f
XCR10 rwl10 0 cparasitic c=14f
XCK10 wwl10 rwl10 cparasitic c=3.5f
XLW11 0 wwl11 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR11 0 rwl11 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW11 wwl11 0 cparasitic c=14f
XCR11 rwl11 0 cparasitic c=14f
XCK11 wwl11 rwl11 cparasitic c=3.5f
XLW12 0 wwl12 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR12 0 rwl12 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW12 wwl12 0 cparasitic c=14f
XCR12 rwl12 0 cparasitic c=14f
XCK12 wwl12 rwl12 cparasitic c=3.5f
XLW13 0 wwl13 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR13 0 rwl13 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW13 wwl13 0 cparasitic c=14f
XCR13 rwl13 0 cparasitic c=14f
XCK13 wwl13 rwl13 cparasitic c=3.5f
XLW14 0 wwl14 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR14 0 rwl14 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW14 wwl14 0 cparasitic c=14f
XCR14 rwl14 0 cparasitic c=14f
XCK14 wwl14 rwl14 cparasitic c=3.5f
XLW15 0 wwl15 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
XLR15 0 rwl15 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCW15 wwl15 0 cparasitic c=14f
XCR15 rwl15 0 cparasitic c=14f
XCK15 wwl15 rwl15 cparasitic c=3.5f

* sleep gates awake
* ISO and the header's gate unused here
XSB s_req 0 0 s sb iso isob pg_n vdd 0 sleep_buffer

* column pair: column 0 read, column 1 its neighbour, read alike
XT0 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl0 rwl0 wwl1 rwl1 s sb vdd 0 ss_tile
XT1 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl2 rwl2 wwl3 rwl3 s sb vdd 0 ss_tile
XT2 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl4 rwl4 wwl5 rwl5 s sb vdd 0 ss_tile
XT3 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl6 rwl6 wwl7 rwl7 s sb vdd 0 ss_tile
XT4 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl8 rwl8 wwl9 rwl9 s sb vdd 0 ss_tile
XT5 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl10 rwl10 wwl11 rwl11 s sb vdd 0 ss_tile
XT6 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl12 rwl12 wwl13 rwl13 s sb vdd 0 ss_tile
XT7 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl14 rwl14 wwl15 rwl15 s sb vdd 0 ss_tile

* write bitlines held at the last write, as the write drivers keep them
VWD0 wd0_d 0 {vdd}
VWD1 wd1_d 0 0
RWD0 wd0_d wd0 200
RWD1 wd1_d wd1 200
.subckt blhold IN BL VDD VSS
XMP BL IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN BL IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends blhold
XH0 wd0 wbl0 vdd 0 blhold
XH1 wd1 wblb0 vdd 0 blhold
XH2 wd0 wbl1 vdd 0 blhold
XH3 wd1 wblb1 vdd 0 blhold

* column periphery
XPC0 pch_n park rbl0 vdd 0 precharge
* ISOB high: the latch clear is off
XRS0 rbl0 ren vdd q0 vdd 0 read_sense
XQL0 q0 vddl 0 qload
XPC1 pch_n park rbl1 vdd 0 precharge
XRS1 rbl1 ren vdd q1 vdd 0 read_sense
XQL1 q1 vddl 0 qload

* stored states: only row 15 of column 0 holds 1, so no other read port
* helps the discharge
.ic v(xt0.xc00.q)=0 v(xt0.xc00.qb)={vdd} v(xt0.xc01.q)=0 v(xt0.xc01.qb)={vdd}
.ic v(xt0.xc10.q)=0 v(xt0.xc10.qb)={vdd} v(xt0.xc11.q)=0 v(xt0.xc11.qb)={vdd}
.ic v(xt1.xc00.q)=0 v(xt1.xc00.qb)={vdd} v(xt1.xc01.q)=0 v(xt1.xc01.qb)={vdd}
.ic v(xt1.xc10.q)=0 v(xt1.xc10.qb)={vdd} v(xt1.xc11.q)=0 v(xt1.xc11.qb)={vdd}
.ic v(xt2.xc00.q)=0 v(xt2.xc00.qb)={vdd} v(xt2.xc01.q)=0 v(xt2.xc01.qb)={vdd}
.ic v(xt2.xc10.q)=0 v(xt2.xc10.qb)={vdd} v(xt2.xc11.q)=0 v(xt2.xc11.qb)={vdd}
.ic v(xt3.xc00.q)=0 v(xt3.xc00.qb)={vdd} v(xt3.xc01.q)=0 v(xt3.xc01.qb)={vdd}
.ic v(xt3.xc10.q)=0 v(xt3.xc10.qb)={vdd} v(xt3.xc11.q)=0 v(xt3.xc11.qb)={vdd}
.ic v(xt4.xc00.q)=0 v(xt4.xc00.qb)={vdd} v(xt4.xc01.q)=0 v(xt4.xc01.qb)={vdd}
.ic v(xt4.xc10.q)=0 v(xt4.xc10.qb)={vdd} v(xt4.xc11.q)=0 v(xt4.xc11.qb)={vdd}
.ic v(xt5.xc00.q)=0 v(xt5.xc00.qb)={vdd} v(xt5.xc01.q)=0 v(xt5.xc01.qb)={vdd}
.ic v(xt5.xc10.q)=0 v(xt5.xc10.qb)={vdd} v(xt5.xc11.q)=0 v(xt5.xc11.qb)={vdd}
.ic v(xt6.xc00.q)=0 v(xt6.xc00.qb)={vdd} v(xt6.xc01.q)=0 v(xt6.xc01.qb)={vdd}
.ic v(xt6.xc10.q)=0 v(xt6.xc10.qb)={vdd} v(xt6.xc11.q)=0 v(xt6.xc11.qb)={vdd}
.ic v(xt7.xc00.q)=0 v(xt7.xc00.qb)={vdd} v(xt7.xc01.q)=0 v(xt7.xc01.qb)={vdd}
.ic v(xt7.xc10.q)={vdd} v(xt7.xc10.qb)=0 v(xt7.xc11.q)=0 v(xt7.xc11.qb)={vdd}

.control
option reltol=1e-3 klu method=trap
* Keep the step bound at 100 ps. With 1 ns the slow rise of SN near its
* threshold is skipped and access reads 0.43 ns short at ss.
save v(vdd) v(clk) v(ren) v(q0) v(rbl0) v(rwl15) v(row15) v(pch_n) v(xrs0.sn)
tran 100p 23n
rusage
set wr_singlescale
set wr_vecnames
wrdata read_path.txt v(vdd) v(clk) v(ren) v(q0) v(rbl0) v(rwl15) v(row15) v(pch_n) v(xrs0.sn)
.endc
.end

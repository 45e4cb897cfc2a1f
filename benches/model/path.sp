model path: CLK to Q through the whole read path of one column, far row, read of 1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model/periphery.sp
.include $ROOT/benches/inc/qload.sp

* one rising edge at 2 ns (50 %); the cycle before is the operating point,
* with the port inputs settled and the bitlines precharged
.param edge=100p t_rise=2n
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VCLK clk_d 0 PULSE(0 {vdd} {t_rise-edge/2} {edge} {edge} {5n-edge} 10n)
RCLK clk_d clk 200

* read of word 15
VHI hi_d 0 {vdd}
VLO lo_d 0 0
RCE hi_d ce 200
RWE lo_d we 200
RA0 hi_d a0 200
RA1 hi_d a1 200
RA2 hi_d a2 200
RA3 hi_d a3 200
RACC hi_d acc_en 200
RPARK lo_d park 200

Xper clk ce we a0 a1 a2 a3 acc_en park ren pch_n prk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 model_periphery

* awake: S low, SB high
RS lo_d s 200
RSB hi_d sb 200

* the column pair: 8 tiles, rows 2k and 2k+1
XT0 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl0 rwl0 wwl1 rwl1 s sb vdd 0 ss_tile
XT1 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl2 rwl2 wwl3 rwl3 s sb vdd 0 ss_tile
XT2 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl4 rwl4 wwl5 rwl5 s sb vdd 0 ss_tile
XT3 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl6 rwl6 wwl7 rwl7 s sb vdd 0 ss_tile
XT4 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl8 rwl8 wwl9 rwl9 s sb vdd 0 ss_tile
XT5 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl10 rwl10 wwl11 rwl11 s sb vdd 0 ss_tile
XT6 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl12 rwl12 wwl13 rwl13 s sb vdd 0 ss_tile
XT7 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl14 rwl14 wwl15 rwl15 s sb vdd 0 ss_tile

* write bitlines held at the last write (0), as the write drivers keep them
.subckt blhold IN BL VDD VSS
XMP BL IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN BL IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends blhold
XH0 hi_d wbl0 vdd 0 blhold
XH1 lo_d wblb0 vdd 0 blhold
XH2 hi_d wbl1 vdd 0 blhold
XH3 lo_d wblb1 vdd 0 blhold

* column periphery and the next stage on Q
XPC0 pch_n prk rbl0 vdd 0 precharge
* ISOB high: the latch clear is off
XRS0 rbl0 ren vdd q0 vdd 0 read_sense
XQL0 q0 vddl 0 qload
XPC1 pch_n prk rbl1 vdd 0 precharge
XRS1 rbl1 ren vdd q1 vdd 0 read_sense
XQL1 q1 vddl 0 qload

* word 15 holds ones (both RBLs fall), every other row zeros; Q starts at 0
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
.ic v(xt7.xc10.q)={vdd} v(xt7.xc10.qb)=0 v(xt7.xc11.q)={vdd} v(xt7.xc11.qb)=0
.ic v(xrs0.x)={vdd} v(xrs0.y)=0 v(xrs1.x)={vdd} v(xrs1.y)=0

.control
set num_threads=1
option reltol=1e-3 klu method=trap
save v(vdd) v(clk) v(ren) v(rwl15) v(rbl0) v(rbl1) v(q0) v(q1)
tran 100p 9n
rusage
set wr_singlescale
set wr_vecnames
wrdata path.txt v(vdd) v(clk) v(ren) v(rwl15) v(rbl0) v(rbl1) v(q0) v(q1)
.endc
.end

model bitline: RWL15 edge to the fall of RBL on the extracted column, read of 1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/inc/qload.sp

* precharge off at 1.25 ns, ROW15 up at 1.75 ns (50 %): PCH_N leads the
* wordline by about as much as in the macro. RWL15 comes from its own
* wl_driver, so that its edge has the macro's shape: the read port starts
* to conduct well before RWL's 50 % point, and a sharper edge would make the
* bitline stage 0.13 ns shorter at ss
.param edge=100p t_pch=1.25n t_row=1.75n
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VHI hi_d 0 {vdd}
VLO lo_d 0 0
VPCH pch_d 0 PWL(0 0 {t_pch-edge/2} 0 {t_pch+edge/2} {vdd})
RPCH pch_d pch_n 200
VROW row_d 0 PWL(0 0 {t_row-edge/2} 0 {t_row+edge/2} {vdd})
RROW15 row_d row15 200
RREN hi_d ren 200
RWEN lo_d wen 200
XWL15 row15 wen ren wwl15 rwl15 vdd 0 wl_driver
RPRK lo_d prk 200
RS lo_d s 200
RSB hi_d sb 200

* idle wordlines held low
RRWL0 lo_d rwl0 200
RRWL1 lo_d rwl1 200
RRWL2 lo_d rwl2 200
RRWL3 lo_d rwl3 200
RRWL4 lo_d rwl4 200
RRWL5 lo_d rwl5 200
RRWL6 lo_d rwl6 200
RRWL7 lo_d rwl7 200
RRWL8 lo_d rwl8 200
RRWL9 lo_d rwl9 200
RRWL10 lo_d rwl10 200
RRWL11 lo_d rwl11 200
RRWL12 lo_d rwl12 200
RRWL13 lo_d rwl13 200
RRWL14 lo_d rwl14 200
RWWL0 lo_d wwl0 200
RWWL1 lo_d wwl1 200
RWWL2 lo_d wwl2 200
RWWL3 lo_d wwl3 200
RWWL4 lo_d wwl4 200
RWWL5 lo_d wwl5 200
RWWL6 lo_d wwl6 200
RWWL7 lo_d wwl7 200
RWWL8 lo_d wwl8 200
RWWL9 lo_d wwl9 200
RWWL10 lo_d wwl10 200
RWWL11 lo_d wwl11 200
RWWL12 lo_d wwl12 200
RWWL13 lo_d wwl13 200
RWWL14 lo_d wwl14 200

* row 15 beyond the column pair: 14 read-port and 56 access gates and their
* wire, as cells/array.sp lumps them
Xlwwl15 0 wwl15 0 0 sg13_lv_nmos w=16.8u l=0.13u as=5.712p ad=5.712p ps=34.28u pd=34.28u
Xlrwl15 0 rwl15 0 0 sg13_lv_nmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XCwwwl15 wwl15 0 cparasitic c=15.47f
XCwrwl15 rwl15 0 cparasitic c=12.39f
XCkr15 wwl15 rwl15 cparasitic c=3.71f

* the column pair: 8 tiles, rows 2k and 2k+1
XT0 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl0 rwl0 wwl1 rwl1 s sb vdd 0 ss_tile
XT1 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl2 rwl2 wwl3 rwl3 s sb vdd 0 ss_tile
XT2 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl4 rwl4 wwl5 rwl5 s sb vdd 0 ss_tile
XT3 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl6 rwl6 wwl7 rwl7 s sb vdd 0 ss_tile
XT4 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl8 rwl8 wwl9 rwl9 s sb vdd 0 ss_tile
XT5 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl10 rwl10 wwl11 rwl11 s sb vdd 0 ss_tile
XT6 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl12 rwl12 wwl13 rwl13 s sb vdd 0 ss_tile
XT7 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl14 rwl14 wwl15 rwl15 s sb vdd 0 ss_tile

* write bitlines held at the last write (0)
.subckt blhold IN BL VDD VSS
XMP BL IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN BL IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends blhold
XH0 hi_d wbl0 vdd 0 blhold
XH1 lo_d wblb0 vdd 0 blhold
XH2 hi_d wbl1 vdd 0 blhold
XH3 lo_d wblb1 vdd 0 blhold

* precharge, keeper and sense on each read bitline, Q loaded
XPC0 pch_n prk rbl0 vdd 0 precharge
* ISOB high: the latch clear is off
XRS0 rbl0 ren vdd q0 vdd 0 read_sense
XQL0 q0 vddl 0 qload
XPC1 pch_n prk rbl1 vdd 0 precharge
XRS1 rbl1 ren vdd q1 vdd 0 read_sense
XQL1 q1 vddl 0 qload

* word 15 holds ones, every other row zeros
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

.csparam vstop={0.1*vdd}
.control
set num_threads=1
option reltol=1e-3 klu method=trap
save v(vdd) v(rwl15) v(rbl0) v(rbl1)
* 60 ns leaves room for a read port many times weaker than drawn; the run
* stops once a bitline is below a tenth of the supply
stop when v(rbl0) < $&vstop
tran 100p 60n
rusage
set wr_singlescale
set wr_vecnames
wrdata bitline.txt v(vdd) v(rwl15) v(rbl0) v(rbl1)
.endc
.end

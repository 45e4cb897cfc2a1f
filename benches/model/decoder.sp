model decoder: CLK through ctl, row_dec and wl_driver to RWL15, read of word 15
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model/periphery.sp

* one rising edge at 2 ns (50 %), the port inputs settled before it
.param edge=100p t_rise=2n
VDD vdd 0 {vdd}
VCLK clk_d 0 PULSE(0 {vdd} {t_rise-edge/2} {edge} {edge} {5n-edge} 10n)
RCLK clk_d clk 200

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

* the real column pair of rows 14 and 15: its read bitlines precharged and
* its write bitlines at the last write, each through 200 ohm; row 15 holds
* ones, so its read ports conduct as in the read
RS lo_d s 200
RSB hi_d sb 200
RRBL0 hi_d rbl0 200
RRBL1 hi_d rbl1 200
RWBL0 lo_d wbl0 200
RWBLB0 hi_d wblb0 200
RWBL1 lo_d wbl1 200
RWBLB1 hi_d wblb1 200
XT7 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1 wwl14 rwl14 wwl15 rwl15 s sb vdd 0 ss_tile
.ic v(xt7.xc00.q)=0 v(xt7.xc00.qb)={vdd} v(xt7.xc01.q)=0 v(xt7.xc01.qb)={vdd}
.ic v(xt7.xc10.q)={vdd} v(xt7.xc10.qb)=0 v(xt7.xc11.q)={vdd} v(xt7.xc11.qb)=0

.control
set num_threads=1
option reltol=1e-3 klu method=trap
save v(vdd) v(clk) v(ren) v(rwl15)
tran 100p 7n
rusage
set wr_singlescale
set wr_vecnames
wrdata decoder.txt v(vdd) v(clk) v(ren) v(rwl15)
.endc
.end

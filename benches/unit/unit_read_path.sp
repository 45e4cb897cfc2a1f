* unit_read_path: the read path of one column, from the CLK pin to Q

VDD vdd 0 {vdd}
VCLK clk0 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
RCLK clk0 CLK 200
VCE ce0 0 PWL(0 {vdd} 40.5n {vdd} 40.6n 0)
RCE ce0 CE 200
VWE we0 0 0
RWE we0 WE 200
VA0 a00 0 {vdd}
RA0 a00 A0 200
VA1 a10 0 {vdd}
RA1 a10 A1 200
VA2 a20 0 {vdd}
RA2 a20 A2 200
VA3 a30 0 {vdd}
RA3 a30 A3 200
VACC acc0 0 {vdd}
RACC acc0 ACC_EN 200
VPARK park0 0 0
RPARK park0 PARK 200
VQ15 q15 0 PWL(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd})

XCTL CLK CE WE A0 A1 A2 A3 ACC_EN PARK 0 AL0 AL1 AL2 AL3 ENB WEN WENB REN PCH_N CKI CKIB PRK vdd vdd 0 ctl
* ctl output wires
XCAL0 AL0 0 cparasitic c=9f
XCAL1 AL1 0 cparasitic c=9f
XCAL2 AL2 0 cparasitic c=9f
XCAL3 AL3 0 cparasitic c=9f
XCENB ENB 0 cparasitic c=34f
XCWEN WEN 0 cparasitic c=58f
XCREN REN 0 cparasitic c=58f
XCPCH PCH_N 0 cparasitic c=24f
XCCKI CKI 0 cparasitic c=24f
XCCKIB CKIB 0 cparasitic c=24f
XCWENB WENB 0 cparasitic c=24f
XCPRK PRK 0 cparasitic c=24f
* estimated loads: the other 15 precharges
XLPCH vdd PCH_N vdd vdd sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
* the other 15 read_sense REN inputs
XLRENN 0 REN 0 0 sg13_lv_nmos w=6.75u l=0.13u as=2.3p ad=2.3p ps=14.18u pd=14.18u
XLRENP vdd REN vdd vdd sg13_lv_pmos w=6.75u l=0.13u as=2.3p ad=2.3p ps=14.18u pd=14.18u
* 16 write drivers' latch enables
XLWENN 0 WEN 0 0 sg13_lv_nmos w=7.2u l=0.13u as=2.448p ad=2.448p ps=15.08u pd=15.08u
XLWENP vdd WEN vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLWENBN 0 WENB 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLWENBP vdd WENB vdd vdd sg13_lv_pmos w=14.4u l=0.13u as=4.896p ad=4.896p ps=29.48u pd=29.48u
XLCKIN 0 CKI 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLCKIP vdd CKI vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XLCKIBN 0 CKIB 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XLCKIBP vdd CKIB vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* PRK: the other 15 parks and 16 write drivers' NOR2 pairs
XLPRKN 0 PRK 0 0 sg13_lv_nmos w=11.85u l=0.13u as=4.03p ad=4.03p ps=24.38u pd=24.38u
XLPRKP vdd PRK vdd vdd sg13_lv_pmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u

XRD AL0 AL1 AL2 AL3 ENB R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 vdd 0 row_dec
* ROW wires: 10 um each
XCR0 R0 0 cparasitic c=3f
XCR1 R1 0 cparasitic c=3f
XCR2 R2 0 cparasitic c=3f
XCR3 R3 0 cparasitic c=3f
XCR4 R4 0 cparasitic c=3f
XCR5 R5 0 cparasitic c=3f
XCR6 R6 0 cparasitic c=3f
XCR7 R7 0 cparasitic c=3f
XCR8 R8 0 cparasitic c=3f
XCR9 R9 0 cparasitic c=3f
XCR10 R10 0 cparasitic c=3f
XCR11 R11 0 cparasitic c=3f
XCR12 R12 0 cparasitic c=3f
XCR13 R13 0 cparasitic c=3f
XCR14 R14 0 cparasitic c=3f
XCR15 R15 0 cparasitic c=3f
XWL0 R0 WEN REN WWL0 RWL0 vdd 0 wl_driver
XWL1 R1 WEN REN WWL1 RWL1 vdd 0 wl_driver
XWL2 R2 WEN REN WWL2 RWL2 vdd 0 wl_driver
XWL3 R3 WEN REN WWL3 RWL3 vdd 0 wl_driver
XWL4 R4 WEN REN WWL4 RWL4 vdd 0 wl_driver
XWL5 R5 WEN REN WWL5 RWL5 vdd 0 wl_driver
XWL6 R6 WEN REN WWL6 RWL6 vdd 0 wl_driver
XWL7 R7 WEN REN WWL7 RWL7 vdd 0 wl_driver
XWL8 R8 WEN REN WWL8 RWL8 vdd 0 wl_driver
XWL9 R9 WEN REN WWL9 RWL9 vdd 0 wl_driver
XWL10 R10 WEN REN WWL10 RWL10 vdd 0 wl_driver
XWL11 R11 WEN REN WWL11 RWL11 vdd 0 wl_driver
XWL12 R12 WEN REN WWL12 RWL12 vdd 0 wl_driver
XWL13 R13 WEN REN WWL13 RWL13 vdd 0 wl_driver
XWL14 R14 WEN REN WWL14 RWL14 vdd 0 wl_driver
XWL15 R15 WEN REN WWL15 RWL15 vdd 0 wl_driver
* wordline loads, 80 um of wire each; RWL's 16th gate is the real port below
.subckt wlload WWL RWL VSS
XLW VSS WWL VSS VSS sg13_lv_nmos w=19.2u l=0.13u as=6.53p ad=6.53p ps=39.08u pd=39.08u
XCW WWL VSS cparasitic c=24f
XLR VSS RWL VSS VSS sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XCR RWL VSS cparasitic c=24f
.ends wlload
XLL0 WWL0 RWL0 0 wlload
XLL1 WWL1 RWL1 0 wlload
XLL2 WWL2 RWL2 0 wlload
XLL3 WWL3 RWL3 0 wlload
XLL4 WWL4 RWL4 0 wlload
XLL5 WWL5 RWL5 0 wlload
XLL6 WWL6 RWL6 0 wlload
XLL7 WWL7 RWL7 0 wlload
XLL8 WWL8 RWL8 0 wlload
XLL9 WWL9 RWL9 0 wlload
XLL10 WWL10 RWL10 0 wlload
XLL11 WWL11 RWL11 0 wlload
XLL12 WWL12 RWL12 0 wlload
XLL13 WWL13 RWL13 0 wlload
XLL14 WWL14 RWL14 0 wlload
XLL15 WWL15 RWL15 0 wlload

* column under test
XPC PCH_N PRK RBL vdd 0 precharge
* ISOB high: the latch clear is off
XRS RBL REN vdd Q vdd 0 read_sense
* RBL wire, its coupling to the steady WBL and WBLB taken to ground
XCRBL RBL 0 cparasitic c=34f
* read ports; q of rows 0-14 at VDD, the keeper's worst case
.subckt rport RBL RWL QN VSS
XMA RBL RWL m VSS sg13_lv_nmos w=0.3u l=0.13u as=0.03p ad=0.102p ps=0.5u pd=1.28u
XMB m QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.015p ps=0.98u pd=0.35u
.ends rport
XP0 RBL RWL0 vdd 0 rport
XP1 RBL RWL1 vdd 0 rport
XP2 RBL RWL2 vdd 0 rport
XP3 RBL RWL3 vdd 0 rport
XP4 RBL RWL4 vdd 0 rport
XP5 RBL RWL5 vdd 0 rport
XP6 RBL RWL6 vdd 0 rport
XP7 RBL RWL7 vdd 0 rport
XP8 RBL RWL8 vdd 0 rport
XP9 RBL RWL9 vdd 0 rport
XP10 RBL RWL10 vdd 0 rport
XP11 RBL RWL11 vdd 0 rport
XP12 RBL RWL12 vdd 0 rport
XP13 RBL RWL13 vdd 0 rport
XP14 RBL RWL14 vdd 0 rport
XP15 RBL RWL15 q15 0 rport
* Q load: a next-stage inverter and 5 fF
XQN qo Q 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQP qo Q vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCQ Q 0 cparasitic c=5f

.save v(CLK) v(RWL15) v(RBL) v(Q) v(REN) v(PCH_N) v(XRS.RENB) v(XRS.SN) v(R15) v(ENB) v(R14) v(RWL14)
.tran 20p 52n
.csparam vh={vdd/2}
.csparam v90={0.9*vdd}
.csparam v10={0.1*vdd}
.control
run
* read 1 in cycle 1 (edge 15.05 ns): CLK -> RWL15 -> RBL -> Q
meas tran t_clk_rwl TRIG v(CLK) VAL=$&vh RISE=2 TARG v(RWL15) VAL=$&vh RISE=2
meas tran t_rwl_rbl TRIG v(RWL15) VAL=$&vh RISE=2 TARG v(RBL) VAL=$&vh FALL=1
meas tran t_rbl_q TRIG v(RBL) VAL=$&vh FALL=1 TARG v(Q) VAL=$&vh RISE=1
meas tran t_clk_q1 TRIG v(CLK) VAL=$&vh RISE=2 TARG v(Q) VAL=$&vh RISE=1
* the same for the second read 1 (cycle 3, edge 35.05 ns)
meas tran t_clk_q1b TRIG v(CLK) VAL=$&vh RISE=4 TARG v(Q) VAL=$&vh RISE=2
* read 0 in cycle 2 (edge 25.05 ns): Q falls
meas tran t_clk_q0 TRIG v(CLK) VAL=$&vh RISE=3 TARG v(Q) VAL=$&vh TD=25n FALL=1
* keeper: RBL and Q through the read 0's high phase and into the low phase
meas tran rbl_min0 MIN v(RBL) FROM=25.05n TO=30.5n
meas tran q_max0 MAX v(Q) FROM=28n TO=35n
* Q holds 1 through the idle cycle 4 (no access)
meas tran q_min4 MIN v(Q) FROM=42n TO=52n
* rising edge: PCH_N high (precharge off) before RWL15 starts to rise
meas tran t_pch_up TRIG v(CLK) VAL=$&vh RISE=2 TARG v(PCH_N) VAL=$&v90 RISE=2
meas tran t_rwl_up TRIG v(CLK) VAL=$&vh RISE=2 TARG v(RWL15) VAL=$&v10 RISE=2
* read 1's falling edge: RENB shuts the latch's PMOS side before PCH_N falls
meas tran t_ren_dn TRIG v(CLK) VAL=$&vh FALL=2 TARG v(REN) VAL=$&vh FALL=2
meas tran t_lat_dn TRIG v(CLK) VAL=$&vh FALL=2 TARG v(XRS.RENB) VAL=$&v90 RISE=2
meas tran t_pch_dn TRIG v(CLK) VAL=$&vh FALL=2 TARG v(PCH_N) VAL=$&v90 FALL=2
meas tran t_pch_dn50 TRIG v(CLK) VAL=$&vh FALL=2 TARG v(PCH_N) VAL=$&vh FALL=2
* precharge after the read 1: RBL back to 0.9 VDD within the low phase
meas tran t_pre TRIG v(CLK) VAL=$&vh FALL=2 TARG v(RBL) VAL=$&v90 RISE=1
let clk_rwl_ns = t_clk_rwl*1e9
let rwl_rbl_ns = t_rwl_rbl*1e9
let rbl_q_ns = t_rbl_q*1e9
let clk_q1_ns = t_clk_q1*1e9
let clk_q1b_ns = t_clk_q1b*1e9
let clk_q0_ns = t_clk_q0*1e9
let rbl_min0_v = rbl_min0
let q_max0_v = q_max0
let q_min4_v = q_min4
let pch_lead_ns = (t_rwl_up - t_pch_up)*1e9
let pch_lag_ns = (t_pch_dn50 - t_ren_dn)*1e9
let pch_after_latch_ns = (t_pch_dn - t_lat_dn)*1e9
let precharge_ns = t_pre*1e9
print clk_rwl_ns rwl_rbl_ns rbl_q_ns clk_q1_ns clk_q1b_ns clk_q0_ns
print rbl_min0_v q_max0_v q_min4_v
print pch_lead_ns pch_lag_ns pch_after_latch_ns precharge_ns
.endc
.end

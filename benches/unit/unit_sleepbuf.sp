* unit_sleepbuf: sleep_buffer driving the array's sleep gates (estimate)
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VREQ req0 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd})
RREQ req0 S_REQ 200
X1 S_REQ 0 0 S SB ISO ISOB PG_N vddb 0 sleep_buffer
* S load: 512 gates, channel ends at VDD (the larger load)
XLS vddl S vddl vddl sg13_lv_pmos w=76.8u l=1u as=26.1p ad=26.1p ps=154.3u pd=154.3u
XCS S 0 cparasitic c=420f
* SB load: 512 gates of W 0.15 and 512 of W 0.3
XLB1 0 SB 0 0 sg13_lv_nmos w=76.8u l=0.13u as=26.1p ad=26.1p ps=154.3u pd=154.3u
XLB2 0 SB 0 0 sg13_lv_nmos w=153.6u l=0.13u as=52.2p ad=52.2p ps=308u pd=308u
XCB SB 0 cparasitic c=420f
.save v(S_REQ) v(S) v(SB) i(VDDB)
.tran 5p 40n
.csparam vh={vdd/2}
.csparam v90={0.9*vdd}
.csparam v10={0.1*vdd}
.csparam vv={vdd}
.control
run
* sleep entry: S_REQ rises at 2 ns, S rises, SB falls
meas tran t_s_on TRIG v(S_REQ) VAL=$&vh RISE=1 TARG v(S) VAL=$&v90 RISE=1
meas tran t_sb_on TRIG v(S_REQ) VAL=$&vh RISE=1 TARG v(SB) VAL=$&v10 FALL=1
* wake: S_REQ falls at 12 ns, S falls, SB rises
meas tran t_s_off TRIG v(S_REQ) VAL=$&vh FALL=1 TARG v(S) VAL=$&v10 FALL=1
meas tran t_sb_off TRIG v(S_REQ) VAL=$&vh FALL=1 TARG v(SB) VAL=$&v90 RISE=1
* 50 % delays
meas tran d_s_off TRIG v(S_REQ) VAL=$&vh FALL=1 TARG v(S) VAL=$&vh FALL=1
meas tran d_sb_off TRIG v(S_REQ) VAL=$&vh FALL=1 TARG v(SB) VAL=$&vh RISE=1
* leakage of the buffer in sleep, mean over 30 to 40 ns
meas tran i_sleep AVG i(VDDB) FROM=30n TO=40n
let s_on_ns = t_s_on*1e9
let sb_on_ns = t_sb_on*1e9
let s_off_ns = t_s_off*1e9
let sb_off_ns = t_sb_off*1e9
let s_off50_ns = d_s_off*1e9
let sb_off50_ns = d_sb_off*1e9
let settle_ns = max(max(s_on_ns, sb_on_ns), max(s_off_ns, sb_off_ns))
let leak_sleep_na = -i_sleep*1e9
print s_on_ns sb_on_ns s_off_ns sb_off_ns s_off50_ns sb_off50_ns settle_ns leak_sleep_na
.endc
.end

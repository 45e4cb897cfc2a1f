model sense: RBL falling to Q through read_sense and its output latch
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/inc/qload.sp

* RBL falls from VDD at the rate that the fit took from the bitline bench
* (rate, V/ns, in the run folder's ramp.sp), from 2 ns on; REN is high
* throughout, so the latch is transparent
.include $SIGNOFF_DIR/ramp.sp
.param t_fall=2n
.csparam t_stop={t_fall + vdd/rate*1n + 3n}
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VRBL rbl_d 0 PWL(0 {vdd} {t_fall} {vdd} {t_fall + vdd/rate*1n} 0)
RRBL rbl_d rbl 200
VREN ren_d 0 {vdd}
RREN ren_d ren 200

* ISOB high: the latch clear is off
XRS rbl ren vdd q vdd 0 read_sense
XQL q vddl 0 qload

.control
set num_threads=1
option reltol=1e-3 klu method=trap
save v(vdd) v(rbl) v(xrs.sn) v(q)
tran 10p $&t_stop
rusage
set wr_singlescale
set wr_vecnames
wrdata sense.txt v(vdd) v(rbl) v(xrs.sn) v(q)
.endc
.end

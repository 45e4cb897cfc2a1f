read: the far word read at its slowest data, one read cycle measured
.include $ROOT/benches/inc/sram_macro.sp
.include $ROOT/benches/inc/read_host.sp
.include $ROOT/benches/inc/qload.sp

* supplies ramp from 0 V: at ss the operating point of the latches and
* cells failed or fell back to a transient. A point every 0.1 ns to 5 ns,
* since each is a breakpoint: one segment let the step grow to 0.4 ns
* where every latch first switches
VDD vdd 0 PWL(0 0 0.1n {0.05*vdd} 0.2n {0.10*vdd} 0.3n {0.15*vdd} 0.4n {0.20*vdd} 0.5n {0.25*vdd} 0.6n {0.30*vdd} 0.7n {0.35*vdd}
+ 0.8n {0.40*vdd} 0.9n {0.45*vdd} 1.0n {0.50*vdd} 1.1n {0.55*vdd} 1.2n {0.60*vdd} 1.3n {0.65*vdd} 1.4n {0.70*vdd} 1.5n {0.75*vdd}
+ 1.6n {0.80*vdd} 1.7n {0.85*vdd} 1.8n {0.90*vdd} 1.9n {0.95*vdd} 2.0n {vdd} 2.1n {vdd} 2.2n {vdd} 2.3n {vdd}
+ 2.4n {vdd} 2.5n {vdd} 2.6n {vdd} 2.7n {vdd} 2.8n {vdd} 2.9n {vdd} 3.0n {vdd} 3.1n {vdd}
+ 3.2n {vdd} 3.3n {vdd} 3.4n {vdd} 3.5n {vdd} 3.6n {vdd} 3.7n {vdd} 3.8n {vdd} 3.9n {vdd}
+ 4.0n {vdd} 4.1n {vdd} 4.2n {vdd} 4.3n {vdd} 4.4n {vdd} 4.5n {vdd} 4.6n {vdd} 4.7n {vdd}
+ 4.8n {vdd} 4.9n {vdd} 5.0n {vdd})
VDDL vddl 0 PWL(0 0 0.1n {0.05*vdd} 0.2n {0.10*vdd} 0.3n {0.15*vdd} 0.4n {0.20*vdd} 0.5n {0.25*vdd} 0.6n {0.30*vdd} 0.7n {0.35*vdd}
+ 0.8n {0.40*vdd} 0.9n {0.45*vdd} 1.0n {0.50*vdd} 1.1n {0.55*vdd} 1.2n {0.60*vdd} 1.3n {0.65*vdd} 1.4n {0.70*vdd} 1.5n {0.75*vdd}
+ 1.6n {0.80*vdd} 1.7n {0.85*vdd} 1.8n {0.90*vdd} 1.9n {0.95*vdd} 2.0n {vdd} 2.1n {vdd} 2.2n {vdd} 2.3n {vdd}
+ 2.4n {vdd} 2.5n {vdd} 2.6n {vdd} 2.7n {vdd} 2.8n {vdd} 2.9n {vdd} 3.0n {vdd} 3.1n {vdd}
+ 3.2n {vdd} 3.3n {vdd} 3.4n {vdd} 3.5n {vdd} 3.6n {vdd} 3.7n {vdd} 3.8n {vdd} 3.9n {vdd}
+ 4.0n {vdd} 4.1n {vdd} 4.2n {vdd} 4.3n {vdd} 4.4n {vdd} 4.5n {vdd} 4.6n {vdd} 4.7n {vdd}
+ 4.8n {vdd} 4.9n {vdd} 5.0n {vdd})
Xhost clk rst_n sleep_req ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 host_read
Xm clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep_req rst_n ready vdd vdd 0 sram_macro
Xl0 q0 vddl 0 qload
Xl1 q1 vddl 0 qload
Xl2 q2 vddl 0 qload
Xl3 q3 vddl 0 qload
Xl4 q4 vddl 0 qload
Xl5 q5 vddl 0 qload
Xl6 q6 vddl 0 qload
Xl7 q7 vddl 0 qload
Xl8 q8 vddl 0 qload
Xl9 q9 vddl 0 qload
Xl10 q10 vddl 0 qload
Xl11 q11 vddl 0 qload
Xl12 q12 vddl 0 qload
Xl13 q13 vddl 0 qload
Xl14 q14 vddl 0 qload
Xl15 q15 vddl 0 qload

.csparam vdd_c={vdd}
.control
set wr_singlescale
set wr_vecnames
let vd = $&vdd_c
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd)
+ v(xm.xtop.rwl15) v(xm.xtop.rbl15) v(xm.xtop.xrs15.sn) v(rst_n) v(xm.xtop.iso)
+ v(xm.xtop.vddp) v(xm.xtop.xwd0.m) v(xm.xtop.xwd0.m2)
* latch storage pairs, sampled where ISO falls
save xm.xtop.xwd0.m xm.xtop.xwd0.m2 xm.xtop.xwd0.a xm.xtop.xwd0.b xm.xtop.xwd1.m xm.xtop.xwd1.m2
+ xm.xtop.xwd1.a xm.xtop.xwd1.b xm.xtop.xwd2.m xm.xtop.xwd2.m2 xm.xtop.xwd2.a xm.xtop.xwd2.b
+ xm.xtop.xwd3.m xm.xtop.xwd3.m2 xm.xtop.xwd3.a xm.xtop.xwd3.b xm.xtop.xwd4.m xm.xtop.xwd4.m2
+ xm.xtop.xwd4.a xm.xtop.xwd4.b xm.xtop.xwd5.m xm.xtop.xwd5.m2 xm.xtop.xwd5.a xm.xtop.xwd5.b
+ xm.xtop.xwd6.m xm.xtop.xwd6.m2 xm.xtop.xwd6.a xm.xtop.xwd6.b xm.xtop.xwd7.m xm.xtop.xwd7.m2
+ xm.xtop.xwd7.a xm.xtop.xwd7.b xm.xtop.xwd8.m xm.xtop.xwd8.m2 xm.xtop.xwd8.a xm.xtop.xwd8.b
+ xm.xtop.xwd9.m xm.xtop.xwd9.m2 xm.xtop.xwd9.a xm.xtop.xwd9.b xm.xtop.xwd10.m xm.xtop.xwd10.m2
+ xm.xtop.xwd10.a xm.xtop.xwd10.b xm.xtop.xwd11.m xm.xtop.xwd11.m2 xm.xtop.xwd11.a xm.xtop.xwd11.b
+ xm.xtop.xwd12.m xm.xtop.xwd12.m2 xm.xtop.xwd12.a xm.xtop.xwd12.b xm.xtop.xwd13.m xm.xtop.xwd13.m2
+ xm.xtop.xwd13.a xm.xtop.xwd13.b xm.xtop.xwd14.m xm.xtop.xwd14.m2 xm.xtop.xwd14.a xm.xtop.xwd14.b
+ xm.xtop.xwd15.m xm.xtop.xwd15.m2 xm.xtop.xwd15.a xm.xtop.xwd15.b xm.xtop.xrs0.x xm.xtop.xrs0.y
+ xm.xtop.xrs1.x xm.xtop.xrs1.y xm.xtop.xrs2.x xm.xtop.xrs2.y xm.xtop.xrs3.x xm.xtop.xrs3.y
+ xm.xtop.xrs4.x xm.xtop.xrs4.y xm.xtop.xrs5.x xm.xtop.xrs5.y xm.xtop.xrs6.x xm.xtop.xrs6.y
+ xm.xtop.xrs7.x xm.xtop.xrs7.y xm.xtop.xrs8.x xm.xtop.xrs8.y xm.xtop.xrs9.x xm.xtop.xrs9.y
+ xm.xtop.xrs10.x xm.xtop.xrs10.y xm.xtop.xrs11.x xm.xtop.xrs11.y xm.xtop.xrs12.x xm.xtop.xrs12.y
+ xm.xtop.xrs13.x xm.xtop.xrs13.y xm.xtop.xrs14.x xm.xtop.xrs14.y xm.xtop.xrs15.x xm.xtop.xrs15.y
+ xm.xtop.xctl.cex xm.xtop.xctl.cel xm.xtop.xctl.welb xm.xtop.xctl.wel xm.xtop.xctl.acx xm.xtop.xctl.accl
+ xm.xtop.xctl.a0x xm.xtop.xctl.a0y xm.xtop.xctl.a1x xm.xtop.xctl.a1y xm.xtop.xctl.a2x xm.xtop.xctl.a2y
+ xm.xtop.xctl.a3x xm.xtop.xctl.a3y
* reltol above the configuration's 1e-4, which is set for the leak bench's
* pA. Gear steps at XSPICE's trtol of 1: damped trapezoidal ones stopped at
* random corners once the periphery sat behind its header, and with trtol 3
* this deck stopped in the read of all ones at ss (doc/failures.rst). No
* rshunt here, which would add 1.5 % to the read energy
option reltol=1e-3 klu method=gear
* 2 ns past the program: ISO falls after the second reset at 70 ns
tran 100p 72n 0 1n
rusage all
wrdata read.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd)
+ v(xm.xtop.rwl15) v(xm.xtop.rbl15) v(xm.xtop.xrs15.sn) v(rst_n) v(xm.xtop.iso)
+ v(xm.xtop.vddp) v(xm.xtop.xwd0.m) v(xm.xtop.xwd0.m2)
* latches at each fall of ISO, while ISO is still high: one sample a reset
let v90 = 0.9 * vd
echo "vdd $&vd" > latch.txt
let k = 1
while k le 2
  unlet tiso
  meas tran tiso when v(xm.xtop.iso)=$&v90 fall=$&k
  echo "sample $&tiso" >> latch.txt
  unlet vn
  meas tran vn find v(xm.xtop.iso) at=$&tiso
  echo "iso $&vn" >> latch.txt
  foreach n xm.xtop.xwd0.m xm.xtop.xwd0.m2 xm.xtop.xwd0.a xm.xtop.xwd0.b xm.xtop.xwd1.m xm.xtop.xwd1.m2
+ xm.xtop.xwd1.a xm.xtop.xwd1.b xm.xtop.xwd2.m xm.xtop.xwd2.m2 xm.xtop.xwd2.a xm.xtop.xwd2.b
+ xm.xtop.xwd3.m xm.xtop.xwd3.m2 xm.xtop.xwd3.a xm.xtop.xwd3.b xm.xtop.xwd4.m xm.xtop.xwd4.m2
+ xm.xtop.xwd4.a xm.xtop.xwd4.b xm.xtop.xwd5.m xm.xtop.xwd5.m2 xm.xtop.xwd5.a xm.xtop.xwd5.b
+ xm.xtop.xwd6.m xm.xtop.xwd6.m2 xm.xtop.xwd6.a xm.xtop.xwd6.b xm.xtop.xwd7.m xm.xtop.xwd7.m2
+ xm.xtop.xwd7.a xm.xtop.xwd7.b xm.xtop.xwd8.m xm.xtop.xwd8.m2 xm.xtop.xwd8.a xm.xtop.xwd8.b
+ xm.xtop.xwd9.m xm.xtop.xwd9.m2 xm.xtop.xwd9.a xm.xtop.xwd9.b xm.xtop.xwd10.m xm.xtop.xwd10.m2
+ xm.xtop.xwd10.a xm.xtop.xwd10.b xm.xtop.xwd11.m xm.xtop.xwd11.m2 xm.xtop.xwd11.a xm.xtop.xwd11.b
+ xm.xtop.xwd12.m xm.xtop.xwd12.m2 xm.xtop.xwd12.a xm.xtop.xwd12.b xm.xtop.xwd13.m xm.xtop.xwd13.m2
+ xm.xtop.xwd13.a xm.xtop.xwd13.b xm.xtop.xwd14.m xm.xtop.xwd14.m2 xm.xtop.xwd14.a xm.xtop.xwd14.b
+ xm.xtop.xwd15.m xm.xtop.xwd15.m2 xm.xtop.xwd15.a xm.xtop.xwd15.b xm.xtop.xrs0.x xm.xtop.xrs0.y
+ xm.xtop.xrs1.x xm.xtop.xrs1.y xm.xtop.xrs2.x xm.xtop.xrs2.y xm.xtop.xrs3.x xm.xtop.xrs3.y
+ xm.xtop.xrs4.x xm.xtop.xrs4.y xm.xtop.xrs5.x xm.xtop.xrs5.y xm.xtop.xrs6.x xm.xtop.xrs6.y
+ xm.xtop.xrs7.x xm.xtop.xrs7.y xm.xtop.xrs8.x xm.xtop.xrs8.y xm.xtop.xrs9.x xm.xtop.xrs9.y
+ xm.xtop.xrs10.x xm.xtop.xrs10.y xm.xtop.xrs11.x xm.xtop.xrs11.y xm.xtop.xrs12.x xm.xtop.xrs12.y
+ xm.xtop.xrs13.x xm.xtop.xrs13.y xm.xtop.xrs14.x xm.xtop.xrs14.y xm.xtop.xrs15.x xm.xtop.xrs15.y
+ xm.xtop.xctl.cex xm.xtop.xctl.cel xm.xtop.xctl.welb xm.xtop.xctl.wel xm.xtop.xctl.acx xm.xtop.xctl.accl
+ xm.xtop.xctl.a0x xm.xtop.xctl.a0y xm.xtop.xctl.a1x xm.xtop.xctl.a1y xm.xtop.xctl.a2x xm.xtop.xctl.a2y
+ xm.xtop.xctl.a3x xm.xtop.xctl.a3y
    unlet vn
    meas tran vn find v($n) at=$&tiso
    echo "$n $&vn" >> latch.txt
  end
  let k = k + 1
end
.endc
.end

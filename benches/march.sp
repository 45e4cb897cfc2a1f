march: checkerboard and its inverse written to all 16 words and read back
.include $ROOT/benches/inc/sram_macro.sp
.include $ROOT/benches/inc/march_host.sp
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
Xhost clk rst_n sleep_req ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 host_march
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

.control
* stored nodes of tile 7_7 for the written '1' (DR-3)
set wr_singlescale
set wr_vecnames
save v(xm.xtop.xarr.xt7_7.xc00_q) v(xm.xtop.xarr.xt7_7.xc00_qb) v(xm.xtop.xarr.xt7_7.xc01_q) v(xm.xtop.xarr.xt7_7.xc01_qb) v(xm.xtop.xarr.xt7_7.xc10_q) v(xm.xtop.xarr.xt7_7.xc10_qb) v(xm.xtop.xarr.xt7_7.xc11_q) v(xm.xtop.xarr.xt7_7.xc11_qb)
+ v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* reltol above the configuration's 1e-4, which is set for the leak bench's
* pA. Gear steps at XSPICE's trtol of 1, and rshunt 1e9 (1 Gohm from every
* node to ground, about 1 nA a node) for the floating stack nodes: without
* them Newton failed once where eight or sixteen sense loops switch together
* and never recovered (doc/failures.rst). No figure here is a current
option reltol=2e-3 klu method=gear rshunt=1e9
tran 100p 670n 0 1n
rusage all
wrdata march.txt v(xm.xtop.xarr.xt7_7.xc00_q) v(xm.xtop.xarr.xt7_7.xc00_qb) v(xm.xtop.xarr.xt7_7.xc01_q) v(xm.xtop.xarr.xt7_7.xc01_qb) v(xm.xtop.xarr.xt7_7.xc10_q) v(xm.xtop.xarr.xt7_7.xc10_qb) v(xm.xtop.xarr.xt7_7.xc11_q) v(xm.xtop.xarr.xt7_7.xc11_qb)
+ v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end

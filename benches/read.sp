read: the far word read at its slowest data, one read cycle measured
.include $ROOT/benches/inc/sram_macro.sp
.include $ROOT/benches/inc/read_host.sp
.include $ROOT/benches/inc/qload.sp

* power-up: the supplies ramp from 0 V over the first 2 ns, so the operating
* point is solved with every node at 0 V (at the slow corner the macro's
* latches and cells left ngspice's operating point to its transient
* fallback, or failed it); RST_N is held low until 4 ns
VDD vdd 0 PWL(0 0 2n {vdd})
VDDL vddl 0 PWL(0 0 2n {vdd})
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

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd)
* logic levels and ns: the configuration's reltol (1e-4, for the pA of the
* leak bench) would cost twice the time points; the fourth tran argument
* lifts the step bound from the 100 ps print step to 1 ns. Trapezoidal
* integration damped by xmu 0.4: plain trap rang at the host's 200 ohm input
* nodes in the power-up ramp and stopped the run at ss with "timestep too
* small"
option reltol=1e-3 klu method=trap xmu=0.4
tran 100p 70n 0 1n
rusage all
wrdata read.txt v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd)
.endc
.end

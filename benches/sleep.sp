sleep: retention over 1 us of sleep, wake to the first read, reset in a sleep, blocked accesses
.include $ROOT/benches/inc/sram_macro.sp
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

* clock, typed out in .control. The host stops it, held low, for 950 ns of
* the first sleep, as an always-on host gates its clock while the memory
* sleeps; it runs for three edges after S_REQ rises and four up to the wake
VCLK clk_s 0 PWL(0 0 1n 0)
RCLK clk_s clk 200
* reset, pulsed in the second and fourth sleeps
VRST rst_s 0 PWL(0 0 3.95n 0 4.05n {vdd} 1414.95n {vdd} 1415.05n 0 1416.95n 0 1417.05n {vdd}
+ 1514.95n {vdd} 1515.05n 0 1516.95n 0 1517.05n {vdd})
RRST rst_s rst_n 200

* program inputs, typed out in .control
VSLP slp_s 0 PWL(0 0 1n 0)
RSLP slp_s sleep_req 200
VWE we_s 0 PWL(0 0 1n 0)
RWE we_s we 200
VA0 a0_s 0 PWL(0 0 1n 0)
RA0 a0_s a0 200
VA1 a1_s 0 PWL(0 0 1n 0)
RA1 a1_s a1 200
VA2 a2_s 0 PWL(0 0 1n 0)
RA2 a2_s a2 200
VA3 a3_s 0 PWL(0 0 1n 0)
RA3 a3_s a3 200
* even and odd data bits
VDE de_s 0 PWL(0 0 1n 0)
VDO do_s 0 PWL(0 0 1n 0)
RD0 de_s d0 200
RD1 do_s d1 200
RD2 de_s d2 200
RD3 do_s d3 200
RD4 de_s d4 200
RD5 do_s d5 200
RD6 de_s d6 200
RD7 do_s d7 200
RD8 de_s d8 200
RD9 do_s d9 200
RD10 de_s d10 200
RD11 do_s d11 200
RD12 de_s d12 200
RD13 do_s d13 200
RD14 de_s d14 200
RD15 do_s d15 200

* host's READY gate, in the bench and not in the IP: the program's CE
* passes only where READY was 1 at the last falling edge, and a forced
* access goes past it. Both CE programs lead by 50 ps, so CE is valid 1 ns
* before the edge at the pin
VCEP cep 0 PWL(0 0 1n 0)
VFC fc 0 PWL(0 0 1n 0)
Ahin [clk ready cep fc] [clk_h ready_h cep_h fc_h] host_adc
Ahck clk_h clkb_h host_inv
Ahrd ready_h clkb_h null null ready_s null host_dff
Ahce [cep_h ready_s] cer_h host_and
Ahfc [cer_h fc_h] ce_h host_or
Ahout [ce_h] [ce_s] host_dac
RCE ce_s ce 200
.model host_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model host_dac dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model host_inv d_inverter (rise_delay=1p fall_delay=1p)
.model host_and d_and (rise_delay=1p fall_delay=1p)
.model host_or d_or (rise_delay=1p fall_delay=1p)
.model host_dff d_dff (clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

Xm clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep_req rst_n ready vdd vdd 0 sram_macro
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
* program by rising edge k at k x 10 ns; forced: presented while READY = 0
*   RST_N low to 4 ns; edge 1 raises READY
*   2-17     write the checkerboard, word w = 0x5555 (w even), 0xAAAA (w odd)
*   18       read word 14 (0x5555): Q holds the complement of word 15
*   19-120   SLEEP_REQ = 1: parked at 19, S_REQ high from 20
*   120-121  forced read of word 13 (0xAAAA; a parked RBL would read 0xFFFF):
*            Q must keep word 15's 0xAAAA
*   121      SLEEP_REQ = 0: the wake edge (S_REQ high 101 cycles, 1.01 us)
*   122      read word 15 (0xAAAA: bit 15 = 1, RBL must fall; every Q bit changes)
*   123-138  read words 0-15
*   139-141  SLEEP_REQ = 1: parked at 139, S_REQ high from 140;
*            RST_N low 1415-1417 ns, in the middle of that sleep (DR-2)
*   140-142  forced write of 0x5555 (the complement) to word 3 (0xAAAA)
*   142      first edge after the reset: READY rises, ISO falls
*   143-144  read words 14 and 3 (Q is 0 after the reset)
*   145-147  SLEEP_REQ = 1: parked at 145, S_REQ high from 146
*   146-148  forced write of 0x5555 (the complement) to word 5 (0xAAAA)
*   148      SLEEP_REQ = 0: the wake edge
*   149      read word 5 (0xAAAA)
*   150-151  SLEEP_REQ = 1: parked at 150, S_REQ high from 151;
*            RST_N low 1515-1517 ns
*   151-152  forced read of word 12 (0x5555): Q keeps word 5's 0xAAAA
*            until the reset, then stays at the reset's 0
*   152      first edge after the reset (SLEEP_REQ = 0): READY rises, ISO falls
*   153      read word 12 (0x5555)
* one entry per edge: op (0 idle, 1 write, 2 read), word, sleep_req, fc
* (forced: CE past the READY gate), iv (write the complement)
let nedge = 153
let op = vector(nedge + 1) * 0
let wd = vector(nedge + 1) * 0
let sr = vector(nedge + 1) * 0
let fc = vector(nedge + 1) * 0
let iv = vector(nedge + 1) * 0
* ck: 1 where the clock pulses at edge k; 0 where the host has stopped it
let ck = vector(nedge + 1) * 0 + 1
let k = 23
while k le 117
  let ck[k] = 0
  let k = k + 1
end
let k = 2
while k le 17
  let op[k] = 1
  let wd[k] = k - 2
  let k = k + 1
end
let op[18] = 2
let wd[18] = 14
let k = 19
while k le 120
  let sr[k] = 1
  let k = k + 1
end
let k = 120
while k le 121
  let op[k] = 2
  let wd[k] = 13
  let fc[k] = 1
  let k = k + 1
end
let op[122] = 2
let wd[122] = 15
let k = 123
while k le 138
  let op[k] = 2
  let wd[k] = k - 123
  let k = k + 1
end
let k = 139
while k le 141
  let sr[k] = 1
  let k = k + 1
end
let k = 140
while k le 142
  let op[k] = 1
  let wd[k] = 3
  let fc[k] = 1
  let iv[k] = 1
  let k = k + 1
end
let op[143] = 2
let wd[143] = 14
let op[144] = 2
let wd[144] = 3
let k = 145
while k le 147
  let sr[k] = 1
  let k = k + 1
end
let k = 146
while k le 148
  let op[k] = 1
  let wd[k] = 5
  let fc[k] = 1
  let iv[k] = 1
  let k = k + 1
end
let op[149] = 2
let wd[149] = 5
let sr[150] = 1
let sr[151] = 1
let k = 151
while k le 152
  let op[k] = 2
  let wd[k] = 12
  let fc[k] = 1
  let k = k + 1
end
let op[153] = 2
let wd[153] = 12
* PWL points: a level is valid 1 ns before its edge and turns to its
* opposite 0.3 ns after it; v < 0 keeps the level. Points only where a
* level changes, because each PWL corner is a breakpoint
let npt = 2 * (1 + 4 * nedge)
foreach s cep fc slp we a0 a1 a2 a3 de do
  let p_$s = vector(npt) * 0
  let l_$s = 0
  let n_$s = 2
  let lead_$s = 0
end
let lead_cep = 50e-12
let lead_fc = 50e-12
let k = 1
while k le nedge
  let t = k * 10e-9
  let w = wd[k]
  let odd = w - 2 * floor(w / 2)
  let v_cep = (op[k] gt 0) * (fc[k] eq 0)
  let v_fc = fc[k] - (fc[k] eq 0)
  let v_slp = sr[k]
  let v_we = (op[k] eq 1) - (op[k] eq 0)
  let v_a0 = (op[k] gt 0) * (w - 2 * floor(w / 2)) - (op[k] eq 0)
  let v_a1 = (op[k] gt 0) * (floor(w / 2) - 2 * floor(w / 4)) - (op[k] eq 0)
  let v_a2 = (op[k] gt 0) * (floor(w / 4) - 2 * floor(w / 8)) - (op[k] eq 0)
  let v_a3 = (op[k] gt 0) * (floor(w / 8) - 2 * floor(w / 16)) - (op[k] eq 0)
  let v_de = (op[k] eq 1) * abs(1 - odd - iv[k]) - (op[k] ne 1)
  let v_do = (op[k] eq 1) * abs(odd - iv[k]) - (op[k] ne 1)
  if ck[k] eq 0
    foreach s cep fc slp we a0 a1 a2 a3 de do
      let v_$s = -1
    end
  end
  foreach s cep fc slp we a0 a1 a2 a3 de do
    if v_$s ge 0
      let lead = lead_$s
      let i = n_$s
      if v_$s ne l_$s
        let p_{$s}[i] = t - 1.1e-9 - lead
        let p_{$s}[i + 1] = l_$s * vd
        let p_{$s}[i + 2] = t - 1.0e-9 - lead
        let p_{$s}[i + 3] = v_$s * vd
        let i = i + 4
      end
      let p_{$s}[i] = t + 0.3e-9 - lead
      let p_{$s}[i + 1] = v_$s * vd
      let p_{$s}[i + 2] = t + 0.4e-9 - lead
      let p_{$s}[i + 3] = (1 - v_$s) * vd
      let n_$s = i + 4
      let l_$s = 1 - v_$s
    end
  end
  let k = k + 1
end
foreach s cep fc slp we a0 a1 a2 a3 de do
  let q_$s = p_{$s}[0, n_$s - 1]
end
* the clock: a 100 ps rise centred on each edge k where ck[k] = 1, a 100 ps
* fall 5 ns later; no points where it is stopped, so no breakpoints there
let nclk = 0
let k = 1
while k le nedge
  let nclk = nclk + ck[k]
  let k = k + 1
end
let p_clk = vector(2 * (1 + 4 * nclk)) * 0
let i = 2
let k = 1
while k le nedge
  if ck[k] gt 0
    let t = k * 10e-9
    let p_clk[i] = t - 0.05e-9
    let p_clk[i + 2] = t + 0.05e-9
    let p_clk[i + 3] = vd
    let p_clk[i + 4] = t + 4.95e-9
    let p_clk[i + 5] = vd
    let p_clk[i + 6] = t + 5.05e-9
    let i = i + 8
  end
  let k = k + 1
end
alter @vclk[pwl] = p_clk
alter @vcep[pwl] = q_cep
alter @vfc[pwl] = q_fc
alter @vslp[pwl] = q_slp
alter @vwe[pwl] = q_we
alter @va0[pwl] = q_a0
alter @va1[pwl] = q_a1
alter @va2[pwl] = q_a2
alter @va3[pwl] = q_a3
alter @vde[pwl] = q_de
alter @vdo[pwl] = q_do
save v(vdd) v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(rst_n) v(ready) v(xm.s_req) v(xm.xtop.s)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xm.xtop.xarr.xt7_7.xc00_q) v(xm.xtop.xarr.xt7_7.xc00_qb) v(xm.xtop.xarr.xt7_7.xc01_q) v(xm.xtop.xarr.xt7_7.xc01_qb)
+ v(xm.xtop.xarr.xt7_7.xc10_q) v(xm.xtop.xarr.xt7_7.xc10_qb) v(xm.xtop.xarr.xt7_7.xc11_q) v(xm.xtop.xarr.xt7_7.xc11_qb)
+ v(xm.xtop.iso) i(vdd)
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
* stop after edge 153's cycle
* reltol above the configuration's 1e-4, which is set for the leak bench's
* pA. Gear steps at XSPICE's trtol of 1, and rshunt 1e9 (1 Gohm from every
* node to ground, about 1 nA a node) for the floating stack nodes: without
* them Newton failed once where sixteen sense loops switch together and
* never recovered (doc/failures.rst). reset_idd_ua includes the shunts.
* The 0.2 ns step bound holds through the stopped clock too: with 5 ns the
* step doubled to 0.36 ns before a read's sense trip and the run stopped
option reltol=2e-3 klu method=gear rshunt=1e9
tran 100p 1540n 0 0.2n
rusage all
wrdata sleep.txt v(vdd) v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(rst_n) v(ready) v(xm.s_req) v(xm.xtop.s)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xm.xtop.xarr.xt7_7.xc00_q) v(xm.xtop.xarr.xt7_7.xc00_qb) v(xm.xtop.xarr.xt7_7.xc01_q) v(xm.xtop.xarr.xt7_7.xc01_qb)
+ v(xm.xtop.xarr.xt7_7.xc10_q) v(xm.xtop.xarr.xt7_7.xc10_qb) v(xm.xtop.xarr.xt7_7.xc11_q) v(xm.xtop.xarr.xt7_7.xc11_qb)
+ v(xm.xtop.iso) i(vdd)
* latches at each fall of ISO, while ISO is still high: one sample a reset
let v90 = 0.9 * vd
echo "vdd $&vd" > latch.txt
let k = 1
while k le 3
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

sleep: retention over 1 us of sleep, wake to the first read, reset in a sleep, blocked accesses
* Whole macro (transistor top + sleep sequencer in d_cosim,
* benches/inc/sram_macro.sp), every Q loaded by its next stage
* (benches/inc/qload.sp). The Python post measure/sleep.py reads sleep.txt
* and prints errors, wake_ns, reset_errors, blocked_errors, sleep_ns and the
* stored nodes' extremes after the release of S.
*
* Rising edge k at k x 10 ns (CLK high for the first half of each cycle).
* The host's program, edge by edge (typed out in .control below); "forced"
* is an access presented while READY = 0, which the macro must ignore:
*   RST_N low to 4 ns; edge 1 raises READY
*   2-17     write the checkerboard, word w = 0x5555 (w even), 0xAAAA (w odd)
*   18       read word 14 (0x5555): Q holds the complement of word 15
*   19-120   SLEEP_REQ = 1: parked at 19, S_REQ high from 20
*   119-121  forced read of word 13 (0xAAAA; a parked RBL would read 0xFFFF):
*            Q must keep word 14's 0x5555
*   121      SLEEP_REQ = 0: the wake edge (S_REQ high 101 cycles, 1.01 us)
*   122      read word 15 (0xAAAA: bit 15 = 1, RBL must fall; every Q bit changes)
*   123-138  read words 0-15
*   139-141  SLEEP_REQ = 1: parked at 139, S_REQ high from 140;
*            RST_N low 1415-1417 ns, in the middle of that sleep (DR-2)
*   140-142  forced write of 0x5555 (the complement) to word 3 (0xAAAA)
*   142      first edge after the reset: READY rises
*   143-158  read words 0-15 (reset_errors; word 3 at 146)
*   159-161  SLEEP_REQ = 1: parked at 159, S_REQ high from 160
*   160-162  forced write of 0x5555 (the complement) to word 5 (0xAAAA)
*   162      SLEEP_REQ = 0: the wake edge
*   163      read word 5 (0xAAAA)
*   164-165  SLEEP_REQ = 1: parked at 164, S_REQ high from 165;
*            RST_N low 1655-1657 ns
*   165-166  forced read of word 12 (0x5555): Q must keep word 5's 0xAAAA
*   166      first edge after the reset (SLEEP_REQ = 0): READY rises
*   167      read word 12 (0x5555)
* Clock: 100 MHz, except that the host stops it, held low, from edge 26 to
* edge 115 of the first sleep (900 ns), as an always-on host gates its clock
* while the memory sleeps; it runs for seven edges after the sleep entry and
* for the six before the wake edge, so the sleep is entered and left with
* the clock running. With the clock stopped the macro is static (PARK holds
* the precharge off, ACC_EN = 0 holds every wordline low), and the run takes
* a fraction of the time points.
* Host timing: CE, WE, A, D and SLEEP_REQ are valid from 1 ns before the
* edge that samples them and change to the opposite value 0.3 ns after it;
* at an idle edge WE, A and D keep their level. Every input is an ideal
* PWL source with 100 ps edges behind 200 ohm.
* The host is reactive: it samples READY at each falling edge of CLK and
* passes its program's CE only while that sample is 1; a forced access
* reaches the pin past that gate (XSPICE flop and gates below, in the
* bench, not in the IP). Its program expects READY at edges 121, 142, 162
* and 166 (DR-1, DR-2); a later READY holds reads back, and
* measure/sleep.py counts a read that did not happen as wrong bits.
.include $ROOT/benches/inc/sram_macro.sp
.include $ROOT/benches/inc/qload.sp

* power-up: the supplies ramp from 0 V over the first 2 ns, so the operating
* point is solved with every node at 0 V (at the slow corner the macro's
* latches and cells left ngspice's operating point to its transient
* fallback, or failed it); RST_N is held low until 4 ns
VDD vdd 0 PWL(0 0 2n {vdd})
VDDL vddl 0 PWL(0 0 2n {vdd})

* clock: rises through vdd/2 at k x 10 ns, 100 ps edges; the host stops it
* (held low) for edges 26-115 of the first sleep: typed out in .control
VCLK clk_s 0 PWL(0 0 1n 0)
RCLK clk_s clk 200
* reset: released at 4 ns; pulsed low in the middle of the second sleep
* and in the fourth
VRST rst_s 0 PWL(0 0 3.95n 0 4.05n {vdd} 1414.95n {vdd} 1415.05n 0 1416.95n 0 1417.05n {vdd}
+ 1654.95n {vdd} 1655.05n 0 1656.95n 0 1657.05n {vdd})
RRST rst_s rst_n 200

* the program's inputs: placeholders, typed out in .control (alter)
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
* write data: the checkerboard needs one level for the even bits, one for the
* odd (swapped for the complement)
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

* CE = (the program's CE and READY at the last falling edge of CLK) or the
* forced CE, which is passed straight through. Bridges at vdd/2 with 1 ps;
* both CE programs lead by 50 ps so that CE at the pin is valid about 1 ns
* before the edge after the 100 ps ramp (2 or 3 ps of bridge and gates on
* the way).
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
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep_req rst_n ready vdd 0 sram_macro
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
* --- the program, one entry per edge k: op (0 idle, 1 write, 2 read), word,
* sleep_req, fc (1: forced, CE past the READY gate), iv (1: write the
* complement of the checkerboard)
let nedge = 167
let op = vector(nedge + 1) * 0
let wd = vector(nedge + 1) * 0
let sr = vector(nedge + 1) * 0
let fc = vector(nedge + 1) * 0
let iv = vector(nedge + 1) * 0
* ck: 1 where the clock pulses at edge k; 0 where the host has stopped it
let ck = vector(nedge + 1) * 0 + 1
let k = 26
while k le 115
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
let k = 119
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
let k = 143
while k le 158
  let op[k] = 2
  let wd[k] = k - 143
  let k = k + 1
end
let k = 159
while k le 161
  let sr[k] = 1
  let k = k + 1
end
let k = 160
while k le 162
  let op[k] = 1
  let wd[k] = 5
  let fc[k] = 1
  let iv[k] = 1
  let k = k + 1
end
let op[163] = 2
let wd[163] = 5
let sr[164] = 1
let sr[165] = 1
let k = 165
while k le 166
  let op[k] = 2
  let wd[k] = 12
  let fc[k] = 1
  let k = k + 1
end
let op[167] = 2
let wd[167] = 12
* --- PWL points: at edge k a level v is reached 1 ns before the edge and
* left 0.3 ns after it for its opposite; v < 0 keeps the level (idle edge).
* The forced CE is 1 at a forced edge and keeps its level (0) elsewhere, so
* CE at the pin is the program's CE except at the forced edges.
let npt = 2 * (1 + 4 * nedge)
foreach s cep fc slp we a0 a1 a2 a3 de do
  let p_$s = vector(npt) * 0
  let l_$s = 0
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
  let i = 2 + 8 * (k - 1)
  foreach s cep fc slp we a0 a1 a2 a3 de do
    let lead = lead_$s
    if v_$s lt 0
      let von = l_$s
      let voff = l_$s
    else
      let von = v_$s
      let voff = 1 - v_$s
    end
    let p_{$s}[i] = t - 1.1e-9 - lead
    let p_{$s}[i + 1] = l_$s * vd
    let p_{$s}[i + 2] = t - 1.0e-9 - lead
    let p_{$s}[i + 3] = von * vd
    let p_{$s}[i + 4] = t + 0.3e-9 - lead
    let p_{$s}[i + 5] = von * vd
    let p_{$s}[i + 6] = t + 0.4e-9 - lead
    let p_{$s}[i + 7] = voff * vd
    let l_$s = voff
  end
  let k = k + 1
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
alter @vcep[pwl] = p_cep
alter @vfc[pwl] = p_fc
alter @vslp[pwl] = p_slp
alter @vwe[pwl] = p_we
alter @va0[pwl] = p_a0
alter @va1[pwl] = p_a1
alter @va2[pwl] = p_a2
alter @va3[pwl] = p_a3
alter @vde[pwl] = p_de
alter @vdo[pwl] = p_do
save v(vdd) v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(rst_n) v(ready) v(xm.s_req)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xm.xtop.xarr.xt7_7.xc00.q) v(xm.xtop.xarr.xt7_7.xc00.qb) v(xm.xtop.xarr.xt7_7.xc01.q) v(xm.xtop.xarr.xt7_7.xc01.qb)
+ v(xm.xtop.xarr.xt7_7.xc10.q) v(xm.xtop.xarr.xt7_7.xc10.qb) v(xm.xtop.xarr.xt7_7.xc11.q) v(xm.xtop.xarr.xt7_7.xc11.qb)
* stop after edge 167's cycle
* the ngspice default reltol (1e-3) for this whole-macro run: its figures are
* logic levels and ns, and the configuration's 1e-4 (for the pA of the leak
* bench) costs twice the time points; a 100 ps step bounds the time step
* (a 1 ns bound, tried for the 900 ns with the clock stopped, stopped the
* run at ss in the power-up ramp with "timestep too small")
option reltol=1e-3
tran 100p 1680n
wrdata sleep.txt v(vdd) v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(rst_n) v(ready) v(xm.s_req)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xm.xtop.xarr.xt7_7.xc00.q) v(xm.xtop.xarr.xt7_7.xc00.qb) v(xm.xtop.xarr.xt7_7.xc01.q) v(xm.xtop.xarr.xt7_7.xc01.qb)
+ v(xm.xtop.xarr.xt7_7.xc10.q) v(xm.xtop.xarr.xt7_7.xc10.qb) v(xm.xtop.xarr.xt7_7.xc11.q) v(xm.xtop.xarr.xt7_7.xc11.qb)
.endc
.end

* seq_dcosim: sleep_seq through d_cosim at one corner (scratch bench)
.include $ROOT/benches/inc/sleep_seq.sp

Vdd vdd 0 {vdd}
* clock: rises through vdd/2 at k x 10 ns
Vclk clk_s 0 PULSE(0 {vdd} 9.95n 100p 100p 4.9n 10n)
Rclk clk_s clk 200
* reset: released at 4 ns, pulsed low 95-97 ns (asleep since edge 9)
Vrst rst_s 0 PWL(0 0 3.95n 0 4.05n {vdd} 94.95n {vdd} 95.05n 0 96.95n 0 97.05n {vdd})
Rrst rst_s rst_n 200
* sleep_req: 1 for edges 2-6, 0 at 7, 1 for 8-11, 0 at 12
Vslp slp_s 0 PWL(0 0 14.95n 0 15.05n {vdd} 64.95n {vdd} 65.05n 0
+ 74.95n 0 75.05n {vdd} 114.95n {vdd} 115.05n 0)
Rslp slp_s sleep_req 200
* ce: an access at edge 2 (sleep waits), 1 at edges 5 and 6 (asleep: ignored)
Vce ce_s 0 PWL(0 0 14.95n 0 15.05n {vdd} 24.95n {vdd} 25.05n 0
+ 44.95n 0 45.05n {vdd} 64.95n {vdd} 65.05n 0)
Rce ce_s ce 200

Xseq clk rst_n sleep_req ce s_req park acc_en ready iso_req vdd 0 sleep_seq
* next stages: one kit inverter each
Xl1 s_req_b s_req vdd 0 sg13g2_inv_1
Xl2 park_b park vdd 0 sg13g2_inv_1
Xl3 acc_en_b acc_en vdd 0 sg13g2_inv_1
Xl4 ready_b ready vdd 0 sg13g2_inv_1
Xl5 iso_req_b iso_req vdd 0 sg13g2_inv_1

.save v(clk) v(rst_n) v(sleep_req) v(ce) v(s_req) v(park) v(acc_en) v(ready) v(iso_req)
.tran 10p 130n

.csparam vh={vdd/2}
.control
run
let vh = $&vh
* clock to output at edge 1 (READY rises) and edge 3 (READY falls)
meas tran tclk1 when v(clk)=vh rise=1
meas tran trdy1 when v(ready)=vh rise=1
meas tran tclk3 when v(clk)=vh rise=3
meas tran trdy3 when v(ready)=vh fall=1
let tco_rise_ns = (trdy1 - tclk1)*1e9
let tco_fall_ns = (trdy3 - tclk3)*1e9
print tco_rise_ns tco_fall_ns
* expected crossings: the edge (ns) that moves each output, 0 and 95 ns being
* the resets; each must come 0.25 to 0.45 ns after it, with no other crossing
compose e_s_req values 40 70 90 95
compose e_park values 30 70 80 95 110 120
compose e_acc_en values 10 30 70 80 100 110 120
compose e_ready values 10 30 70 80 100 110 120
compose e_iso_req values 0 10 95 100
let seq_errors = 0
foreach sig s_req park acc_en ready iso_req
  let e = e_$sig
  let d = v($sig) gt vh
  let n = length(d)
  let dd = d[1,n-1] - d[0,n-2]
  let nch = mean(abs(dd))*length(dd)
  let nexp = length(e)
  echo "$sig: $&nch crossings, $&nexp expected"
  * the count is a float sum: an exact compare fails on 1e-15
  if abs(nch - nexp) gt 0.5
    let seq_errors = seq_errors + 1
  end
  let j = 1
  while j le nexp
    meas tran tc when v($sig)=vh cross=$&j
    let late = tc*1e9 - e[j-1]
    echo "$sig crossing $&j at $&tc s, $&late ns after its edge"
    if late lt 0.25 or late gt 0.45
      let seq_errors = seq_errors + 1
    end
    let j = j + 1
  end
end
print seq_errors
wrdata seq_dcosim.txt v(clk) v(rst_n) v(sleep_req) v(ce) v(s_req) v(park) v(acc_en) v(ready) v(iso_req)
.endc
.end

standby: sleep current of the macro, periphery on VDD and array on VDDARRAY
.include $ROOT/benches/inc/sram_macro.sp
.include $ROOT/benches/inc/qload.sp

* supplies, 2 ns ramp with a point every 0.1 ns to 5 ns (breakpoints)
VDD vdd 0 PWL(0 0 0.1n {0.05*vdd} 0.2n {0.10*vdd} 0.3n {0.15*vdd} 0.4n {0.20*vdd} 0.5n {0.25*vdd} 0.6n {0.30*vdd} 0.7n {0.35*vdd}
+ 0.8n {0.40*vdd} 0.9n {0.45*vdd} 1.0n {0.50*vdd} 1.1n {0.55*vdd} 1.2n {0.60*vdd} 1.3n {0.65*vdd} 1.4n {0.70*vdd} 1.5n {0.75*vdd}
+ 1.6n {0.80*vdd} 1.7n {0.85*vdd} 1.8n {0.90*vdd} 1.9n {0.95*vdd} 2.0n {vdd} 2.1n {vdd} 2.2n {vdd} 2.3n {vdd}
+ 2.4n {vdd} 2.5n {vdd} 2.6n {vdd} 2.7n {vdd} 2.8n {vdd} 2.9n {vdd} 3.0n {vdd} 3.1n {vdd}
+ 3.2n {vdd} 3.3n {vdd} 3.4n {vdd} 3.5n {vdd} 3.6n {vdd} 3.7n {vdd} 3.8n {vdd} 3.9n {vdd}
+ 4.0n {vdd} 4.1n {vdd} 4.2n {vdd} 4.3n {vdd} 4.4n {vdd} 4.5n {vdd} 4.6n {vdd} 4.7n {vdd}
+ 4.8n {vdd} 4.9n {vdd} 5.0n {vdd})
VDDA vdda 0 PWL(0 0 0.1n {0.05*vdd} 0.2n {0.10*vdd} 0.3n {0.15*vdd} 0.4n {0.20*vdd} 0.5n {0.25*vdd} 0.6n {0.30*vdd} 0.7n {0.35*vdd}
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

* clock: five edges, then stopped low
VCLK clk_s 0 PWL(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+ 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0
+ 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0
+ 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0)
RCLK clk_s clk 200
VRST rst_s 0 PWL(0 0 3.95n 0 4.05n {vdd})
RRST rst_s rst_n 200
* sleep request, seen at edge 3
VSLP slp_s 0 PWL(0 0 28.9n 0 29n {vdd})
RSLP slp_s sleep_req 200

* no access
VIN in_s 0 0
RCE in_s ce 200
RWE in_s we 200
RA0 in_s a0 200
RA1 in_s a1 200
RA2 in_s a2 200
RA3 in_s a3 200
RD0 in_s d0 200
RD1 in_s d1 200
RD2 in_s d2 200
RD3 in_s d3 200
RD4 in_s d4 200
RD5 in_s d5 200
RD6 in_s d6 200
RD7 in_s d7 200
RD8 in_s d8 200
RD9 in_s d9 200
RD10 in_s d10 200
RD11 in_s d11 200
RD12 in_s d12 200
RD13 in_s d13 200
RD14 in_s d14 200
RD15 in_s d15 200

Xm clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep_req rst_n ready vdd vdda 0 sram_macro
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
save v(vdd) v(vdda) v(clk) v(ready) v(xm.park) v(xm.s_req) v(xm.xtop.s) v(xm.xtop.sb) i(vdd) i(vdda)

* VDDARRAY current of the lumped write-bitline loads
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  foreach line wbl wblb
    foreach dev a s
      save @n.xm.xtop.xarr.xl{$line}{$col}{$dev}.nsg13_lv_nmos[ide]
    end
  end
end

* Run 400 us of sleep, because the off stacks' inner nodes discharge through
* leakage alone and the lumped loads settle only after about 150 us at tt.
* reltol 1e-3 gives the same currents as 1e-4 with abstol 1e-14.
option reltol=1e-3 klu method=gear
tran 100p 400060n 0 1u
rusage
wrdata standby.txt all
.endc
.end

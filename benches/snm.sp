* snm: hold static noise margin of the sleepy-stack bitcell in sleep

Vdd vdd 0 {vdd}
Vs s_d 0 {vdd}
Rs s_d s 200
Vsb sb_d 0 0
Rsb sb_d sb 200
Vwwl wwl_d 0 0
Rwwl wwl_d wwl 200
Vbl bl_d 0 0
Rbl bl_d bl 200

* loop broken, both inputs swept together
Vin in_d 0 0
Rina in_d ina 200
Rinb in_d inb 200

* half A, qb -> q
XA ina qa bl wwl s sb vdd 0 ss_half
* half B, q -> qb; WBLB is parked at 0 like WBL, so it shares bl
XB inb qb bl wwl s sb vdd 0 ss_half

* loads: the other half's input
XLA qa la bl wwl s sb vdd 0 ss_half
XLB qb lb bl wwl s sb vdd 0 ss_half
* and on q the read port, RWL off and RBL parked
XLR1 bl 0 rn 0 sg13_lv_nmos w=0.3u l=0.13u as=0.03p ps=0.5u ad=0.102p pd=1.28u
XLR2 rn qa 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.015p pd=0.35u

.csparam vh={vdd}

.control
save v(ina) v(inb) v(qa) v(qb)
dc vin 0 $&vh 2m
set wr_singlescale
set wr_vecnames
wrdata snm.txt v(ina) v(qa) v(inb) v(qb)
.endc
.end

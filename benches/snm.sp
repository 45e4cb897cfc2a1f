* snm: hold static noise margin of the sleepy-stack bitcell in sleep
*
* The cell's loop is broken: two ss_half, half A (qb -> q) and half B
* (q -> qb), each driven from its own input through 200 ohm and swept
* together from 0 to {vdd} (DC), under sleep bias (S = VDD, SB = 0, WWL = 0,
* BL = 0 parked). Each output carries the stage it drives in the cell: the
* other half's input (a copy of ss_half, also asleep) and, for q, the read
* port's q-gated device. measure/snm.py forms the butterfly from the two
* voltage transfer curves and prints the side of the largest square in the
* smaller lobe. Mismatch comes from signoff's samples (no seed here).

Vdd vdd 0 {vdd}
Vs s_d 0 {vdd}
Rs s_d s 200
Vsb sb_d 0 0
Rsb sb_d sb 200
Vwwl wwl_d 0 0
Rwwl wwl_d wwl 200
Vbl bl_d 0 0
Rbl bl_d bl 200

* the sweep source, one 200 ohm feed to each half's input
Vin in_d 0 0
Rina in_d ina 200
Rinb in_d inb 200

* half A: IN = qb (here ina), OUT = q (qa), writes from WBL
XA ina qa bl wwl s sb vdd 0 ss_half
* half B: IN = q (here inb), OUT = qb (qb); its WBLB, parked at 0 like WBL, is bl too
XB inb qb bl wwl s sb vdd 0 ss_half

* loads: the input of the other half (its output left to itself) ...
XLA qa la bl wwl s sb vdd 0 ss_half
XLB qb lb bl wwl s sb vdd 0 ss_half
* ... and on q the read port's q-gated device (W 0.15), its RWL device off and RBL parked
XLR1 bl 0 rn 0 sg13_lv_nmos w=0.3u l=0.13u as=0.03p ps=0.5u ad=0.102p pd=1.28u
XLR2 rn qa 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ps=0.98u ad=0.015p pd=0.35u

* the sweep's end, for .control
.csparam vh={vdd}

.control
save v(ina) v(inb) v(qa) v(qb)
dc vin 0 $&vh 2m
set wr_singlescale
set wr_vecnames
wrdata snm.txt v(ina) v(qa) v(inb) v(qb)
.endc
.end

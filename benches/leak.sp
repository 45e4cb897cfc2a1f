* leak: sleep leakage per bit of ss_bitcell against the minimum 6T ref_6t

* each cell in sleep bias, every line and VSS on its own source
* ss_bitcell, q = 1
Vdd_ss1 vdd_ss1 0 {vdd}
Vss_ss1 vss_ss1 0 0
Vs_ss1 s_ss1_d 0 {vdd}
Rs_ss1 s_ss1_d s_ss1 200
Vsb_ss1 sb_ss1_d 0 0
Rsb_ss1 sb_ss1_d sb_ss1 200
Vwwl_ss1 wwl_ss1_d 0 0
Rwwl_ss1 wwl_ss1_d wwl_ss1 200
Vrwl_ss1 rwl_ss1_d 0 0
Rrwl_ss1 rwl_ss1_d rwl_ss1 200
Vwbl_ss1 wbl_ss1_d 0 0
Rwbl_ss1 wbl_ss1_d wbl_ss1 200
Vwblb_ss1 wblb_ss1_d 0 0
Rwblb_ss1 wblb_ss1_d wblb_ss1 200
Vrbl_ss1 rbl_ss1_d 0 0
Rrbl_ss1 rbl_ss1_d rbl_ss1 200
Xss1 wbl_ss1 wblb_ss1 rbl_ss1 wwl_ss1 rwl_ss1 s_ss1 sb_ss1 vdd_ss1 vss_ss1 ss_bitcell

* ss_bitcell, q = 0
Vdd_ss0 vdd_ss0 0 {vdd}
Vss_ss0 vss_ss0 0 0
Vs_ss0 s_ss0_d 0 {vdd}
Rs_ss0 s_ss0_d s_ss0 200
Vsb_ss0 sb_ss0_d 0 0
Rsb_ss0 sb_ss0_d sb_ss0 200
Vwwl_ss0 wwl_ss0_d 0 0
Rwwl_ss0 wwl_ss0_d wwl_ss0 200
Vrwl_ss0 rwl_ss0_d 0 0
Rrwl_ss0 rwl_ss0_d rwl_ss0 200
Vwbl_ss0 wbl_ss0_d 0 0
Rwbl_ss0 wbl_ss0_d wbl_ss0 200
Vwblb_ss0 wblb_ss0_d 0 0
Rwblb_ss0 wblb_ss0_d wblb_ss0 200
Vrbl_ss0 rbl_ss0_d 0 0
Rrbl_ss0 rbl_ss0_d rbl_ss0 200
Xss0 wbl_ss0 wblb_ss0 rbl_ss0 wwl_ss0 rwl_ss0 s_ss0 sb_ss0 vdd_ss0 vss_ss0 ss_bitcell

* ref_6t, q = 1
Vdd_rf1 vdd_rf1 0 {vdd}
Vss_rf1 vss_rf1 0 0
Vwl_rf1 wl_rf1_d 0 0
Rwl_rf1 wl_rf1_d wl_rf1 200
Vbl_rf1 bl_rf1_d 0 0
Rbl_rf1 bl_rf1_d bl_rf1 200
Vblb_rf1 blb_rf1_d 0 0
Rblb_rf1 blb_rf1_d blb_rf1 200
Xrf1 bl_rf1 blb_rf1 wl_rf1 vdd_rf1 vss_rf1 ref_6t

* ref_6t, q = 0
Vdd_rf0 vdd_rf0 0 {vdd}
Vss_rf0 vss_rf0 0 0
Vwl_rf0 wl_rf0_d 0 0
Rwl_rf0 wl_rf0_d wl_rf0 200
Vbl_rf0 bl_rf0_d 0 0
Rbl_rf0 bl_rf0_d bl_rf0 200
Vblb_rf0 blb_rf0_d 0 0
Rblb_rf0 blb_rf0_d blb_rf0 200
Xrf0 bl_rf0 blb_rf0 wl_rf0 vdd_rf0 vss_rf0 ref_6t

* ss_tile, checkerboard
* signoff puts the extracted tile here
Vdd_tile vdd_tile 0 {vdd}
Vss_tile vss_tile 0 0
Vs_tile s_tile_d 0 {vdd}
Rs_tile s_tile_d s_tile 200
Vsb_tile sb_tile_d 0 0
Rsb_tile sb_tile_d sb_tile 200
Vwwl0_tile wwl0_tile_d 0 0
Rwwl0_tile wwl0_tile_d wwl0_tile 200
Vrwl0_tile rwl0_tile_d 0 0
Rrwl0_tile rwl0_tile_d rwl0_tile 200
Vwwl1_tile wwl1_tile_d 0 0
Rwwl1_tile wwl1_tile_d wwl1_tile 200
Vrwl1_tile rwl1_tile_d 0 0
Rrwl1_tile rwl1_tile_d rwl1_tile 200
Vwbl0_tile wbl0_tile_d 0 0
Rwbl0_tile wbl0_tile_d wbl0_tile 200
Vrbl0_tile rbl0_tile_d 0 0
Rrbl0_tile rbl0_tile_d rbl0_tile 200
Vwblb0_tile wblb0_tile_d 0 0
Rwblb0_tile wblb0_tile_d wblb0_tile 200
Vwbl1_tile wbl1_tile_d 0 0
Rwbl1_tile wbl1_tile_d wbl1_tile 200
Vrbl1_tile rbl1_tile_d 0 0
Rrbl1_tile rbl1_tile_d rbl1_tile 200
Vwblb1_tile wblb1_tile_d 0 0
Rwblb1_tile wblb1_tile_d wblb1_tile 200
Xtile wbl0_tile rbl0_tile wblb0_tile wbl1_tile rbl1_tile wblb1_tile wwl0_tile rwl0_tile wwl1_tile rwl1_tile s_tile sb_tile vdd_tile vss_tile ss_tile

* stored states
* The operating point is solved with q and qb clamped, so the stacks' inner
* nodes start settled. The post averages the second half of the record.
.ic v(xss1.q)={vdd} v(xss1.qb)=0 v(xss0.q)=0 v(xss0.qb)={vdd}
.ic v(xrf1.q)={vdd} v(xrf1.qb)=0 v(xrf0.q)=0 v(xrf0.qb)={vdd}
.ic v(xtile.xc00.q)={vdd} v(xtile.xc00.qb)=0 v(xtile.xc01.q)=0 v(xtile.xc01.qb)={vdd}
.ic v(xtile.xc10.q)=0 v(xtile.xc10.qb)={vdd} v(xtile.xc11.q)={vdd} v(xtile.xc11.qb)=0

.tran 1n 200n

.control
* source currents and storage nodes
save v(vdd_ss1) v(xss1.q) v(xss0.q) v(xrf1.q) v(xrf0.q)
foreach c ss1 ss0
  foreach l dd ss s sb wwl rwl wbl wblb rbl
    save i(v{$l}_{$c})
  end
  * gate, drain and source currents of each device
  foreach d xa.xp1 xa.xp2 xa.xp3 xb.xp1 xb.xp2 xb.xp3
    foreach t ige ide ise
      save @n.x{$c}.{$d}.nsg13_lv_pmos[{$t}]
    end
  end
  foreach d xa.xn1 xa.xn2 xa.xn3 xa.xa1 xa.xa2 xa.xa3 xb.xn1 xb.xn2 xb.xn3 xb.xa1 xb.xa2 xb.xa3 xr1 xr2
    foreach t ige ide ise
      save @n.x{$c}.{$d}.nsg13_lv_nmos[{$t}]
    end
  end
end
foreach c rf1 rf0
  foreach l dd ss wl bl blb
    save i(v{$l}_{$c})
  end
  foreach d xp1 xp2
    foreach t ige ide ise
      save @n.x{$c}.{$d}.nsg13_lv_pmos[{$t}]
    end
  end
  foreach d xn1 xn2 xa1 xa2
    foreach t ige ide ise
      save @n.x{$c}.{$d}.nsg13_lv_nmos[{$t}]
    end
  end
end
foreach l dd ss s sb wwl0 rwl0 wwl1 rwl1 wbl0 rbl0 wblb0 wbl1 rbl1 wblb1
  save i(v{$l}_tile)
end
save v(xtile.xc00.q) v(xtile.xc01.q) v(xtile.xc10.q) v(xtile.xc11.q)
run
set wr_singlescale
set wr_vecnames
wrdata leak.txt all
.endc
.end

inv1_gate: the kit's sg13g2_inv_1 at a Liberty corner, DC, input low and high
* run by tools/inv1_gate.py, which puts the models and the cell above this deck

* input low
VDD0 vdd0 0 {vdd}
VSS0 vss0 0 0
VA0 a0_s 0 0
RA0 a0_s a0 200
X0 y0 a0 vdd0 vss0 sg13g2_inv_1

* input high
VDD1 vdd1 0 {vdd}
VSS1 vss1 0 0
VA1 a1_s 0 {vdd}
RA1 a1_s a1 200
X1 y1 a1 vdd1 vss1 sg13g2_inv_1

.control
op
* source currents, then each device's gate, drain and source current
* (PSP flips a PMOS's signs)
print i(vdd0) i(vss0) i(va0) v(y0) i(vdd1) i(vss1) i(va1) v(y1)
foreach c 0 1
  foreach t ige ide ise
    print @n.x{$c}.xn0.nsg13_lv_nmos[{$t}] @n.x{$c}.xp0.nsg13_lv_pmos[{$t}]
  end
end
.endc
.end

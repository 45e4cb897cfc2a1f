* sleep_seq: the sleep sequencer (rtl/sleep_seq.sv) in ngspice, through
* XSPICE d_cosim running Icarus (hand-written; bench side, not a cell).
*
* Ports: CLK RST_N SLEEP_REQ CE in; S_REQ PARK ACC_EN READY out; VDD VSS.
* The bridges take their levels from {vdd}, not from the VDD node, so VDD
* carries no current here; VSS is the reference of every bridge.
*
* In:  adc_bridge on each input, threshold vdd/2 both ways, 1 ps.
* Out: dac_bridge, 0 and {vdd}, 100 ps edges, vdd/2 for an unknown (so an
*      X shows); each output's receiving block has its own input gate.
* Clock to output: 0.35 ns from CLK at vdd/2 to the output at vdd/2 =
*      1 ps (adc) + 0.30 ns (d_cosim delay) + 50 ps (half the 100 ps ramp).
*      It is the clock-to-Q of the kit's sg13g2_dfrbp_1 at its slow corner
*      (sg13g2_stdcell_slow_1p08V_125C.lib): CLK->Q rise 0.344 ns, fall
*      0.320 ns at a 60 ps (20-80 %) clock slew into 5 fF; the larger is
*      taken. Its RESET_B->Q clear arc (0.43 ns) is not modelled apart:
*      reset is asynchronous and no edge races it.
*
* d_cosim loads build/rtl/sleep_seq.vvp (`make rtl`). signoff writes the
* project's root for $ROOT and links the file into the run folder.
* One instance per ngspice run: Icarus runs one simulation per process.
.subckt sleep_seq CLK RST_N SLEEP_REQ CE S_REQ PARK ACC_EN READY VDD VSS

Ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(SLEEP_REQ VSS) %vd(CE VSS)]
+ [clk_d rst_d slp_d ce_d] seq_adc
Aseq [clk_d rst_d slp_d ce_d] [sreq_d park_d accen_d ready_d] seq_rtl
Aout [sreq_d park_d accen_d ready_d]
+ [%vd(S_REQ VSS) %vd(PARK VSS) %vd(ACC_EN VSS) %vd(READY VSS)] seq_dac

.model seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sleep_seq.vvp"] delay=300p)

.ends sleep_seq

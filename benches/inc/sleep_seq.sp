* sleep_seq: rtl/sleep_seq.sv through d_cosim (Icarus), one instance per run
.subckt sleep_seq CLK RST_N SLEEP_REQ CE S_REQ PARK ACC_EN READY ISO_REQ VDD VSS

Ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(SLEEP_REQ VSS) %vd(CE VSS)]
+ [clk_d rst_d slp_d ce_d] seq_adc
Aseq [clk_d rst_d slp_d ce_d] [iso_d sreq_d park_d accen_d ready_d] seq_rtl
Aout [iso_d sreq_d park_d accen_d ready_d]
+ [%vd(ISO_REQ VSS) %vd(S_REQ VSS) %vd(PARK VSS) %vd(ACC_EN VSS) %vd(READY VSS)] seq_dac

* The bridges take their levels from {vdd}, so VDD carries no current.
* The 300 ps delay with the 1 ps adc and half the 100 ps edge gives
* 0.35 ns clock to output, the kit's sg13g2_dfrbp_1 at its slow corner.
.model seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/sleep_seq.vvp"] delay=300p)

.ends sleep_seq

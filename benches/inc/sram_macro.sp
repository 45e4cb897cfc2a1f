* sram_macro: the transistor top with the sleep sequencer, as a user sees it
.include $ROOT/cells/sram16x16.sp
.include sleep_seq.sp
.subckt sram_macro CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ SLEEP_REQ RST_N READY VDD VDDARRAY VSS

Xtop CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ ACC_EN PARK S_REQ ISO_REQ VDD VDDARRAY VSS sram16x16
Xseq CLK RST_N SLEEP_REQ CE S_REQ PARK ACC_EN READY ISO_REQ VDD VSS sleep_seq

.ends sram_macro

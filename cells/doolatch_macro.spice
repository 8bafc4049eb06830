.subckt doolatch_macro CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 BUSY VDDA VDDD VSS

* the sequencer netlist is synthesised into build/ and included by the testbench
Xsequencer CLK RST_N CEN WEN SLEEP A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 BUSY
+ ROW0 ROW1 ROW2 ROW3 WLEN EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WE WA SAE SLEEP_N DATA0 DATA1 DATA2 DATA3
+ VDDD VSS doolatch_sequencer

Xcore ROW0 ROW1 ROW2 ROW3 WLEN EQ0 EQ1 EQ2 EQ3 CSEL0 CSEL1 CSEL2 CSEL3 WE WA SAE SLEEP_N
+ DATA0 DATA1 DATA2 DATA3 Q0 Q1 Q2 Q3 VDDA VSS doolatch_core

.ends doolatch_macro

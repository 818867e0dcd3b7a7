* stand-in extracted netlist of the block in tiny.cdl
.subckt tiny a a_N y y_N PC0 DIS0 PC1 DIS1 VDD VSS
C0 a VSS 1.0f
C1 a_N VSS 1.0f
C2 n0 VSS 1.5f
C3 n0 y 0.5f
C4 n0_N VSS 2.105f
C5 y VSS 1.399f
C6 y_N VSS 2.0f
C7 a a_N 0.1f
.ends

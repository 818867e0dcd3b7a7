* spgal_and2 stand-in for the balance bench: plain capacitors on the rails and on the outputs, 1 Tohm to VSS
.subckt spgal_and2 A A_N B B_N Y Y_N PC DIS VDD VSS
CA A VSS 2f
CAN A_N VSS 2.2f
CB B VSS 3f
CBN B_N VSS 3f
CW1 Y VSS 1f
CW2 Y Y_N 0.5f
CW3 Y_N VSS 1.2f
RY Y VSS 1e12
RYN Y_N VSS 1e12
.ends

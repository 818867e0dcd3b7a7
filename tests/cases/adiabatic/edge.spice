* spgal_and2 stand-in: the output that the inputs select follows PC through a resistor
.subckt spgal_and2 A A_N B B_N Y Y_N PC DIS VDD VSS
BY drive_y VSS V = v(PC, VSS) * u(v(A, VSS) - 0.6) * u(v(B, VSS) - 0.6)
BYN drive_n VSS V = v(PC, VSS) * (1 - (1 - u(v(A_N, VSS) - 0.6)) * (1 - u(v(B_N, VSS) - 0.6)))
RY drive_y Y 100k
RYN drive_n Y_N 250k
RDIS DIS VSS 1meg
.ends

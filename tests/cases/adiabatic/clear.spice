* spgal_and2 stand-in: PC high charges the selected output to a fixed residual, DIS drains it
.subckt spgal_and2 A A_N B B_N Y Y_N PC DIS VDD VSS
BY level_y VSS V = 0.4 * u(v(A, VSS) - 0.6) * u(v(B, VSS) - 0.6)
* 0.3 V on Y_N in the states 00 and 10, 0.35 V in 01
BYN level_n VSS V = 0.3 * (1 - (1 - u(v(A_N, VSS) - 0.6)) * (1 - u(v(B_N, VSS) - 0.6))) + 0.05 * u(v(A_N, VSS) - 0.6) * (1 - u(v(B_N, VSS) - 0.6))
SY level_y charge_y PC VSS hold
SYN level_n charge_n PC VSS hold
RY charge_y Y 10k
RYN charge_n Y_N 10k
* drain conductance in proportion to DIS: 1/400k and 1/750k at 1.2 V
BDY Y VSS I = v(Y, VSS) * v(DIS, VSS) / 480k
BDYN Y_N VSS I = v(Y_N, VSS) * v(DIS, VSS) / 900k
.model hold sw vt=0.6 vh=0 ron=1 roff=1e12
.ends

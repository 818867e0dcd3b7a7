* spgal_and2 stand-in: the rails are sampled twice as PC rises, at 40% and at 55% of 1.2 V
.subckt spgal_and2 A A_N B B_N Y Y_N PC DIS VDD VSS
* track while PC is below the level, hold above it
SEA A early_a VSS PC early
SEAN A_N early_an VSS PC early
SEB B early_b VSS PC early
SEBN B_N early_bn VSS PC early
SLA A late_a VSS PC late
SLAN A_N late_an VSS PC late
SLB B late_b VSS PC late
SLBN B_N late_bn VSS PC late
CEA early_a VSS 1f
CEAN early_an VSS 1f
CEB early_b VSS 1f
CEBN early_bn VSS 1f
CLA late_a VSS 1f
CLAN late_an VSS 1f
CLB late_b VSS 1f
CLBN late_bn VSS 1f
.model early sw vt=-0.48 vh=0 ron=100 roff=1e12
.model late sw vt=-0.66 vh=0 ron=100 roff=1e12

* a rail low at the late sample but high at the early one gives half the swing, and a pair with
* neither rail high at the early sample makes both outputs glitch to 40% of PC above 0.48 V
BNULL null VSS V = 1 - (1 - (1 - u(v(early_a, VSS) - 0.6)) * (1 - u(v(early_an, VSS) - 0.6)))
+ * (1 - (1 - u(v(early_b, VSS) - 0.6)) * (1 - u(v(early_bn, VSS) - 0.6)))
BTRUE true VSS V = u(v(late_a, VSS) - 0.6) * u(v(late_b, VSS) - 0.6)
BFALSE false VSS V = 1 - (1 - u(v(late_an, VSS) - 0.6)) * (1 - u(v(late_bn, VSS) - 0.6))
BTRUEE true_early VSS V = u(v(early_a, VSS) - 0.6) * u(v(early_b, VSS) - 0.6)
BFALSEE false_early VSS V = 1 - (1 - u(v(early_an, VSS) - 0.6)) * (1 - u(v(early_bn, VSS) - 0.6))
BY drive_y VSS V = v(PC, VSS) * v(true, VSS) + (1 - v(true, VSS))
+ * (0.5 * v(PC, VSS) * v(true_early, VSS) + 0.4 * max(v(PC, VSS) - 0.48, 0) * v(null, VSS))
BYN drive_n VSS V = v(PC, VSS) * v(false, VSS) + (1 - v(false, VSS))
+ * (0.5 * v(PC, VSS) * v(false_early, VSS) + 0.4 * max(v(PC, VSS) - 0.48, 0) * v(null, VSS))
* at 4 fF the loaded output lags PC by 2 ns, so it reaches 90% only as the PC ramp ends
RY drive_y Y 500k
RYN drive_n Y_N 500k
RDIS DIS VSS 1meg
.ends

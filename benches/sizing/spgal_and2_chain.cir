spgal_and2 two-stage chain, hold after the inputs fall
.include corner.inc
.include spgal_and2.sp

* supplies and clocks, stage 1 one quarter behind stage 0
Vvdd vdd 0 {vdd}
Vpc0 pc0 0 PULSE(0 {vdd} 0 20n 20n 20n 80n)
Vdis0 dis0 0 PULSE(0 {vdd} 62n 1n 1n 14n 80n)
Vpc1 pc1 0 PULSE(0 {vdd} 20n 20n 20n 20n 80n)
Vdis1 dis1 0 PULSE(0 {vdd} 2n 1n 1n 14n 80n)

* stage 0 inputs AB = 11 from the phase before, recovering during the stage 0 hold
Va0 a0 0 PWL(0 {vdd} 20n {vdd} 40n 0 60n 0 80n {vdd} 100n {vdd} 120n 0)
Va0_n a0_n 0 0
Vb0 b0 0 PWL(0 {vdd} 20n {vdd} 40n 0 60n 0 80n {vdd} 100n {vdd} 120n 0)
Vb0_n b0_n 0 0

* stage 1 B held at 1
Vb1 b1 0 {vdd}
Vb1_n b1_n 0 0

* chain and wire loads
X0 a0 a0_n b0 b0_n y0 y0_n pc0 dis0 vdd 0 spgal_and2
X1 y0 y0_n b1 b1_n y1 y1_n pc1 dis1 vdd 0 spgal_and2
Cy0 y0 0 2f
Cy0_n y0_n 0 2f
Cy1 y1 0 2f
Cy1_n y1_n 0 2f

.tran 10p 160n 0 50p

* stage 0 in its hold quarter of cycle 1, 100 to 120 ns
* The min window opens 10 ps early, because ngspice leaves the time point at its start out.
.meas tran y0_min min v(y0) from=99.99n to=120n
.meas tran y0_end find v(y0) at=120n
.meas tran y0_n_max max v(y0_n) from=80n to=120n
.meas tran a0_end find v(a0) at=120n

* stage 0 low rail while stage 0 recovers
.meas tran y0_n_min min v(y0_n) from=120n to=140n

* stage 1 at the end of its hold quarter
.meas tran y1_end find v(y1) at=140n
.meas tran y1_n_max max v(y1_n) from=100n to=140n

.control
set num_threads=1
.endc

.end

spgal_and2 sizing bench on the schematic
.include corner.inc
.include spgal_and2.sp

* supplies and clocks
Vvdd vdd 0 {vdd}
Vpc pc 0 PULSE(0 {vdd} 0 20n 20n 20n 80n)
Vdis dis 0 PULSE(0 {vdd} 62n 1n 1n 14n 80n)

* inputs from the preceding phase
* cycles 0 to 4 carry AB = 11 00 01 10 11, and cycle 0 only settles the cell
Va a 0 PWL(0 {vdd} 20n {vdd} 40n 0 220n 0 240n {vdd} 260n {vdd} 280n 0 300n 0 320n {vdd} 340n {vdd} 360n 0)
Va_n a_n 0 PWL(0 0 60n 0 80n {vdd} 100n {vdd} 120n 0 140n 0 160n {vdd} 180n {vdd} 200n 0)
Vb b 0 PWL(0 {vdd} 20n {vdd} 40n 0 140n 0 160n {vdd} 180n {vdd} 200n 0 300n 0 320n {vdd} 340n {vdd} 360n 0)
Vb_n b_n 0 PWL(0 0 60n 0 80n {vdd} 100n {vdd} 120n 0 220n 0 240n {vdd} 260n {vdd} 280n 0)

* cell and loads
Xdut a a_n b b_n y y_n pc dis vdd 0 spgal_and2
Cy y 0 2f
Cy_n y_n 0 2f

.tran 10p 400n 0 50p

* AB = 00
.meas tran hold_00 find v(y_n) at=120n
.meas tran low_00 max v(y) from=80n to=120n
.meas tran residual_00 find v(y_n) at=140n
.meas tran discharge_00 trig at=142.5n targ v(y_n) val={0.1*vdd} fall=1 td=142n

* AB = 01
.meas tran hold_01 find v(y_n) at=200n
.meas tran low_01 max v(y) from=160n to=200n
.meas tran residual_01 find v(y_n) at=220n
.meas tran discharge_01 trig at=222.5n targ v(y_n) val={0.1*vdd} fall=1 td=222n

* AB = 10
.meas tran hold_10 find v(y_n) at=280n
.meas tran low_10 max v(y) from=240n to=280n
.meas tran residual_10 find v(y_n) at=300n
.meas tran discharge_10 trig at=302.5n targ v(y_n) val={0.1*vdd} fall=1 td=302n

* AB = 11
.meas tran hold_11 find v(y) at=360n
.meas tran low_11 max v(y_n) from=320n to=360n
.meas tran residual_11 find v(y) at=380n
.meas tran discharge_11 trig at=382.5n targ v(y) val={0.1*vdd} fall=1 td=382n

.control
set num_threads=1
.endc

.end

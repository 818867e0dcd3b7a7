sabl_and2 sizing bench on the schematic
.include corner.inc
.include sabl_and2.sp

* supplies and clock
Vvdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 100p 100p 39.9n 80n)

* inputs from operand registers, changing in the middle of precharge
* cycles 0 to 4 carry AB = 11 00 01 10 11, and cycle 0 only settles the cell
Va a 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 220n 0 220.1n {vdd})
Va_n a_n 0 PWL(0 0 60n 0 60.1n {vdd} 220n {vdd} 220.1n 0)
Vb b 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 140n 0 140.1n {vdd} 220n {vdd} 220.1n 0 300n 0 300.1n {vdd})
Vb_n b_n 0 PWL(0 0 60n 0 60.1n {vdd} 140n {vdd} 140.1n 0 220n 0 220.1n {vdd} 300n {vdd} 300.1n 0)

* cell and loads
Xdut a a_n b b_n y y_n clk vdd 0 sabl_and2
Cy y 0 10f
Cy_n y_n 0 10f

.tran 1p 400n 0 20p

* AB = 00
.meas tran delay_00 trig v(clk) val={vdd/2} rise=1 td=79n targ v(y_n) val={vdd/2} rise=1 td=79n
.meas tran rise_00 trig v(y_n) val={0.1*vdd} rise=1 td=79n targ v(y_n) val={0.9*vdd} rise=1 td=79n
.meas tran glitch_00 max v(y) from=80n to=120n
.meas tran internal_00 find par('max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m),v(xdut.w)))') at=119n
.meas tran reset_00 trig v(clk) val={vdd/2} fall=1 td=119n targ v(y_n) val={0.1*vdd} fall=1 td=119n
.meas tran idle_y_00 max v(y) from=122n to=160n
.meas tran idle_y_n_00 max v(y_n) from=122n to=160n

* AB = 01
.meas tran delay_01 trig v(clk) val={vdd/2} rise=1 td=159n targ v(y_n) val={vdd/2} rise=1 td=159n
.meas tran rise_01 trig v(y_n) val={0.1*vdd} rise=1 td=159n targ v(y_n) val={0.9*vdd} rise=1 td=159n
.meas tran glitch_01 max v(y) from=160n to=200n
.meas tran internal_01 find par('max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m),v(xdut.w)))') at=199n
.meas tran reset_01 trig v(clk) val={vdd/2} fall=1 td=199n targ v(y_n) val={0.1*vdd} fall=1 td=199n
.meas tran idle_y_01 max v(y) from=202n to=240n
.meas tran idle_y_n_01 max v(y_n) from=202n to=240n

* AB = 10
.meas tran delay_10 trig v(clk) val={vdd/2} rise=1 td=239n targ v(y_n) val={vdd/2} rise=1 td=239n
.meas tran rise_10 trig v(y_n) val={0.1*vdd} rise=1 td=239n targ v(y_n) val={0.9*vdd} rise=1 td=239n
.meas tran glitch_10 max v(y) from=240n to=280n
.meas tran internal_10 find par('max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m),v(xdut.w)))') at=279n
.meas tran reset_10 trig v(clk) val={vdd/2} fall=1 td=279n targ v(y_n) val={0.1*vdd} fall=1 td=279n
.meas tran idle_y_10 max v(y) from=282n to=320n
.meas tran idle_y_n_10 max v(y_n) from=282n to=320n

* AB = 11
.meas tran delay_11 trig v(clk) val={vdd/2} rise=1 td=319n targ v(y) val={vdd/2} rise=1 td=319n
.meas tran rise_11 trig v(y) val={0.1*vdd} rise=1 td=319n targ v(y) val={0.9*vdd} rise=1 td=319n
.meas tran glitch_11 max v(y_n) from=320n to=360n
.meas tran internal_11 find par('max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m),v(xdut.w)))') at=359n
.meas tran reset_11 trig v(clk) val={vdd/2} fall=1 td=359n targ v(y) val={0.1*vdd} fall=1 td=359n
.meas tran idle_y_11 max v(y) from=362n to=400n
.meas tran idle_y_n_11 max v(y_n) from=362n to=400n

.control
set num_threads=1
.endc

.end

sabl_xor3 sizing bench on the schematic
.include corner.inc
.include sabl_xor3.sp

* supplies and clock
Vvdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0 100p 100p 39.9n 80n)

* inputs from operand registers, changing in the middle of precharge
* cycles 0 to 8 carry ABC = 111 000 001 010 011 100 101 110 111, and cycle 0 only settles the cell
Va a 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 380n 0 380.1n {vdd})
Va_n a_n 0 PWL(0 0 60n 0 60.1n {vdd} 380n {vdd} 380.1n 0)
Vb b 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 220n 0 220.1n {vdd} 380n {vdd} 380.1n 0 540n 0 540.1n {vdd})
Vb_n b_n 0 PWL(0 0 60n 0 60.1n {vdd} 220n {vdd} 220.1n 0 380n 0 380.1n {vdd} 540n {vdd} 540.1n 0)
Vc c 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 140n 0 140.1n {vdd} 220n {vdd} 220.1n 0 300n 0 300.1n {vdd} 380n {vdd} 380.1n 0 460n 0 460.1n {vdd} 540n {vdd} 540.1n 0 620n 0 620.1n {vdd})
Vc_n c_n 0 PWL(0 0 60n 0 60.1n {vdd} 140n {vdd} 140.1n 0 220n 0 220.1n {vdd} 300n {vdd} 300.1n 0 380n 0 380.1n {vdd} 460n {vdd} 460.1n 0 540n 0 540.1n {vdd} 620n {vdd} 620.1n 0)

* cell and loads
Xdut a a_n b b_n c c_n y y_n clk vdd 0 sabl_xor3
Cy y 0 10f
Cy_n y_n 0 10f

.tran 1p 720n 0 20p

* ABC = 000
.meas tran delay_000 trig v(clk) val={vdd/2} rise=1 td=79n targ v(y_n) val={vdd/2} rise=1 td=79n
.meas tran rise_000 trig v(y_n) val={0.1*vdd} rise=1 td=79n targ v(y_n) val={0.9*vdd} rise=1 td=79n
.meas tran glitch_000 max v(y) from=80n to=120n
.meas tran internal_000 find par('max(max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m1),v(xdut.m2))),max(max(v(xdut.p1),v(xdut.p2)),v(xdut.w)))') at=119n
.meas tran reset_000 trig v(clk) val={vdd/2} fall=1 td=119n targ v(y_n) val={0.1*vdd} fall=1 td=119n
.meas tran idle_y_000 max v(y) from=122n to=160n
.meas tran idle_y_n_000 max v(y_n) from=122n to=160n

* ABC = 001
.meas tran delay_001 trig v(clk) val={vdd/2} rise=1 td=159n targ v(y) val={vdd/2} rise=1 td=159n
.meas tran rise_001 trig v(y) val={0.1*vdd} rise=1 td=159n targ v(y) val={0.9*vdd} rise=1 td=159n
.meas tran glitch_001 max v(y_n) from=160n to=200n
.meas tran internal_001 find par('max(max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m1),v(xdut.m2))),max(max(v(xdut.p1),v(xdut.p2)),v(xdut.w)))') at=199n
.meas tran reset_001 trig v(clk) val={vdd/2} fall=1 td=199n targ v(y) val={0.1*vdd} fall=1 td=199n
.meas tran idle_y_001 max v(y) from=202n to=240n
.meas tran idle_y_n_001 max v(y_n) from=202n to=240n

* ABC = 010
.meas tran delay_010 trig v(clk) val={vdd/2} rise=1 td=239n targ v(y) val={vdd/2} rise=1 td=239n
.meas tran rise_010 trig v(y) val={0.1*vdd} rise=1 td=239n targ v(y) val={0.9*vdd} rise=1 td=239n
.meas tran glitch_010 max v(y_n) from=240n to=280n
.meas tran internal_010 find par('max(max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m1),v(xdut.m2))),max(max(v(xdut.p1),v(xdut.p2)),v(xdut.w)))') at=279n
.meas tran reset_010 trig v(clk) val={vdd/2} fall=1 td=279n targ v(y) val={0.1*vdd} fall=1 td=279n
.meas tran idle_y_010 max v(y) from=282n to=320n
.meas tran idle_y_n_010 max v(y_n) from=282n to=320n

* ABC = 011
.meas tran delay_011 trig v(clk) val={vdd/2} rise=1 td=319n targ v(y_n) val={vdd/2} rise=1 td=319n
.meas tran rise_011 trig v(y_n) val={0.1*vdd} rise=1 td=319n targ v(y_n) val={0.9*vdd} rise=1 td=319n
.meas tran glitch_011 max v(y) from=320n to=360n
.meas tran internal_011 find par('max(max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m1),v(xdut.m2))),max(max(v(xdut.p1),v(xdut.p2)),v(xdut.w)))') at=359n
.meas tran reset_011 trig v(clk) val={vdd/2} fall=1 td=359n targ v(y_n) val={0.1*vdd} fall=1 td=359n
.meas tran idle_y_011 max v(y) from=362n to=400n
.meas tran idle_y_n_011 max v(y_n) from=362n to=400n

* ABC = 100
.meas tran delay_100 trig v(clk) val={vdd/2} rise=1 td=399n targ v(y) val={vdd/2} rise=1 td=399n
.meas tran rise_100 trig v(y) val={0.1*vdd} rise=1 td=399n targ v(y) val={0.9*vdd} rise=1 td=399n
.meas tran glitch_100 max v(y_n) from=400n to=440n
.meas tran internal_100 find par('max(max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m1),v(xdut.m2))),max(max(v(xdut.p1),v(xdut.p2)),v(xdut.w)))') at=439n
.meas tran reset_100 trig v(clk) val={vdd/2} fall=1 td=439n targ v(y) val={0.1*vdd} fall=1 td=439n
.meas tran idle_y_100 max v(y) from=442n to=480n
.meas tran idle_y_n_100 max v(y_n) from=442n to=480n

* ABC = 101
.meas tran delay_101 trig v(clk) val={vdd/2} rise=1 td=479n targ v(y_n) val={vdd/2} rise=1 td=479n
.meas tran rise_101 trig v(y_n) val={0.1*vdd} rise=1 td=479n targ v(y_n) val={0.9*vdd} rise=1 td=479n
.meas tran glitch_101 max v(y) from=480n to=520n
.meas tran internal_101 find par('max(max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m1),v(xdut.m2))),max(max(v(xdut.p1),v(xdut.p2)),v(xdut.w)))') at=519n
.meas tran reset_101 trig v(clk) val={vdd/2} fall=1 td=519n targ v(y_n) val={0.1*vdd} fall=1 td=519n
.meas tran idle_y_101 max v(y) from=522n to=560n
.meas tran idle_y_n_101 max v(y_n) from=522n to=560n

* ABC = 110
.meas tran delay_110 trig v(clk) val={vdd/2} rise=1 td=559n targ v(y_n) val={vdd/2} rise=1 td=559n
.meas tran rise_110 trig v(y_n) val={0.1*vdd} rise=1 td=559n targ v(y_n) val={0.9*vdd} rise=1 td=559n
.meas tran glitch_110 max v(y) from=560n to=600n
.meas tran internal_110 find par('max(max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m1),v(xdut.m2))),max(max(v(xdut.p1),v(xdut.p2)),v(xdut.w)))') at=599n
.meas tran reset_110 trig v(clk) val={vdd/2} fall=1 td=599n targ v(y_n) val={0.1*vdd} fall=1 td=599n
.meas tran idle_y_110 max v(y) from=602n to=640n
.meas tran idle_y_n_110 max v(y_n) from=602n to=640n

* ABC = 111
.meas tran delay_111 trig v(clk) val={vdd/2} rise=1 td=639n targ v(y) val={vdd/2} rise=1 td=639n
.meas tran rise_111 trig v(y) val={0.1*vdd} rise=1 td=639n targ v(y) val={0.9*vdd} rise=1 td=639n
.meas tran glitch_111 max v(y_n) from=640n to=680n
.meas tran internal_111 find par('max(max(max(v(xdut.nt),v(xdut.nf)),max(v(xdut.m1),v(xdut.m2))),max(max(v(xdut.p1),v(xdut.p2)),v(xdut.w)))') at=679n
.meas tran reset_111 trig v(clk) val={vdd/2} fall=1 td=679n targ v(y) val={0.1*vdd} fall=1 td=679n
.meas tran idle_y_111 max v(y) from=682n to=720n
.meas tran idle_y_n_111 max v(y_n) from=682n to=720n

.control
set num_threads=1
.endc

.end

* numqlo bank range and divider bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param code=0

* ENABLE
* The IP is enabled at the operating point, as in the quad bench. After an enable the divider
* line takes about 15 ns at ss_cold to recover from the divider's own kick before the first
* stage toggles at code 0, which the search's wait of two reference cycles covers.
ven ensrc 0 {vdd}
renlead ensrc en 100

* SECOND DIVIDER STAGE
* The first stage can start toggling only after the offset at 1 ns is over (about 10 ns at slow,
* hot corners), and the second stage then stays at its balance point. A second offset at 10 ns
* starts it.
ikicksecond 0 xdut.xdiv.q3p pulse(0 50u 10n 1n 1n 2n 1)

.control
set wr_singlescale
set wr_vecnames

* CODE 0, WITH DEVICE STRESS
* The divider is measured from 16 ns, after the second stage's offset. Each run keeps 21 periods
* of the divider output after that at the slowest corner, one more than the measure needs.
alterparam code = 0
reset
save v(xdut.ip) v(xdut.in) v(div_out) v(out_in) v(xdut.qp) v(xdut.qn)
save v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
tran 1p 38n 0 4p
wrdata range_code0.dat v(xdut.ip) v(xdut.in) v(div_out)
wrdata stress.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_in) v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
destroy all

* CODE 31
alterparam code = 31
reset
save v(xdut.ip) v(xdut.in) v(div_out)
tran 1p 43n 0 4p
wrdata range_code31.dat v(xdut.ip) v(xdut.in) v(div_out)
.endc
.end

* numqlo bank range and divider bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param code=0

* ENABLE
ven ensrc 0 pwl(0 0 0.5n 0 0.6n {vdd})
renlead ensrc en 100

.control
set wr_singlescale
set wr_vecnames

* CODE 0, WITH DEVICE STRESS
* Each run keeps 21 periods of the divider output after 8 ns at the slowest corner, one more than the
* measure needs.
alterparam code = 0
reset
save v(xdut.ip) v(xdut.in) v(div_out) v(out_in) v(xdut.qp) v(xdut.qn)
save v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
tran 1p 29n 0 4p
wrdata range_code0.dat v(xdut.ip) v(xdut.in) v(div_out)
wrdata stress.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_in) v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
destroy all

* CODE 31
alterparam code = 31
reset
save v(xdut.ip) v(xdut.in) v(div_out)
tran 1p 35n 0 4p
wrdata range_code31.dat v(xdut.ip) v(xdut.in) v(div_out)
.endc
.end

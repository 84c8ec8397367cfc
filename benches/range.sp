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

.control
set wr_singlescale
set wr_vecnames

* DIRECTION
* As in the quad bench, a pilot run with I kicked alone sets the sign of the Q kick.
set qamp = 25m
tran 1p 1.5n 0 4p
let vi = v(xdut.ip) - v(xdut.in)
let vq = v(xdut.qp) - v(xdut.qn)
let irise = 0
let inext = 0
let qrise = 0
meas tran irise when vi=0 rise=1 td=0.5n
meas tran inext when vi=0 rise=2 td=0.5n
meas tran qrise when vq=0 rise=1 td=$&irise
if inext <= irise | qrise <= irise
  echo "range: no direction found in the pilot run"
  quit 1
end
if qrise - irise > 0.5*(inext - irise)
  set qamp = -25m
end
echo "Q kick $qamp"
alterparam qkick = $qamp
destroy all

* CODE 0, WITH DEVICE STRESS
* The divider is measured from 4 ns, once both stages toggle and the kicked core has settled.
* Each run keeps 21 periods of the divider output after that at the slowest corner, one more than
* the measure needs.
alterparam code = 0
reset
save v(xdut.ip) v(xdut.in) v(div_out) v(out_in) v(xdut.qp) v(xdut.qn)
save v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
tran 1p 26n 0 4p
wrdata range_code0.dat v(xdut.ip) v(xdut.in) v(div_out)
wrdata stress.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_in) v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
destroy all

* CODE 31
alterparam code = 31
reset
save v(xdut.ip) v(xdut.in) v(div_out)
tran 1p 31n 0 4p
wrdata range_code31.dat v(xdut.ip) v(xdut.in) v(div_out)
.endc
.end

* numqlo quadrature bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param code=13

* ENABLE
* The IP is enabled at the operating point, so the bias lines start settled. Start-up after
* en is the start-up bench's, and the kicks of drive.spice start each run.
ven ensrc 0 {vdd}
renlead ensrc en 100

.control
set wr_singlescale
set wr_vecnames

* SEARCH AND WHOLE RUN OF THE CODE NEAREST 3960 MHZ
set bench = quad
.include $ROOT/benches/code_search.spice

* MEASUREMENT AT THE CHOSEN CODE
let supply = -(v(vdd)*i(vdd) + v(supref)*i(vsupref))
meas tran psupply avg supply from=3.5n to=9n
let power_mw = 1e3*psupply
print power_mw

wrdata quad.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_ip) v(out_in) v(out_qp) v(out_qn)
wrdata stress.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out_in) v(xdut.xcore.ti) v(xdut.xcore.tq) v(xdut.xcore.tci) v(xdut.xcore.gqp) v(xdut.xcore.xbanki_xa4) v(xdut.xcore.xbanki_g4) v(xdut.xcore.xbanki_xa0) v(xdut.xcore.xbanki_xb0) v(xdut.xcore.xbanki_g0) v(xdut.xbufi.tail)
.endc
.end

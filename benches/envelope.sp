* numqlo envelope growth after enable
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.param code=31

* ENABLE AND CODE
ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
renlead ensrc en 100
vcode codesrc 0 {vdd*floor(code/31)}
rb0 codesrc b0 1k
rb1 codesrc b1 1k
rb2 codesrc b2 1k
rb3 codesrc b3 1k
rb4 codesrc b4 1k

* KICK
* 0.1 fC across the I tank once the tails are on, far below the settled swing, so the envelope
* grows at the small-signal rate over more than 40 dB before it limits.
ikick xdut.in xdut.ip pulse(0 5u 2.5n 10p 10p 10p 1)

* DIVIDER START
ikickdiv1 0 xdut.xdiv.q1p pulse(0 50u 1.5n 1n 1n 2n 1)
ikickdiv2 0 xdut.xdiv.q3p pulse(0 50u 1.5n 1n 1n 2n 1)
ikickdummy1 0 xdut.xdummy.q1p pulse(0 50u 1.5n 1n 1n 2n 1)
ikickdummy2 0 xdut.xdummy.q3p pulse(0 50u 1.5n 1n 1n 2n 1)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.ip) v(xdut.in)
tran 2p 26n 0 10p
wrdata envelope.dat v(xdut.ip) v(xdut.in)
.endc
.end

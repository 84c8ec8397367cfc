* numqlo frequency settling after a kicked start
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param code=13

* ENABLE
ven ensrc 0 {vdd}
renlead ensrc en 100

.control
* Q kick of the direction that the core runs in at every sign-off corner
alterparam qkick = 25m
reset
save v(xdut.ip) v(xdut.in) v(vtune) v(xdut.xcore.vbv) v(xdut.xcore.vgip)
tran 1p 100n 0 4p
let vi = v(xdut.ip) - v(xdut.in)

* TWENTY PERIODS EARLY AND LATE
meas tran early0 when vi=0 rise=1 td=3.5n
meas tran early1 when vi=0 rise=21 td=3.5n
meas tran late0 when vi=0 rise=1 td=90n
meas tran late1 when vi=0 rise=21 td=90n
let f_early_ghz = 20/(early1 - early0)/1e9
let f_late_ghz = 20/(late1 - late0)/1e9
let settle_pct = 100*(f_early_ghz/f_late_ghz - 1)
meas tran vtune_early avg v(vtune) from=early0 to=early1
meas tran vtune_late avg v(vtune) from=late0 to=late1
print f_early_ghz f_late_ghz settle_pct
.endc
.end

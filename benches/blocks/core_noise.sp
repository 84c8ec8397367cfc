* numqlo noise current at the I tank of the running core
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/drive.spice
.param qkick=0

* ENABLED IP
ven ensrc 0 {vdd}
renlead ensrc en 100

* TEST CURRENT INTO THE I TANK
iprobe xdut.in xdut.ip dc 0 ac 1

* NOISE
* The caller sets code with .param and frequency with .csparam. Referred to the test current,
* the output noise is the noise current density across the I tank from every device of the IP,
* the bank's bias legs and the inductors included.
.control
noise v(xdut.ip, xdut.in) iprobe lin 1 $&frequency $&frequency
setplot noise1
let current_density = inoise_spectrum^2
print current_density
.endc
.end

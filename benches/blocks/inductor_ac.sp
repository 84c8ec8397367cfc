* numqlo tank inductor impedance
.include $ROOT/circuits/tank_inductor.spice

xl a 0 tank_inductor
iprobe 0 a dc 0 ac 1

* The caller sets frequency with .csparam.
.control
ac lin 1 $&frequency $&frequency
let resistance = real(v(a))
let reactance = imag(v(a))
print resistance reactance
.endc
.end

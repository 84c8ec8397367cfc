* numqlo tank admittance of the disabled core at each bank code
.include $ROOT/circuits/tank_inductor.spice
.csparam supply={vdd}

* DISABLED CORE
* Only the core and its bias, because the loads that the buffers and wiring add are the same at
* every code and go into the fixed capacitance.
vdd vdd 0 {vdd}
vsupref supref 0 {vdd}
iref supref iref dc 100u
xbias iref nb_core nb_cpl nb_buf nb_div vdd 0 bias
xcore ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl 0 vtune vdd 0 qvco_core
xlip vdd ip tank_inductor
xlin vdd in tank_inductor
xlqp vdd qp tank_inductor
xlqn vdd qn tank_inductor

* TUNING INPUT
* Held at vdd/2 through 10k, as a PLL precharges its loop filter before the search.
vtunesrc tunesrc 0 {vdd/2}
rtunesrc tunesrc vtune 10k

* BANK CODE
vb0 b0src 0 0
vb1 b1src 0 0
vb2 b2src 0 0
vb3 b3src 0 0
vb4 b4src 0 0
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k
rb4 b4src b4 1k

* TEST CURRENT INTO THE I TANK
iprobe in ip dc 0 ac 1

* SWEEP
* The caller sets frequency with .csparam. The impedance across the I tank includes its two
* inductors, which the model takes out with the inductor's own run.
.control
let code = 0
let bit = 0
let level = 0
while code <= 31
  let bit = floor(code/16) - 2*floor(code/32)
  let level = bit*supply
  alter vb4 dc = $&level
  let bit = floor(code/8) - 2*floor(code/16)
  let level = bit*supply
  alter vb3 dc = $&level
  let bit = floor(code/4) - 2*floor(code/8)
  let level = bit*supply
  alter vb2 dc = $&level
  let bit = floor(code/2) - 2*floor(code/4)
  let level = bit*supply
  alter vb1 dc = $&level
  let bit = code - 2*floor(code/2)
  let level = bit*supply
  alter vb0 dc = $&level
  ac lin 1 $&frequency $&frequency
  let impedance = v(ip) - v(in)
  let resistance = real(impedance)
  let reactance = imag(impedance)
  print code resistance reactance
  destroy all
  let code = code + 1
end
.endc
.end

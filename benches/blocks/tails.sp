* numqlo core and coupling tail currents
vdd vdd 0 {vdd}
vsupref supref 0 {vdd}
iref supref iref dc 100u
xbias iref nb_core nb_cpl nb_buf nb_div vdd 0 bias

* TUNING INPUT, BOTH CORES
* Held at vdd/2 through 10k, as a PLL precharges its loop filter before the search.
vtunesrc tunesrc 0 {vdd/2}
rtunesrc tunesrc vtune 10k

* TWO ENABLED CORES AT CODE 0
* Both tanks of each core sit at vdd through a meter. The second core has its coupling tails
* off, so the difference of the two meters is the coupling current.
xwith ipw inw qpw qnw 0 0 0 0 0 nb_core nb_cpl vdd vtune vdd 0 qvco_core
xwithout ipo ino qpo qno 0 0 0 0 0 nb_core 0 vdd vtune vdd 0 qvco_core
vwip vdd ipw 0
vwin vdd inw 0
vwqp vdd qpw 0
vwqn vdd qnw 0
voip vdd ipo 0
voin vdd ino 0
voqp vdd qpo 0
voqn vdd qno 0

.control
op
let with_coupling = i(vwip) + i(vwin)
let core_only = i(voip) + i(voin)
let q_with_coupling = i(vwqp) + i(vwqn)
let q_core_only = i(voqp) + i(voqn)
print with_coupling core_only q_with_coupling q_core_only
.endc
.end

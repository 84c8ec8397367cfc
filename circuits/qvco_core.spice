.subckt qvco_core ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl en vtune vdd vss

* The enable switches sit between the pairs and their tails. The tail sources stay on vss
* and their gates stay biased, so enabling hands only the tails' channel charge to the gate
* lines, which the bias block takes out within a few ns.

* I CORE
xmi1 ip in ti vss sg13_lv_nmos w=60u l=0.13u ng=15         ; gm for start-up at ss_hot and code 31, same tail current
xmi2 in ip ti vss sg13_lv_nmos w=60u l=0.13u ng=15    ; twin of xmi1
xmei ti en si vss sg13_lv_nmos w=120u l=0.13u ng=20        ; enable above the tail, a cascode when on
xmti si nb_core vss vss sg13_lv_nmos w=192u l=1u ng=32     ; 96 units, 2.4 mA

* I COUPLING, DRIVEN BY Q
xmci1 ip gqp tci vss sg13_lv_nmos w=20u l=0.13u ng=5       ; its gate sets the lag with xrci1
xmci2 in gqn tci vss sg13_lv_nmos w=20u l=0.13u ng=5    ; twin of xmci1
xmeci tci en sci vss sg13_lv_nmos w=54u l=0.13u ng=9    ; enable above the tail, as wide as its units
xmtci sci nb_cpl vss vss sg13_lv_nmos w=88u l=1u ng=22     ; 44 units, 1.1 mA, m about 0.46
xrci1 qp gqp vss rppd w=1u l=4.4u b=0                      ; 1.15k with the gate, about 45 degrees lag
xrci2 qn gqn vss rppd w=1u l=4.4u b=0    ; twin of xrci1

* Q CORE
xmq1 qp qn tq vss sg13_lv_nmos w=60u l=0.13u ng=15    ; sized as the I core
xmq2 qn qp tq vss sg13_lv_nmos w=60u l=0.13u ng=15    ; twin of xmq1
xmeq tq en sq vss sg13_lv_nmos w=120u l=0.13u ng=20    ; twin of xmei
xmtq sq nb_core vss vss sg13_lv_nmos w=192u l=1u ng=32    ; twin of xmti

* Q COUPLING, DRIVEN BY -I
xmcq1 qp gin tcq vss sg13_lv_nmos w=20u l=0.13u ng=5    ; twin of xmci1, gate on -I
xmcq2 qn gip tcq vss sg13_lv_nmos w=20u l=0.13u ng=5    ; twin of xmci2, gate on -I
xmecq tcq en scq vss sg13_lv_nmos w=54u l=0.13u ng=9    ; twin of xmeci
xmtcq scq nb_cpl vss vss sg13_lv_nmos w=88u l=1u ng=22    ; twin of xmtci
xrcq1 ip gip vss rppd w=1u l=4.4u b=0    ; twin of xrci1
xrcq2 in gin vss rppd w=1u l=4.4u b=0    ; twin of xrci2

* FIXED TANK CAPACITANCE
xcfi ip in cap_cmim w=11.9u l=11.9u           ; sets the top of the range at code 0, extracted, with the varactors at mid-range
xcfq qp qn cap_cmim w=11.9u l=11.9u    ; twin of xcfi

* TUNING VARACTORS
* Inversion-mode NMOS with drain and source on vtune. The gates hang off the tank through MIM
* capacitors and sit on vbv, so the oxide never takes the tank's DC level on top of its swing.
* The top plate of xcv* is on the gate, which puts the bottom plate's own capacitance on the tank.
xcvip vgip ip cap_cmim w=30u l=38.5u          ; about twice the varactor's inverted capacitance, tall to fit the half
xcvin vgin in cap_cmim w=30u l=38.5u    ; twin of xcvip
xvip vtune vgip vtune vss sg13_lv_nmos w=128u l=0.5u ng=64    ; +-2% about mid-range with the C-V shift of every corner, ss_cold and ff_hot at the edges
xvin vtune vgin vtune vss sg13_lv_nmos w=128u l=0.5u ng=64    ; twin of xvip
xrvip vgip vbv vss rppd w=0.5u l=7.6u b=0    ; 4k, gates settle in about 6 ns, 4% more tank loss
xrvin vgin vbv vss rppd w=0.5u l=7.6u b=0    ; twin of xrvip
xcvqp vgqp qp cap_cmim w=30u l=38.5u    ; twin of xcvip
xcvqn vgqn qn cap_cmim w=30u l=38.5u    ; twin of xcvip
xvqp vtune vgqp vtune vss sg13_lv_nmos w=128u l=0.5u ng=64    ; twin of xvip
xvqn vtune vgqn vtune vss sg13_lv_nmos w=128u l=0.5u ng=64    ; twin of xvip
xrvqp vgqp vbv vss rppd w=0.5u l=7.6u b=0    ; twin of xrvip
xrvqn vgqn vbv vss rppd w=0.5u l=7.6u b=0    ; twin of xrvip

* The starting oscillation rectifies charge out of the varactor channels into vtune, about 0.2 pC,
* and into the gates from vbv. xcvt holds the jump of vtune to about 10 mV, where 10k alone let
* it reach 60 mV and move the frequency by 0.7% for tens of ns.
xcvt vtune vss cap_cmim w=58u l=58u m=4    ; 20p, in four because the rules stop a MIM at 5625 um2, also the loop filter's last pole with 10k outside

* VARACTOR GATE BIAS
* 0.8 of vdd centres the C-V curve near vdd/2 of vtune in oscillation, and keeps gate to
* vtune within 1.5 V at ff, 1.32 V and -40 C. The line is stiff and quiet, because its noise and
* every sag reach the frequency through the whole Kvco.
xrvt vdd vbv vss rppd w=2u l=8.8u b=0    ; 1.15k
xrvb1 vbv vbm vss rppd w=2u l=17.5u b=0    ; 2.3k
xrvb2 vbm vss vss rppd w=2u l=17.5u b=0    ; 2.3k, 0.9k seen from the line, 0.2 mA
xcvb vss vbv vss vss sg13_lv_nmos w=100u l=30u ng=10    ; 40p in inversion, the gates' charge sags it by about 3 mV

* BANKS
xbanki ip in b0 b1 b2 b3 b4 vdd vss cap_bank    ; 5-bit bank, 25 fF LSB a side
xbankq qp qn b0 b1 b2 b3 b4 vdd vss cap_bank    ; twin of xbanki

.ends qvco_core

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
xcfi ip in cap_cmim w=13u l=13u           ; sets the top of the range at code 0, extracted, with the varactors at mid-range
xcfq qp qn cap_cmim w=13u l=13u    ; twin of xcfi

* TUNING VARACTORS
* Inversion-mode NMOS with drain and source on vtune. The gates hang off the tank through MIM
* capacitors and sit on vbv, so the oxide never takes the tank's DC level on top of its swing.
* A vtune step reaches the gates at once through the channel, less about a fifth that the gate
* bias takes back through xrv* with a time constant of about 45 ns. The top plate of xcv* is
* the gate side, so the bottom plate's substrate capacitance lands on the tank.
xcvip vgip ip cap_cmim w=30u l=30u          ; about 4 times the varactor's inverted capacitance
xcvin vgin in cap_cmim w=30u l=30u    ; twin of xcvip
xvip vtune vgip vtune vss sg13_lv_nmos w=100u l=0.5u ng=50    ; +-2% about mid-range with the C-V shift of every corner
xvin vtune vgin vtune vss sg13_lv_nmos w=100u l=0.5u ng=50    ; twin of xvip
xrvip vgip vbv vss rhigh w=0.5u l=6.7u b=0    ; 20k, about 30k of loss seen from the tank
xrvin vgin vbv vss rhigh w=0.5u l=6.7u b=0    ; twin of xrvip
xcvqp vgqp qp cap_cmim w=30u l=30u    ; twin of xcvip
xcvqn vgqn qn cap_cmim w=30u l=30u    ; twin of xcvip
xvqp vtune vgqp vtune vss sg13_lv_nmos w=100u l=0.5u ng=50    ; twin of xvip
xvqn vtune vgqn vtune vss sg13_lv_nmos w=100u l=0.5u ng=50    ; twin of xvip
xrvqp vgqp vbv vss rhigh w=0.5u l=6.7u b=0    ; twin of xrvip
xrvqn vgqn vbv vss rhigh w=0.5u l=6.7u b=0    ; twin of xrvip

* VARACTOR GATE BIAS
* 0.78 of vdd centres the C-V curve near vdd/2 of vtune in oscillation, and keeps gate to
* vtune within 1.5 V at ff, 1.32 V and -40 C. The line is quiet because its noise reaches the
* frequency through the whole Kvco.
xrvt vdd vbv vss rhigh w=0.5u l=29.6u b=0    ; 88k
xrvb1 vbv vbm vss rhigh w=0.5u l=52.2u b=0    ; 156k
xrvb2 vbm vss vss rhigh w=0.5u l=52.2u b=0    ; 156k, the lower leg in two for the layout
xcvb vbv vss cap_cmim w=40u l=40u    ; 2.4p, 66k and 2.4p roll the line's noise off from 1 MHz

* BANKS
xbanki ip in b0 b1 b2 b3 b4 vdd vss cap_bank    ; 5-bit bank, 25 fF LSB a side
xbankq qp qn b0 b1 b2 b3 b4 vdd vss cap_bank    ; twin of xbanki

.ends qvco_core

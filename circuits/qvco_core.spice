.subckt qvco_core ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl en vdd vss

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
xcfi ip in cap_cmim w=15.8u l=15.8u           ; sets the top of the range at code 0, extracted, with the 60u core pairs
xcfq qp qn cap_cmim w=15.8u l=15.8u    ; twin of xcfi

* BANKS
xbanki ip in b0 b1 b2 b3 b4 vdd vss cap_bank    ; 5-bit bank, 25 fF LSB a side
xbankq qp qn b0 b1 b2 b3 b4 vdd vss cap_bank    ; twin of xbanki

.ends qvco_core

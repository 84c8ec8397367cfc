.subckt qvco_core ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl en vdd vss

* The enable switches sit between the pairs and their tails. The tail sources stay on vss
* and their gates stay biased, so enabling shares no charge with the gate lines.

* I CORE
xmi1 ip in ti vss sg13_lv_nmos w=40u l=0.13u ng=10         ; loop gain above 3 at ss_hot, code 31
xmi2 in ip ti vss sg13_lv_nmos w=40u l=0.13u ng=10
xmei ti en si vss sg13_lv_nmos w=120u l=0.13u ng=20        ; enable above the tail, a cascode when on
xmti si nb_core vss vss sg13_lv_nmos w=192u l=1u ng=32     ; 96 units, 2.4 mA

* I COUPLING, DRIVEN BY Q
xmci1 ip gqp tci vss sg13_lv_nmos w=20u l=0.13u ng=5       ; half the core pair, tracks its tail ratio
xmci2 in gqn tci vss sg13_lv_nmos w=20u l=0.13u ng=5
xmeci tci en sci vss sg13_lv_nmos w=54u l=0.13u ng=9
xmtci sci nb_cpl vss vss sg13_lv_nmos w=88u l=1u ng=22     ; 44 units, 1.1 mA, m about 0.46
xrci1 qp gqp vss rppd w=1u l=4.4u b=0                      ; 1.15k with the gate, about 45 degrees lag
xrci2 qn gqn vss rppd w=1u l=4.4u b=0

* Q CORE
xmq1 qp qn tq vss sg13_lv_nmos w=40u l=0.13u ng=10
xmq2 qn qp tq vss sg13_lv_nmos w=40u l=0.13u ng=10
xmeq tq en sq vss sg13_lv_nmos w=120u l=0.13u ng=20
xmtq sq nb_core vss vss sg13_lv_nmos w=192u l=1u ng=32

* Q COUPLING, DRIVEN BY -I
xmcq1 qp gin tcq vss sg13_lv_nmos w=20u l=0.13u ng=5
xmcq2 qn gip tcq vss sg13_lv_nmos w=20u l=0.13u ng=5
xmecq tcq en scq vss sg13_lv_nmos w=54u l=0.13u ng=9
xmtcq scq nb_cpl vss vss sg13_lv_nmos w=88u l=1u ng=22
xrcq1 ip gip vss rppd w=1u l=4.4u b=0
xrcq2 in gin vss rppd w=1u l=4.4u b=0

* FIXED TANK CAPACITANCE
xcfi ip in cap_cmim w=18.1u l=18.1u           ; sets the top of the range with the bank at code 0
xcfq qp qn cap_cmim w=18.1u l=18.1u

* BANKS
xbanki ip in b0 b1 b2 b3 b4 vdd vss cap_bank
xbankq qp qn b0 b1 b2 b3 b4 vdd vss cap_bank

* WIRE LOADS
xwip ip vss cparasitic c=20f
xwin in vss cparasitic c=20f
xwqp qp vss cparasitic c=20f
xwqn qn vss cparasitic c=20f
xwgqp gqp vss cparasitic c=4f
xwgqn gqn vss cparasitic c=4f
xwgip gip vss cparasitic c=4f
xwgin gin vss cparasitic c=4f
xwti ti vss cparasitic c=10f
xwtq tq vss cparasitic c=10f
xwtci tci vss cparasitic c=6f
xwtcq tcq vss cparasitic c=6f

.ends qvco_core

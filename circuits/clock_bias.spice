.subckt clock_bias cb nb en vdd vss

* MIRROR
xm1 pg nb ps vss sg13_lv_nmos w=8u l=1u ng=4 ; four mirror units, 100 uA
xm2 ps en vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; enable switch for four units
xm3 pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; long for a steady copy into cb
xm4 cb pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; same as xm3

* CLOCK PAIR REPLICA
* Four latches hang on cb, so the replica runs four fingers at 25 uA each. cb then charges the
* clock gates after enable as fast as a replica of one finger per latch did.
xm5 cb cb cs vss sg13_lv_nmos w=4u l=0.13u ng=4 ; four fingers of the clock pair
xm6 cs en vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; copy of the clock pair switch fingers

* WIRING
xc1 cb vss cparasitic c=8f ; route to four latches
xc2 pg vss cparasitic c=2f ; internal node

.ends clock_bias

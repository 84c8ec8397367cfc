.subckt cml_latch dp dn cp cn qp qn cb en vdd vss

* LOADS
* At ss, 125 C and bcs passives the second stage stayed at its balance point with 950 ohm loads
* (866 ohm there) and toggled from about 0.91 kohm. These loads read 1.05 kohm at that corner.
xrp vdd qp vss rppd w=1u l=4.2u b=0 ; about 1.15 kohm, loop gain of the second stage
xrn vdd qn vss rppd w=1u l=4.2u b=0 ; same as xrp

* DATA PAIR
xm1 qn dp track vss sg13_lv_nmos w=10u l=0.13u ng=4 ; wide for gain at 125 C and a low gate-source drop
xm2 qp dn track vss sg13_lv_nmos w=10u l=0.13u ng=4 ; same as xm1

* LATCH PAIR
xm3 qn qp hold vss sg13_lv_nmos w=10u l=0.13u ng=4 ; loop gain above 1 at 125 C
xm4 qp qn hold vss sg13_lv_nmos w=10u l=0.13u ng=4 ; same as xm3

* CLOCK COUPLING
* The clock is AC-coupled and re-biased from the divider's clock_bias replica on cb. A clock at the common mode of a CML output drives the clock pair into triode, and the second divider stage then fails to toggle.
xcp cp gp cap_cmim w=8u l=8u ; about 100 fF, seven times the clock gate
xcn cn gn cap_cmim w=8u l=8u ; same as xcp
xbp gp cb vss rppd w=0.5u l=19u b=0 ; about 10 kohm, high-pass corner near 150 MHz
xbn gn cb vss rppd w=0.5u l=19u b=0 ; same as xbp

* CLOCK PAIR
* No current source under the clock pair. At 1.08 V the data pair, clock pair, tail and switch do not fit, so the clock pair mirrors the replica and sets 0.6 mA at balance itself. A full clock raises the running current to about 0.9 mA at typical.
xm5 track gp sw vss sg13_lv_nmos w=12u l=0.13u ng=12 ; 12 replica fingers, 0.3 mA each at balance
xm6 hold gn sw vss sg13_lv_nmos w=12u l=0.13u ng=12 ; same as xm5
xm13 sw en vss vss sg13_lv_nmos w=24u l=0.13u ng=24 ; enable switch, 24 replica switch fingers

* WIRING
xc1 qp vss cparasitic c=3f ; output route
xc2 qn vss cparasitic c=3f ; output route
xc3 cp vss cparasitic c=3f ; capacitor bottom plate
xc4 cn vss cparasitic c=3f ; capacitor bottom plate
xc5 track vss cparasitic c=1f ; internal node
xc6 hold vss cparasitic c=1f ; internal node
xc7 sw vss cparasitic c=1f ; internal node

.ends cml_latch

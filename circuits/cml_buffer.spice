.subckt cml_buffer inp inn outp outn nb en vdd vss

* LOADS
xrp vdd outp vss rppd w=6u l=3.8u b=0 ; about 180 ohm, 550 mV differential peak at 3.5 mA with the load
xrn vdd outn vss rppd w=6u l=3.8u b=0 ; wide for the 3.5 mA peak current

* INPUT PAIR
xm1 outn inp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; small to spare the tank, it switches fully from 0.35 V peak
xm2 outp inn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; same as xm1

* TAIL
* The enable switch sits above the tail, so the tail source stays on vss and enabling does not
* pull charge out of the gate line. With its gate at vdd and its source near 0.2 V it drops about 10 mV.
xm4 tail en sw vss sg13_lv_nmos w=280u l=0.13u ng=56 ; enable switch, as wide as the tail
xm3 sw nb vss vss sg13_lv_nmos w=280u l=1u ng=140 ; 140 mirror units, 3.5 mA

* WIRING
xc1 outp vss cparasitic c=5f ; route to the divider and mixer
xc2 outn vss cparasitic c=5f ; route to the divider and mixer
xc3 tail vss cparasitic c=3f ; pair source node
xc4 inp vss cparasitic c=3f ; route from the tank
xc5 inn vss cparasitic c=3f ; route from the tank

.ends cml_buffer

.subckt div2_dummy cp cn nb en vdd vss

* CLOCK BIAS
xcb cb nb en vdd vss clock_bias

* FIRST STAGE
xl1 q2n q2p cp cn q1p q1n cb en vdd vss cml_latch
xl2 q1p q1n cn cp q2p q2n cb en vdd vss cml_latch

* LOAD STAGE
* A toggling copy of the second divider stage loads q2p and q2n, so the clock inputs match the divider in state as well as size.
xl3 q4n q4p q2p q2n q3p q3n cb en vdd vss cml_latch
xl4 q3p q3n q2n q2p q4p q4n cb en vdd vss cml_latch

* WIRING
xc1 q2p vss cparasitic c=3f ; route to the load stage clocks
xc2 q2n vss cparasitic c=3f ; route to the load stage clocks
xc3 q4p vss cparasitic c=2f ; same route as the divider output
xc4 q4n vss cparasitic c=2f ; same route as the divider output

.ends div2_dummy

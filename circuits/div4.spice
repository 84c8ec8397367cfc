.subckt div4 cp cn div_out nb en vdd vss

* CLOCK BIAS
xcb cb nb en vdd vss clock_bias

* FIRST STAGE
xl1 q2n q2p cp cn q1p q1n cb en vdd vss cml_latch
xl2 q1p q1n cn cp q2p q2n cb en vdd vss cml_latch

* SECOND STAGE
xl3 q4n q4p q2p q2n q3p q3n cb en vdd vss cml_latch
xl4 q3p q3n q2n q2p q4p q4n cb en vdd vss cml_latch

* OUTPUT
xout q4p q4n div_out nb en vdd vss cml2cmos

* WIRING
xc1 q2p vss cparasitic c=3f ; route to the second stage clocks
xc2 q2n vss cparasitic c=3f ; route to the second stage clocks
xc3 q4p vss cparasitic c=2f ; route to the output stage
xc4 q4n vss cparasitic c=2f ; route to the output stage

.ends div4

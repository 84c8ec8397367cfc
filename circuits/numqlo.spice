.subckt numqlo vdd vss iref en vtune b0 b1 b2 b3 b4 out_ip out_in out_qp out_qn div_out
* BIAS
xbias iref nb_core nb_cpl nb_buf nb_div vdd vss bias

* QUADRATURE CORE AND TANKS
xcore ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl en vtune vdd vss qvco_core
xlip vdd ip tank_inductor
xlin vdd in tank_inductor
xlqp vdd qp tank_inductor
xlqn vdd qn tank_inductor

* BUFFERS
xbufi ip in out_ip out_in nb_buf en vdd vss cml_buffer
xbufq qp qn out_qp out_qn nb_buf en vdd vss cml_buffer

* DIVIDER ON I, ITS TWIN STAGE ON Q
xdiv out_ip out_in div_out nb_div en vdd vss div4
xdummy out_qp out_qn nb_div en vdd vss div2_dummy

* WIRE LOADS
xwoip out_ip vss cparasitic c=15f    ; route to the mixer and divider
xwoin out_in vss cparasitic c=15f    ; twin of xwoip
xwoqp out_qp vss cparasitic c=15f    ; twin of xwoip
xwoqn out_qn vss cparasitic c=15f    ; twin of xwoip
xwdiv div_out vss cparasitic c=5f    ; route to the search logic

.ends numqlo

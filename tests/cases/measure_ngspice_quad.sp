sine sources for the wrdata format check of benches/measure.py
* Generates measure_ngspice_quad.txt with ngspice -b in this folder.
vip ip 0 sin(0.9 0.3 3.96g 0 0 93)
vin in 0 sin(0.9 -0.3 3.96g 0 0 93)
vqp qp 0 sin(0.9 0.3 3.96g 0 0 0)
vqn qn 0 sin(0.9 -0.3 3.96g 0 0 0)
.control
set wr_singlescale
set wr_vecnames
tran 10p 7n
wrdata measure_ngspice_quad.txt v(ip) v(in) v(qp) v(qn)
.endc
.end

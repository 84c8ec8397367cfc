.subckt tank_inductor a b
* Places code 13 at the centre of its search window at tt, extracted core.
.param lval=0.9555n
.param qval=10
.param fq=3.96e9
* Lumped model of one tank half: series R gives Q = qval at fq.
l1 a mid {lval}
r1 mid b {2*3.14159265*fq*lval/qval}
.ends tank_inductor

* numqlo quadrature core bench
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/cml_buffer.spice
.include $ROOT/circuits/cml_latch.spice
.include $ROOT/circuits/clock_bias.spice
.include $ROOT/circuits/cml2cmos.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.param code=14

* SUPPLY
vdd vdd 0 {vdd}
vsupref supref 0 {vdd}

* BENCH MIRROR
* 100 uA from a source with 1 Mohm of output resistance, through a pad and its lead, into four
* tail units. Each gate line has its own RC, as in the bias block.
iref supref irefsrc dc 100u
rirefout supref irefsrc 1meg
crefpad irefsrc 0 200f
rreflead irefsrc iref 50
xdiode iref iref 0 0 sg13_lv_nmos w=8u l=1u ng=4 ; four 25 uA tail units, as the bias block's reference
xrcore iref nb_core 0 rppd w=2u l=1.9u b=0 ; about 250 ohm, keeps one line's kick off the others
xccore nb_core 0 cap_cmim w=57.7u l=57.7u ; 5p, as the bias block's core line
xrcpl iref nb_cpl 0 rppd w=2u l=1.9u b=0 ; same as xrcore
xccpl nb_cpl 0 cap_cmim w=40.8u l=40.8u ; 2.5p, as the bias block's coupling line
xrbuf iref nb_buf 0 rppd w=2u l=1.9u b=0 ; same as xrcore
xcbuf nb_buf 0 cap_cmim w=57.7u l=57.7u ; 5p, as the bias block's buffer line
xrdiv iref nb_div 0 rppd w=0.5u l=5u b=0 ; 2.6k, as the bias block's divider line
xcdiv nb_div 0 cap_cmim w=22.4u l=22.4u ; 750f, as the bias block's divider line

* TUNING INPUT
* Held at vdd/2 through 10k, as a PLL precharges its loop filter before the search.
vtunesrc tunesrc 0 {vdd/2}
rtunesrc tunesrc vtune 10k

* CORE, TANKS AND BUFFERS WITH THEIR LOADS
xdut ip in qp qn b0 b1 b2 b3 b4 nb_core nb_cpl en vtune vdd 0 qvco_core
xlip vdd ip tank_inductor
xlin vdd in tank_inductor
xlqp vdd qp tank_inductor
xlqn vdd qn tank_inductor
xbufi ip in oip oin nb_buf en vdd 0 cml_buffer
xbufq qp qn oqp oqn nb_buf en vdd 0 cml_buffer
xcl1 oip 0 cap_cmim w=8.16u l=8.16u ; 100 fF, the mixer input of the specification
xcl2 oin 0 cap_cmim w=8.16u l=8.16u ; same as xcl1
xcl3 oqp 0 cap_cmim w=8.16u l=8.16u ; same as xcl1
xcl4 oqn 0 cap_cmim w=8.16u l=8.16u ; same as xcl1
xwoip oip 0 cparasitic c=15f ; route to the mixer and divider, as in the top level
xwoin oin 0 cparasitic c=15f ; same as xwoip
xwoqp oqp 0 cparasitic c=15f ; same as xwoip
xwoqn oqn 0 cparasitic c=15f ; same as xwoip
xdiv oip oin div_out nb_div en vdd 0 div4
xdummy oqp oqn nb_div en vdd 0 div2_dummy
xwdiv div_out 0 cparasitic c=5f ; route to the search logic, as in the top level
xloadn loady div_out 0 0 sg13_lv_nmos w=0.74u l=0.13u ; logic input, the kit's sg13g2_inv_1
xloadp loady div_out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; same cell

* CONTROLS
ven ensrc 0 {vdd}
renlead ensrc en 100
vb0 b0src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k
rb4 b4src b4 1k

* KICK
* The core is enabled from the operating point, so a short current pulse into one tank node
* starts it.
ikick 0 ip pulse(0 200u 0.1n 20p 20p 100p 1)

* DIVIDER START
* The latches are symmetric, so each divider stage gets a short offset current that leaves no
* load behind.
ikickdiv1 0 xdiv.q1p pulse(0 50u 0.2n 0.2n 0.2n 0.4n 1)
ikickdiv2 0 xdiv.q3p pulse(0 50u 0.6n 0.2n 0.2n 0.4n 1)
ikickdummy1 0 xdummy.q1p pulse(0 50u 0.2n 0.2n 0.2n 0.4n 1)
ikickdummy2 0 xdummy.q3p pulse(0 50u 0.6n 0.2n 0.2n 0.4n 1)

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)
tran 1p 25n 0 4p
wrdata core.dat v(ip) v(in) v(qp) v(qn)
.endc
.end

* numqlo start-up search, co-simulated
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/div4.spice
.include $ROOT/circuits/div2_dummy.spice
.include $ROOT/circuits/numqlo.spice
.include $ROOT/benches/harness.spice

* CONTROL SOURCES
* Reset is released just before the VCO is enabled, as at a chip's power-up. The logic
* synchronises en and waits two reference cycles, so no idle time is needed ahead of it.
vrst rstsrc 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrstlead rstsrc rst_n 100
ven ensrc 0 pwl(0 0 1n 0 1.1n {vdd})
renlead ensrc en 100
vref refsrc 0 pulse(0 {vdd} 3n 100p 100p 7.476n 15.1515n)
rreflead2 refsrc ref_clk 50
cref ref_clk 0 20f

* KICK
* The transient is noiseless, so a 0.1 ns current pulse into one tank node starts the oscillator.
ikick 0 xdut.ip pulse(0 200u 1.2n 20p 20p 100p 1)

* DIVIDER START
* The latches are symmetric, so each divider stage gets a 2 ns offset current that leaves no load behind.
ikickdiv1 0 xdut.xdiv.q1p pulse(0 50u 1.5n 1n 1n 2n 1)
ikickdiv2 0 xdut.xdiv.q3p pulse(0 50u 1.5n 1n 1n 2n 1)
ikickdummy1 0 xdut.xdummy.q1p pulse(0 50u 1.5n 1n 1n 2n 1)
ikickdummy2 0 xdut.xdummy.q3p pulse(0 50u 1.5n 1n 1n 2n 1)

* BRIDGES
* XSPICE bridges default to 1 ns of delay, which swallows a 1 GHz clock.
aadc [ref_clk div_out rst_n en] [ref_d div_d rst_d en_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
adac [done_d c4_d c3_d c2_d c1_d c0_d] [done c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
rb4 c4 b4 1k
rb3 c3 b3 1k
rb2 c2 b2 1k
rb1 c1 b1 1k
rb0 c0 b0 1k

* SEARCH LOGIC
* The first node of each vector is the MSB of the Verilog port. ngspice lowercases this line, path
* included, so search.py copies the .vvp into the run folder and the model names it bare.
acosim [ref_d div_d rst_d en_d]
+ [done_d c4_d c3_d c2_d c1_d c0_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d]
+ bank_search_logic
.model bank_search_logic d_cosim simulation="ivlng" sim_args=["bank_search_cosim.vvp"] delay=10p

.control
save v(xdut.ip) v(xdut.in) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) v(vdd)

* RUN TO DONE
* The transient pauses when done rises, then runs 30 ns more for the frequency. A search
* that never finishes runs to 2.2 us and its measures fail.
stop when v(done) > 0.5
tran 4p 2.2u 0 4p
let paused = time[length(time)-1]
let finish = paused + 30n
delete all
stop when time > $&finish
resume

* RESULT
let level = v(done)/v(vdd)
meas tran done_at when level=0.5 rise=1
let last = length(time) - 1
let bits = vector(5)
let bits[4] = v(c4)[last]/v(vdd)[last]
let bits[3] = v(c3)[last]/v(vdd)[last]
let bits[2] = v(c2)[last]/v(vdd)[last]
let bits[1] = v(c1)[last]/v(vdd)[last]
let bits[0] = v(c0)[last]/v(vdd)[last]
let code = 16*(bits[4] gt 0.5) + 8*(bits[3] gt 0.5) + 4*(bits[2] gt 0.5) + 2*(bits[1] gt 0.5) + (bits[0] gt 0.5)
print code
let settle = done_at + 10n
let vi = v(xdut.ip) - v(xdut.in)
meas tran ta when vi=0 rise=1 td=$&settle
meas tran tb when vi=0 rise=41 td=$&settle
let freq_ghz = 40e-9/(tb - ta)
let freq_error_pct = 100*(freq_ghz/3.96 - 1)
print freq_ghz freq_error_pct
.endc
.end

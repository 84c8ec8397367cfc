bank search under d_cosim with a known bit pattern

* Build bank_search_cosim.vvp into the working directory first:
* iverilog -g2012 -o bank_search_cosim.vvp rtl/bank_search_cosim.sv rtl/bank_search.sv

* SOURCES
* div_clk is 1.0 GHz while code[4] is low and 0.95 GHz while it is high. The
* search must then end on code 15 (01111) with a last count of 242 or 243,
* and a swapped vector order cannot give that result.
vref ref 0 pulse(0 1.2 2n 20p 20p 7.5557n 15.1515n)
vfast fast 0 pulse(0 1.2 0.3n 20p 20p 0.48n 1n)
vslow slow 0 pulse(0 1.2 0.3n 20p 20p 0.50632n 1.05263n)
vrst rst 0 pwl(0 0 30n 0 30.1n 1.2)
ven en 0 pwl(0 0 60n 0 60.1n 1.2)

* BRIDGES AND FREQUENCY SELECT
* XSPICE bridges and gates default to 1 ns of delay, which swallows a 1 GHz
* clock, so every delay is set here.
aadc [ref fast slow rst en] [ref_d fast_d slow_d rst_d en_d] to_digital
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
ainv c4_d c4_n inverter
afast [fast_d c4_n] fast_g and_gate
aslow [slow_d c4_d] slow_g and_gate
amux [fast_g slow_g] div_d or_gate
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and_gate d_and(rise_delay=1p fall_delay=1p)
.model or_gate d_or(rise_delay=1p fall_delay=1p)

* BANK SEARCH
* The first node of each vector is the MSB of the Verilog port.
acosim [ref_d div_d rst_d en_d]
+ [done_d c4_d c3_d c2_d c1_d c0_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d]
+ bank_search_logic
.model bank_search_logic d_cosim simulation="ivlng" sim_args=["bank_search_cosim.vvp"] delay=10p

adac [done_d c4_d c3_d c2_d c1_d c0_d n8_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d]
+ [done c4 c3 c2 c1 c0 n8 n7 n6 n5 n4 n3 n2 n1 n0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=10p t_fall=10p)

.control
set num_threads=1
tran 50p 1.8u
meas tran done_v find v(done) at=1.8u
meas tran c4_v find v(c4) at=1.8u
meas tran c3_v find v(c3) at=1.8u
meas tran c2_v find v(c2) at=1.8u
meas tran c1_v find v(c1) at=1.8u
meas tran c0_v find v(c0) at=1.8u
meas tran n8_v find v(n8) at=1.8u
meas tran n7_v find v(n7) at=1.8u
meas tran n6_v find v(n6) at=1.8u
meas tran n5_v find v(n5) at=1.8u
meas tran n4_v find v(n4) at=1.8u
meas tran n3_v find v(n3) at=1.8u
meas tran n2_v find v(n2) at=1.8u
meas tran n1_v find v(n1) at=1.8u
meas tran n0_v find v(n0) at=1.8u
meas tran done_at when v(done)=0.6 rise=1
let final_done = done_v gt 0.6
let final_code = 16*(c4_v gt 0.6) + 8*(c3_v gt 0.6) + 4*(c2_v gt 0.6) + 2*(c1_v gt 0.6) + (c0_v gt 0.6)
let final_count = 256*(n8_v gt 0.6) + 128*(n7_v gt 0.6) + 64*(n6_v gt 0.6) + 32*(n5_v gt 0.6) + 16*(n4_v gt 0.6) + 8*(n3_v gt 0.6) + 4*(n2_v gt 0.6) + 2*(n1_v gt 0.6) + (n0_v gt 0.6)
echo "RESULT code=$&final_code done=$&final_done count=$&final_count"
rusage time
.endc

.end

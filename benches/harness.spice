* BENCH SUPPLY
vdd vdd 0 {vdd}
vsupref supref 0 {vdd}

* REFERENCE CURRENT
* 100 uA from a source with 1 Mohm of output resistance, through a pad and its lead.
iref supref irefsrc dc 100u
rirefout supref irefsrc 1meg
crefpad irefsrc 0 200f
rreflead irefsrc iref 50

* DEVICE UNDER TEST
xdut vdd 0 iref en vtune b0 b1 b2 b3 b4 out_ip out_in out_qp out_qn div_out numqlo

* TUNING INPUT
* Held at vdd/2 through 10k, as a PLL precharges its loop filter before the search.
.param vtune_dc={vdd/2}
vtunesrc tunesrc 0 {vtune_dc}
rtunesrc tunesrc vtune 10k

* MIXER LOAD, 100 fF A SIDE
xcl1 out_ip 0 cap_cmim w=8.16u l=8.16u ; 100 fF, the mixer input of the specification
xcl2 out_in 0 cap_cmim w=8.16u l=8.16u ; same as xcl1
xcl3 out_qp 0 cap_cmim w=8.16u l=8.16u ; same as xcl1
xcl4 out_qn 0 cap_cmim w=8.16u l=8.16u ; same as xcl1

* LOGIC INPUT ON THE DIVIDER OUTPUT
* The devices of the kit's sg13g2_inv_1.
xloadn loady div_out 0 0 sg13_lv_nmos w=0.74u l=0.13u ; NMOS of sg13g2_inv_1
xloadp loady div_out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; PMOS of sg13g2_inv_1

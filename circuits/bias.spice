.subckt bias iref nb_core nb_cpl nb_buf nb_div vdd vss

* REFERENCE
xdiode iref iref srcref vss sg13_lv_nmos w=8u l=1u ng=2      ; four 25 uA units, 100 uA reference
xreplica srcref vdd vss vss sg13_lv_nmos w=4u l=0.13u        ; same drop as the copies below
xcref iref vss cap_cmim w=10u l=10u                          ; 150f, bench lead and pick-up filter
xcopy pdiode iref srccopy vss sg13_lv_nmos w=4u l=1u         ; two units, 50 uA
xcopyrep srccopy vdd vss vss sg13_lv_nmos w=2u l=0.13u       ; two unit switches, always on
xpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=8u l=1u ng=2    ; long channel for matching

* CORE AND BUFFER LINES
* Enabling moves every tail from triode to saturation, which hands about 0.2 pC of channel charge
* back to the lines. A 1.1 mA diode takes it out within a few ns, so the core frequency settles
* within 0.01% by 15 ns. The tail switches sit above the tails, so this diode has no
* switch drop under it.
xpmirror ncore pdiode vdd vdd sg13_lv_pmos w=176u l=1u ng=44  ; 1:22, 1.1 mA, 10% more tail and buffer current for the varactors' loss
xdcore ncore ncore vss vss sg13_lv_nmos w=80u l=1u ng=40      ; forty units
xcncore ncore vss cap_cmim w=10u l=10u                        ; 150f
xrcore ncore nb_core vss rppd w=5u l=1.9u b=0     ; 100 ohm, keeps one block's kick off the others
xccore nb_core vss cap_cmim w=57.7u l=57.7u       ; 5p, against 3 pF of tail gates
xrcpl ncore nb_cpl vss rppd w=5u l=1.9u b=0       ; 100 ohm
xccpl nb_cpl vss cap_cmim w=40.8u l=40.8u         ; 2.5p, half the core line, as its gates
xrbuf ncore nb_buf vss rppd w=5u l=1.9u b=0       ; 100 ohm
xcbuf nb_buf vss cap_cmim w=57.7u l=57.7u         ; 5p, the two buffer tails take 4 pF

* DIVIDER LINE
* The latches have their switches under the mirror units, so this diode stands on a replica
* switch. It has its own PMOS copy, so the divider's kick at enable stays off iref and the core.
xpdiv ndiv pdiode vdd vdd sg13_lv_pmos w=16u l=1u ng=4     ; 1:2, 100 uA
xddiv ndiv ndiv srcdiv vss sg13_lv_nmos w=8u l=1u ng=2      ; four units
xdivrep srcdiv vdd vss vss sg13_lv_nmos w=4u l=0.13u       ; four unit switches, always on
xrdiv ndiv nb_div vss rppd w=0.5u l=5u b=0        ; 2.6k
xcdiv nb_div vss cap_cmim w=22.4u l=22.4u         ; 750f

.ends bias

.subckt bias iref nb_core nb_cpl nb_buf nb_div vdd vss

* DIVIDER REFERENCE
* This diode stands on an always-on copy of the divider enable switches, which sit under their
* mirror devices, so those mirrors see the same source drop as the diode.
xdiode iref iref srcref vss sg13_lv_nmos w=8u l=1u ng=2      ; four 25 uA units, 100 uA reference
xreplica srcref vdd vss vss sg13_lv_nmos w=4u l=0.13u        ; four unit enable switches, always on
xcref iref vss cap_cmim w=10u l=10u                          ; 150f, bench lead and pick-up filter

* CORE AND BUFFER REFERENCE
* The core and buffer tails have their switches above them and sources on vss, so they need a
* diode without the replica drop. A PMOS mirror hands 200 uA across.
xcopy pdiode iref srccopy vss sg13_lv_nmos w=4u l=1u         ; two units, 50 uA
xcopyrep srccopy vdd vss vss sg13_lv_nmos w=2u l=0.13u       ; two unit switches, always on
xpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=8u l=1u ng=2    ; long channel for matching
xpmirror ncore pdiode vdd vdd sg13_lv_pmos w=32u l=1u ng=8   ; 1:4, 200 uA, stiff node for the enable kick
xdcore ncore ncore vss vss sg13_lv_nmos w=16u l=1u ng=8      ; eight units, no switch drop
xcncore ncore vss cap_cmim w=10u l=10u                       ; 150f

* GATE LINES
* Each line has its own RC so that kick-back from one block's tail does not reach another.
xrcore ncore nb_core vss rppd w=2u l=1.9u b=0     ; 250 ohm, settles the line soon after enable
xccore nb_core vss cap_cmim w=57.7u l=57.7u       ; 5p, the tail gates take 3 pF and kick it when enabled
xrcpl ncore nb_cpl vss rppd w=2u l=1.9u b=0       ; 250 ohm
xccpl nb_cpl vss cap_cmim w=40.8u l=40.8u         ; 2.5p, half the core line, as its gates
xrbuf ncore nb_buf vss rppd w=2u l=1.9u b=0       ; 250 ohm, the buffer tails also switch above their sources
xcbuf nb_buf vss cap_cmim w=57.7u l=57.7u         ; 5p, the two buffer tails take 4 pF
xrdiv iref nb_div vss rppd w=0.5u l=20u b=0       ; 10k
xcdiv nb_div vss cap_cmim w=22.4u l=22.4u         ; 750f

.ends bias

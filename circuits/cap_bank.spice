.subckt cap_bank tp tn b0 b1 b2 b3 b4 vdd vss

* Off switches sit at vdd/2, set by a divider from the inverted bit, so that neither
* junction nor gate oxide sees the tank peak on top of vdd, and no bias current flows when on.
* The switch gates hang on the bit lines, which the logic drives rail to rail and holds after the
* search, so the bank makes only the complement for that divider. Each gate takes its line through
* 10k. With the gates tied hard to the line, code 13 read 0.28% lower in frequency and 4% less
* swing at tt.

* BIT 0
xdn0a g0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp0a g0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice the NMOS, mid-rail threshold
xrg0 b0 g0 vss rhigh w=0.5u l=3.3u b=0     ; 10k, gate settles in about 3 ns, well before the count window
xca0 tp xa0 cap_cmim w=4.45u l=4.45u            ; 30f, LSB about 0.8% of frequency
xcb0 tn xb0 cap_cmim w=4.45u l=4.45u            ; twin of xca0
xsw0 xa0 g0 xb0 vss sg13_lv_nmos w=9u l=0.13u ng=3      ; Q of the bit about 30
xpa0 xa0 g0 vss vss sg13_lv_nmos w=0.3u l=0.13u          ; pulls the plate to vss when on
xpb0 xb0 g0 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa0
xrt0 g0n vm0 vss rhigh w=0.5u l=33u b=0     ; 100k, vm0 at vdd/2 when off and 0 when on
xrd0 vm0 vss vss rhigh w=0.5u l=33u b=0    ; twin of xrt0
xra0 xa0 vm0 vss rhigh w=0.5u l=17u b=0      ; 50k, light load on the tank when off
xrb0 xb0 vm0 vss rhigh w=0.5u l=17u b=0    ; twin of xra0

* BIT 1
xdn1a g1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp1a g1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice the NMOS, mid-rail threshold
xrg1 b1 g1 vss rhigh w=0.5u l=3.3u b=0     ; same as xrg0
xca1 tp xa1 cap_cmim w=6.29u l=6.29u          ; twice bit 0
xcb1 tn xb1 cap_cmim w=6.29u l=6.29u    ; twin of xca1
xsw1 xa1 g1 xb1 vss sg13_lv_nmos w=18u l=0.13u ng=6    ; twice bit 0, same Q
xpa1 xa1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; pulls the plate to vss when on
xpb1 xb1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa1
xrt1 g1n vm1 vss rhigh w=0.5u l=33u b=0     ; 100k, vm1 at vdd/2 when off and 0 when on
xrd1 vm1 vss vss rhigh w=0.5u l=33u b=0    ; twin of xrt1
xra1 xa1 vm1 vss rhigh w=0.5u l=17u b=0    ; 50k, light load on the tank when off
xrb1 xb1 vm1 vss rhigh w=0.5u l=17u b=0    ; twin of xra1

* BIT 2
xdn2a g2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp2a g2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice the NMOS, mid-rail threshold
xrg2 b2 g2 vss rhigh w=0.5u l=3.3u b=0     ; same as xrg0
xca2 tp xa2 cap_cmim w=8.9u l=8.9u          ; four times bit 0
xcb2 tn xb2 cap_cmim w=8.9u l=8.9u    ; twin of xca2
xsw2 xa2 g2 xb2 vss sg13_lv_nmos w=36u l=0.13u ng=12    ; four times bit 0
xpa2 xa2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; pulls the plate to vss when on
xpb2 xb2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa2
xrt2 g2n vm2 vss rhigh w=0.5u l=33u b=0     ; 100k, vm2 at vdd/2 when off and 0 when on
xrd2 vm2 vss vss rhigh w=0.5u l=33u b=0    ; twin of xrt2
xra2 xa2 vm2 vss rhigh w=0.5u l=17u b=0    ; 50k, light load on the tank when off
xrb2 xb2 vm2 vss rhigh w=0.5u l=17u b=0    ; twin of xra2

* BIT 3
xdn3a g3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp3a g3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice the NMOS, mid-rail threshold
xrg3 b3 g3 vss rhigh w=0.5u l=3.3u b=0     ; same as xrg0
xca3 tp xa3 cap_cmim w=12.58u l=12.58u        ; eight times bit 0
xcb3 tn xb3 cap_cmim w=12.58u l=12.58u    ; twin of xca3
xsw3 xa3 g3 xb3 vss sg13_lv_nmos w=72u l=0.13u ng=24    ; eight times bit 0
xpa3 xa3 g3 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; pulls the plate to vss when on
xpb3 xb3 g3 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa3
xrt3 g3n vm3 vss rhigh w=0.5u l=33u b=0     ; 100k, vm3 at vdd/2 when off and 0 when on
xrd3 vm3 vss vss rhigh w=0.5u l=33u b=0    ; twin of xrt3
xra3 xa3 vm3 vss rhigh w=0.5u l=17u b=0    ; 50k, light load on the tank when off
xrb3 xb3 vm3 vss rhigh w=0.5u l=17u b=0    ; twin of xra3

* BIT 4
xdn4a g4n b4 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp4a g4n b4 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice the NMOS, mid-rail threshold
xrg4 b4 g4 vss rhigh w=0.5u l=3.3u b=0     ; same as xrg0
xca4 tp xa4 cap_cmim w=17.8u l=17.8u          ; sixteen times bit 0
xcb4 tn xb4 cap_cmim w=17.8u l=17.8u    ; twin of xca4
xsw4 xa4 g4 xb4 vss sg13_lv_nmos w=144u l=0.13u ng=48    ; sixteen times bit 0
xpa4 xa4 g4 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; pulls the plate to vss when on
xpb4 xb4 g4 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa4
xrt4 g4n vm4 vss rhigh w=0.5u l=33u b=0     ; 100k, vm4 at vdd/2 when off and 0 when on
xrd4 vm4 vss vss rhigh w=0.5u l=33u b=0    ; twin of xrt4
xra4 xa4 vm4 vss rhigh w=0.5u l=17u b=0    ; 50k, light load on the tank when off
xrb4 xb4 vm4 vss rhigh w=0.5u l=17u b=0    ; twin of xra4

.ends cap_bank

.subckt cap_bank tp tn b0 b1 b2 b3 b4 vdd vss

* Each off plate sits near vdd/2 on its own divider from the inverted bit, so that neither
* junction nor gate oxide sees the tank peak on top of vdd, and no bias current flows when on.
* The legs are low, so that a cleared bit's plates settle within one reference cycle of the
* search. Seen from a plate they are about 6k on bit 4 and scale with the bit, which gives an
* off-state Q near 14 but still less loss than the same bit takes when on.

* The switch gates hang on the bit lines, which the logic drives rail to rail and holds after the
* search, so the bank makes only the complement for the dividers. Each gate takes its line through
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
xta0 g0n xa0 vss rhigh w=0.5u l=22.35u b=0    ; 66.4k, 3.6k short of xba0 to make up the PMOS
xba0 xa0 vss vss rhigh w=0.5u l=23.57u b=0    ; 70k, as long as the row allows
xtb0 g0n xb0 vss rhigh w=0.5u l=22.35u b=0    ; twin of xta0
xbb0 xb0 vss vss rhigh w=0.5u l=23.57u b=0    ; twin of xba0

* BIT 1
xdn1a g1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp1a g1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice the NMOS, mid-rail threshold
xrg1 b1 g1 vss rhigh w=0.5u l=3.3u b=0     ; same as xrg0
xca1 tp xa1 cap_cmim w=6.29u l=6.29u          ; twice bit 0
xcb1 tn xb1 cap_cmim w=6.29u l=6.29u    ; twin of xca1
xsw1 xa1 g1 xb1 vss sg13_lv_nmos w=18u l=0.13u ng=6    ; twice bit 0, same Q
xpa1 xa1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; pulls the plate to vss when on
xpb1 xb1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa1
xta1 g1n xa1 vss rhigh w=0.5u l=22.35u b=0    ; same as xta0, faster than bit 1 needs
xba1 xa1 vss vss rhigh w=0.5u l=23.57u b=0    ; same as xba0
xtb1 g1n xb1 vss rhigh w=0.5u l=22.35u b=0    ; twin of xta1
xbb1 xb1 vss vss rhigh w=0.5u l=23.57u b=0    ; twin of xba1

* BIT 2
xdn2a g2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp2a g2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; twice the NMOS, mid-rail threshold
xrg2 b2 g2 vss rhigh w=0.5u l=3.3u b=0     ; same as xrg0
xca2 tp xa2 cap_cmim w=8.9u l=8.9u          ; four times bit 0
xcb2 tn xb2 cap_cmim w=8.9u l=8.9u    ; twin of xca2
xsw2 xa2 g2 xb2 vss sg13_lv_nmos w=36u l=0.13u ng=12    ; four times bit 0
xpa2 xa2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; pulls the plate to vss when on
xpb2 xb2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa2
xta2 g2n xa2 vss rhigh w=0.5u l=12.20u b=0    ; 36.4k, 3.6k short of xba2 to make up the PMOS
xba2 xa2 vss vss rhigh w=0.5u l=13.42u b=0    ; 40k, four times bit 4
xtb2 g2n xb2 vss rhigh w=0.5u l=12.20u b=0    ; twin of xta2
xbb2 xb2 vss vss rhigh w=0.5u l=13.42u b=0    ; twin of xba2

* BIT 3
xdn3a g3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp3a g3n b3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    ; 60 uA into both dividers
xrg3 b3 g3 vss rhigh w=0.5u l=3.3u b=0     ; same as xrg0
xca3 tp xa3 cap_cmim w=12.58u l=12.58u        ; eight times bit 0
xcb3 tn xb3 cap_cmim w=12.58u l=12.58u    ; twin of xca3
xsw3 xa3 g3 xb3 vss sg13_lv_nmos w=72u l=0.13u ng=24    ; eight times bit 0
xpa3 xa3 g3 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; pulls the plate to vss when on
xpb3 xb3 g3 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa3
xta3 g3n xa3 vss rhigh w=0.5u l=6.05u b=0    ; 18.2k, 1.8k short of xba3 to make up the PMOS
xba3 xa3 vss vss rhigh w=0.5u l=6.66u b=0    ; 20k, rhigh for the length, settles within the cycle at ss_cold
xtb3 g3n xb3 vss rhigh w=0.5u l=6.05u b=0    ; twin of xta3
xbb3 xb3 vss vss rhigh w=0.5u l=6.66u b=0    ; twin of xba3

* BIT 4
xdn4a g4n b4 vss vss sg13_lv_nmos w=0.5u l=0.13u      ; complement for the off bias, static
xdp4a g4n b4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3    ; 100 uA into both dividers, 35 mV drop
xrg4 b4 g4 vss rhigh w=0.5u l=3.3u b=0     ; same as xrg0
xca4 tp xa4 cap_cmim w=17.8u l=17.8u          ; sixteen times bit 0
xcb4 tn xb4 cap_cmim w=17.8u l=17.8u    ; twin of xca4
xsw4 xa4 g4 xb4 vss sg13_lv_nmos w=144u l=0.13u ng=48    ; sixteen times bit 0
xpa4 xa4 g4 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; pulls the plate to vss when on
xpb4 xb4 g4 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xpa4
xta4 g4n xa4 vss rppd w=0.5u l=20.75u b=0    ; 10.8k, 1.2k short of xba4 to make up the PMOS
xba4 xa4 vss vss rppd w=0.5u l=23.08u b=0    ; 12k, 6k seen from the plate, 3 ns, rppd holds it over temperature
xtb4 g4n xb4 vss rppd w=0.5u l=20.75u b=0    ; twin of xta4
xbb4 xb4 vss vss rppd w=0.5u l=23.08u b=0    ; twin of xba4

.ends cap_bank

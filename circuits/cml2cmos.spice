.subckt cml2cmos inp inn out nb en vdd vss

* DIFFERENTIAL TO SINGLE-ENDED
xm1 mir inn src vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 100 uA/um at full steering
xm2 amp inp src vss sg13_lv_nmos w=4u l=0.13u ng=2 ; same as xm1
xm3 mir mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; mirror diode, short for speed
xm4 amp mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; mirror output, same as xm3

* TAIL
* At the slow corners the input common mode (about vdd - 0.3 V) leaves this tail in triode. The stage then draws about 0.2 mA and still swings rail to rail.
xm5 src nb sw vss sg13_lv_nmos w=32u l=1u ng=16 ; 16 mirror units, 0.4 mA
xm6 sw en vss vss sg13_lv_nmos w=16u l=0.13u ng=16 ; enable switch for 16 units

* DISABLE PULL-UP
xm7 amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds the floating node high when disabled, so out settles low

* INVERTERS
xm8 inv1 amp vss vss sg13_lv_nmos w=1u l=0.13u ; first stage, light load on amp
xm9 inv1 amp vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS for a mid-rail threshold
xm10 inv2 inv1 vss vss sg13_lv_nmos w=1u l=0.13u ; second stage
xm11 inv2 inv1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
xm12 out inv2 vss vss sg13_lv_nmos w=2u l=0.13u ; drives a logic input and its route
xm13 out inv2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice the NMOS

* WIRING
xc1 amp vss cparasitic c=1f ; internal node
xc2 mir vss cparasitic c=1f ; internal node
xc3 inv1 vss cparasitic c=1f ; internal node
xc4 inv2 vss cparasitic c=1f ; internal node
xc5 out vss cparasitic c=5f ; route to the search logic

.ends cml2cmos

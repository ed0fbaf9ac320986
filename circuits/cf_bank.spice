.subckt cf_bank iin vout vpark rng rngb vss
* C1
* IIN and x take the top plates, which face away from the substrate and the
* routing below.
xc1a iin vout cap_cmim w=18.2u l=18.2u  ; 0.5 pF unit
xc1b iin vout cap_cmim w=18.2u l=18.2u

* C7
xc7_1  x vout cap_cmim w=18.2u l=18.2u
xc7_2  x vout cap_cmim w=18.2u l=18.2u
xc7_3  x vout cap_cmim w=18.2u l=18.2u
xc7_4  x vout cap_cmim w=18.2u l=18.2u
xc7_5  x vout cap_cmim w=18.2u l=18.2u
xc7_6  x vout cap_cmim w=18.2u l=18.2u
xc7_7  x vout cap_cmim w=18.2u l=18.2u
xc7_8  x vout cap_cmim w=18.2u l=18.2u
xc7_9  x vout cap_cmim w=18.2u l=18.2u
xc7_10 x vout cap_cmim w=18.2u l=18.2u
xc7_11 x vout cap_cmim w=18.2u l=18.2u
xc7_12 x vout cap_cmim w=18.2u l=18.2u
xc7_13 x vout cap_cmim w=18.2u l=18.2u
xc7_14 x vout cap_cmim w=18.2u l=18.2u

* RANGE B T-SWITCH
xs1 x rng mid vss sg13_lv_nmos w=120u l=0.13u ng=12   ; 12 ohm at tt, R C7 near 0.1 % when slow and cold
xs2 mid rng iin vss sg13_lv_nmos w=120u l=0.13u ng=12
xs3 mid rngb vpark vss sg13_lv_nmos w=2u l=0.13u      ; range A shunt, far from iin

* X KEEPER
* x rests at VPARK in range A, the level that IIN gives it in range B, so C7
* keeps its charge when the range changes. The keeper stays above 1 Mohm so
* that x follows vout at f0 and C7 does not load the output.
xk1 x rngb xk vss sg13_lv_nmos w=0.15u l=10u          ; two 10 um halves, the longest device the kit draws
xk2 xk rngb vpark vss sg13_lv_nmos w=0.15u l=10u
.ends cf_bank

.subckt cf_bank iin vout vpark vocm rng rngb vss
* C1: 2 units always across the amplifier
xc1a vout iin cap_cmim w=18.2u l=18.2u  ; 0.5 pF unit, bottom plate on vout
xc1b vout iin cap_cmim w=18.2u l=18.2u

* C7: 14 units from vout to node x
xc7_1  vout x cap_cmim w=18.2u l=18.2u
xc7_2  vout x cap_cmim w=18.2u l=18.2u
xc7_3  vout x cap_cmim w=18.2u l=18.2u
xc7_4  vout x cap_cmim w=18.2u l=18.2u
xc7_5  vout x cap_cmim w=18.2u l=18.2u
xc7_6  vout x cap_cmim w=18.2u l=18.2u
xc7_7  vout x cap_cmim w=18.2u l=18.2u
xc7_8  vout x cap_cmim w=18.2u l=18.2u
xc7_9  vout x cap_cmim w=18.2u l=18.2u
xc7_10 vout x cap_cmim w=18.2u l=18.2u
xc7_11 vout x cap_cmim w=18.2u l=18.2u
xc7_12 vout x cap_cmim w=18.2u l=18.2u
xc7_13 vout x cap_cmim w=18.2u l=18.2u
xc7_14 vout x cap_cmim w=18.2u l=18.2u

* RANGE B T-switch
* Two series devices of 12 ohm each at tt keep R*C7 near 0.1 % when slow and cold.
xs1 x rng mid vss sg13_lv_nmos w=120u l=0.13u ng=12
xs2 mid rng iin vss sg13_lv_nmos w=120u l=0.13u ng=12
xs3 mid rngb vpark vss sg13_lv_nmos w=2u l=0.13u  ; range A shunt, far from iin

* X keeper
* A long, narrow device leaves node x above 1 Mohm, so C7 follows vout and
* does not load it.
xk x rngb vocm vss sg13_lv_nmos w=0.15u l=20u
.ends cf_bank

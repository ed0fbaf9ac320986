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
* keeps its charge when the range changes. x swings with vout at f0, and a
* keeper of MOS channels alone rectifies that swing. With one, a change to
* range B at slow_cold stepped VOUT's DC by about 43 mV. The keeper is
* therefore a linear rhigh of about 13 Mohm behind a switch that drops
* almost nothing.
xk x rngb xk1 vss sg13_lv_nmos w=0.5u l=0.13u         ; off in range B
* Each segment is drawn as 22 legs of 44.35 um with 21 bends, so l is one
* leg as the PCell takes it. The model's length, 22 l plus 0.677 um a bend,
* is 989.9 um, the 990 um of a straight segment.
xkr1 xk1 xk2 vss rhigh w=0.5u l=44.35u b=21            ; four segments within 1 mm, 90 us with C7
xkr2 xk2 xk3 vss rhigh w=0.5u l=44.35u b=21
xkr3 xk3 xk4 vss rhigh w=0.5u l=44.35u b=21
xkr4 xk4 vpark vss rhigh w=0.5u l=44.35u b=21
.ends cf_bank

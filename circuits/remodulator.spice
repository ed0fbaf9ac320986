.subckt remodulator inp inn fold1 fold2 lo lob ib vdd vss
* COMMUTATING QUAD
xq1 inp lo gp vss sg13_lv_nmos w=2u l=0.13u
xq2 inn lo gn vss sg13_lv_nmos w=2u l=0.13u
xq3 inn lob gp vss sg13_lv_nmos w=2u l=0.13u
xq4 inp lob gn vss sg13_lv_nmos w=2u l=0.13u

* TRANSCONDUCTOR
* Strong inversion at 25 uA a side gives gm near 170 uS and stays linear over
* the +-70 mV that the integrator delivers.
xm1 fold1 gp tail tail sg13_lv_pmos w=3.5u l=0.5u
xm2 fold2 gn tail tail sg13_lv_pmos w=3.5u l=0.5u

* TAIL FROM IB
xnb ib ib vss vss sg13_lv_nmos w=4u l=1u             ; 10 uA reference
xnp pd ib vss vss sg13_lv_nmos w=4u l=1u
xpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u           ; vdd-referred unit
xtail tail pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 ; 50 uA, 5 units

* WIRE ESTIMATES
cw1 gp vss 5f
cw2 gn vss 5f
.ends remodulator

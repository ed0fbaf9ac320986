.subckt remodulator inp inn fold1 fold2 lo lob ib vdd vss
* COMMUTATING QUAD
xq1 inp lo gp vss sg13_lv_nmos w=2u l=0.13u
xq2 inn lo gn vss sg13_lv_nmos w=2u l=0.13u
xq3 inn lob gp vss sg13_lv_nmos w=2u l=0.13u
xq4 inp lob gn vss sg13_lv_nmos w=2u l=0.13u

* TRANSCONDUCTOR
* Two tails and a resistor between the sources, so the degeneration drops no
* DC voltage and the tails keep their headroom at 1.08 V.
xm1 fold1 gp s1 s1 sg13_lv_pmos w=32u l=0.5u ng=4      ; moderate inversion at 30 uA
xm2 fold2 gn s2 s2 sg13_lv_pmos w=32u l=0.5u ng=4
xrs s1 s2 vdd rppd w=2u l=4u                           ; degeneration, 0.6 kohm
xt1 s1 pd vdd vdd sg13_lv_pmos w=24u l=1u ng=3         ; 3 units, 30 uA
xt2 s2 pd vdd vdd sg13_lv_pmos w=24u l=1u ng=3

* BIAS FROM IB
* The copy into the PMOS unit is cascoded from the ib pin, 0.35 V above the diode.
xri ib nb vss rppd w=0.5u l=67u                        ; 35 kohm
xnb nb nb vss vss sg13_lv_nmos w=4u l=1u               ; 10 uA reference
xnp np nb vss vss sg13_lv_nmos w=4u l=1u
xnc pd ib np vss sg13_lv_nmos w=4u l=0.5u
xpd pd pd vdd vdd sg13_lv_pmos w=8u l=1u               ; PMOS unit, 10 uA

* WIRE ESTIMATES
cw1 gp vss 5f
cw2 gn vss 5f
.ends remodulator

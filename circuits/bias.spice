.subckt bias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd vss
* REFERENCE
* The NMOS copies into the PMOS unit are cascoded from the pin, 0.35 V above
* the diode.
xri ibias nr vss rppd w=0.5u l=67u                     ; 35 kohm
xnr nr nr vss vss sg13_lv_nmos w=4u l=1u               ; 10 uA from the host
xnp np nr vss vss sg13_lv_nmos w=4u l=1u
xnc pd ibias np vss sg13_lv_nmos w=4u l=0.5u
xpd ps pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2         ; PMOS unit, 10 uA, 8 um fingers like every copy
xpdc pd pc ps vdd sg13_lv_pmos w=8u l=0.5u ng=2        ; output cascode density

* CASCODE BIAS
* Every PMOS output is cascoded, so its drain follows vdd and no gate-drain
* current of a supply tone reaches pd.
xnq nq nr vss vss sg13_lv_nmos w=2u l=1u               ; 5 uA
xnqc pc ibias nq vss sg13_lv_nmos w=2u l=0.5u
xpq pc pc qs vdd sg13_lv_pmos w=4u l=0.5u              ; cascode replica at 5 uA
xrq qs vdd vdd rppd w=1u l=156.7u                      ; 40 kohm, sets the drop across every unit

* BLOCK CURRENTS
xp1 d1 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2         ; 10 uA units, weak inversion to stay saturated
xc1 ib_ca pc d1 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp2 d2 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xc2 ib_ii pc d2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp3 d3 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xc3 ib_iq pc d3 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp4 d4 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xc4 ib_ri pc d4 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp5 d5 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xc5 ib_rq pc d5 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp6 d6 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xc6 ib_sv pc d6 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp11 d11 pd vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xc11 ib_sa pc d11 vdd sg13_lv_pmos w=8u l=0.5u ng=2

* VREF03
* 5 uA in 60 kohm, then 1 Mohm and 15 pF. The noise falls with the product
* of capacitance and time constant, and 15 us is as slow as start-up allows.
xp7 d7 pd vdd vdd sg13_lv_pmos w=8u l=1u               ; half unit, 5 uA
xc7 vr0 pc d7 vdd sg13_lv_pmos w=4u l=0.5u
xr7 vr0 vss vss rppd w=1u l=236.6u                     ; 60 kohm
xr7f vr0 vref03 vss rhigh w=0.5u l=310u                ; 1 Mohm
xc7a vref03 vss cap_cmim w=57.7u l=57.7u               ; 5 pF
xc7b vref03 vss cap_cmim w=57.7u l=57.7u               ; 5 pF
xc7c vref03 vss cap_cmim w=57.7u l=57.7u               ; 5 pF

* VPARK, VCM, VOCM
xp8 d8 pd vdd vdd sg13_lv_pmos w=8u l=1u
xc8 vpark pc d8 vdd sg13_lv_pmos w=4u l=0.5u
xr8 vpark vss vss rppd w=1u l=236.6u                   ; 60 kohm, 0.3 V
xc8c vpark vss cap_cmim w=36.5u l=36.5u                ; 2 pF
xp9 d9 pd vdd vdd sg13_lv_pmos w=8u l=1u
xc9 vcm pc d9 vdd sg13_lv_pmos w=4u l=0.5u
xr9 vcm vss vss rppd w=1u l=236.6u                     ; 60 kohm, 0.3 V
xc9c vcm vss cap_cmim w=36.5u l=36.5u                  ; 2 pF
xp10 d10 pd vdd vdd sg13_lv_pmos w=8u l=1u
xc10 vocm pc d10 vdd sg13_lv_pmos w=4u l=0.5u
xr10 vocm vss vss rppd w=1u l=436.2u                   ; 110 kohm, 0.55 V
xc10c vocm vss cap_cmim w=36.5u l=36.5u                ; 2 pF
.ends bias

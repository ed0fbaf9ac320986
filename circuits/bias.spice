.subckt bias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd vss
* REFERENCE
* The NMOS copy into the PMOS unit is cascoded from the pin, which sits
* 0.35 V above the diode. Uncascoded, its output conductance let the PMOS
* gate miss 5 % of a supply tone, which every PMOS current then carried.
xri ibias nr vss rppd w=0.5u l=67u                 ; 35 kohm, so the copy sees the diode's own drain voltage
xnr nr nr vss vss sg13_lv_nmos w=4u l=1u           ; 10 uA from the host
xnp np nr vss vss sg13_lv_nmos w=4u l=1u
xnc pd ibias np vss sg13_lv_nmos w=4u l=0.5u       ; cascode
xpd pd pd vdd vdd sg13_lv_pmos w=4u l=1u           ; vdd-referred unit, 10 uA

* BLOCK CURRENTS
xp1 ib_ca pd vdd vdd sg13_lv_pmos w=4u l=1u
xp2 ib_ii pd vdd vdd sg13_lv_pmos w=4u l=1u
xp3 ib_iq pd vdd vdd sg13_lv_pmos w=4u l=1u
xp4 ib_ri pd vdd vdd sg13_lv_pmos w=4u l=1u
xp5 ib_rq pd vdd vdd sg13_lv_pmos w=4u l=1u
xp6 ib_sv pd vdd vdd sg13_lv_pmos w=4u l=1u
xp11 ib_sa pd vdd vdd sg13_lv_pmos w=4u l=1u

* VREF03
* 10 uA in 30 kohm, then 500 kohm and 10 pF. The filter corner near 32 kHz
* leaves under 4 nV/rtHz at 1 MHz.
xp7 vr0 pd vdd vdd sg13_lv_pmos w=4u l=1u
xr7 vr0 vss vss rppd w=1u l=116.8u                   ; 30 kohm
xr7f vr0 vref03 vss rhigh w=0.5u l=155u            ; 500 kohm
xc7 vref03 vss cap_cmim w=81.6u l=81.6u            ; 10 pF

* VPARK, VCM, VOCM
xp8 vpark pd vdd vdd sg13_lv_pmos w=4u l=1u
xr8 vpark vss vss rppd w=1u l=116.8u                 ; 30 kohm, 0.3 V
xc8 vpark vss cap_cmim w=36.5u l=36.5u             ; 2 pF
xp9 vcm pd vdd vdd sg13_lv_pmos w=4u l=1u
xr9 vcm vss vss rppd w=1u l=116.8u                   ; 30 kohm, 0.3 V
xc9 vcm vss cap_cmim w=36.5u l=36.5u               ; 2 pF
xp10 vocm pd vdd vdd sg13_lv_pmos w=4u l=1u
xr10 vocm vss vss rppd w=1u l=216.6u                 ; 55 kohm, 0.55 V
xc10 vocm vss cap_cmim w=36.5u l=36.5u             ; 2 pF
.ends bias

.subckt charge_amp iin vout vref fold1 fold2 ib vdd vss
* INPUT PAIR
xpair iin vref fold1 fold2 tail input_pair

* BIAS FROM IB
xnb ib ib vss vss sg13_lv_nmos w=4u l=1u            ; 10 uA reference, unit for the sinks
xnp pd ib vss vss sg13_lv_nmos w=4u l=1u            ; 10 uA into the PMOS reference
xpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.5u            ; PMOS unit, 10 uA
xpc1 vcn pd vdd vdd sg13_lv_pmos w=4u l=0.5u          ; 10 uA into the NMOS cascode bias
xnc1 vcn vcn vss vss sg13_lv_nmos w=1.5u l=2u   ; weak diode puts vcn near 0.53 V, folds near 0.22 V
xnc2 vcp ib vss vss sg13_lv_nmos w=4u l=1u          ; 10 uA out of the PMOS cascode bias
xpc2 vcp vcp vdd vdd sg13_lv_pmos w=1u l=1u         ; diode puts vcp near 0.37 V

* TAIL
* 300 uA, gate on the vdd-referred PMOS unit so a supply tone moves both together
xtail tail pd vdd vdd sg13_lv_pmos w=108u l=0.5u ng=27  ; 27 units give 300 uA against the diode's lower Vsd

* FOLDING SINKS
* 240 uA each: 150 uA from the pair, 2 x 25 uA from the remodulators, 40 uA cascode
xs1 fold1 ib vss vss sg13_lv_nmos w=96u l=1u ng=24   ; 24 units
xs2 fold2 ib vss vss sg13_lv_nmos w=96u l=1u ng=24

* NMOS CASCODES
xc1 vout vcn fold1 vss sg13_lv_nmos w=24u l=0.3u ng=4 ; output branch, 40 uA; wide for a low folding-node impedance
xc2 dn vcn fold2 vss sg13_lv_nmos w=24u l=0.3u ng=4   ; mirror branch

* PMOS CASCODE MIRROR
xm1 pm1 dn vdd vdd sg13_lv_pmos w=32u l=1u ng=4     ; 40 uA, 4 units
xm2 pm2 dn vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xq1 dn vcp pm1 vdd sg13_lv_pmos w=16u l=0.5u ng=2     ; low-voltage cascode, diode side
xq2 vout vcp pm2 vdd sg13_lv_pmos w=16u l=0.5u ng=2

* WIRE ESTIMATES
cw1 fold1 vss 10f
cw2 fold2 vss 10f
cw3 vout vss 20f
.ends charge_amp

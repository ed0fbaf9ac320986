.subckt charge_amp iin vout vref fold1 fold2 ib vdd vss
* INPUT PAIR
xpair iin vref fold1 fold2 tail input_pair

* NMOS REFERENCE
* The replica cascode holds the unit's drain at the folding-node level, so
* every sink copies exactly. The pin sits 0.2 V above vcn and biases the
* second cascode of the diode side.
xrn2 ib vcn vss rppd w=1u l=76.9u                        ; 20 kohm
xrn vcn gn vss rppd w=1u l=43u                           ; 11.5 kohm, sets the folding-node level
xnrc gn vcn nr vss sg13_lv_nmos w=80u l=1u ng=4        ; folding-cascode replica, 10 uA
xnr nr gn vss vss sg13_lv_nmos w=16u l=1u                ; sink unit, weak inversion for a low vdsat

* PMOS REFERENCE
xnp1 np1 gn vss vss sg13_lv_nmos w=16u l=1u              ; sink unit
xnpc1 pd vcn np1 vss sg13_lv_nmos w=40u l=1u ng=2        ; long, so pd gets a stiff 10 uA
xpr pr pd vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2         ; tail unit, 10 uA
xprc pd vcp pr vdd sg13_lv_pmos w=32u l=0.5u ng=4        ; tail cascode density

* PMOS CASCODE BIAS
* vcp sits a cascode gate voltage below 15 kohm from vdd. Every PMOS unit then
* has 0.15 V across it at any supply, and VOUT keeps its swing at 1.08 V.
xnp2 np2 gn vss vss sg13_lv_nmos w=16u l=1u              ; sink unit
xnpc2 vcp vcn np2 vss sg13_lv_nmos w=40u l=1u ng=2
xpcr vcp vcp ps vdd sg13_lv_pmos w=32u l=0.5u ng=4       ; cascode replica, 10 uA
xrp ps vdd vdd rppd w=1u l=56.9u                         ; 15 kohm

* TAIL
xtail ts pd vdd vdd sg13_lv_pmos w=480u l=0.5u ng=60     ; 30 units, 300 uA
xtailc tail vcp ts vdd sg13_lv_pmos w=960u l=0.5u ng=120 ; replica density, 0.15 V across the units

* FOLDING SINKS
* 250 uA each: 150 uA from the pair, 2 x 30 uA from the remodulators, 40 uA
* for the cascode branch
xs1 fold1 gn vss vss sg13_lv_nmos w=400u l=1u ng=25      ; 25 units
xs2 fold2 gn vss vss sg13_lv_nmos w=400u l=1u ng=25

* NMOS CASCODES
xc1 vout vcn fold1 vss sg13_lv_nmos w=320u l=1u ng=16   ; replica density, long for gain, wide for a low folding-node impedance
xc2 dc vcn fold2 vss sg13_lv_nmos w=320u l=1u ng=16
* The diode side follows vdd. Its second cascode keeps that swing off fold2,
* whose sink would turn it into an offset current.
xc3 dn ib dc vss sg13_lv_nmos w=160u l=1u ng=8          ; half the width, little capacitance on dn

* SUPPLY BALANCE
* VOUT takes a supply tone through the drain and overlap capacitance of xq2,
* while dn, which follows vdd, loses it through those of xc3. This capacitor
* puts the same current into the diode side, where the mirror cancels it.
xcb dc vdd cap_cmim w=13u l=13u                          ; about 250 fF, best at tt, slow_cold and fast_hot

* PMOS CASCODE MIRROR
xm1 pm1 dn vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16      ; 40 uA in weak inversion, vdsat near 0.14 V when hot
xm2 pm2 dn vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16
xq1 dn vcp pm1 vdd sg13_lv_pmos w=128u l=0.5u ng=16      ; replica density
xq2 vout vcp pm2 vdd sg13_lv_pmos w=128u l=0.5u ng=16

* OUTPUT COMPENSATION
* VOUT carries the dominant pole, so an unloaded output would move the
* crossover up to the folding-node poles. The branch keeps it lower with no
* load, and the resistor's zero near 90 MHz adds phase lead at the crossover.
xrz vout cz vss rppd w=1u l=9.4u                         ; 2.5 kohm
xcc cz vss cap_cmim w=21.6u l=21.6u                      ; 0.7 pF, little extra f0 current for the remodulators

* WIRE ESTIMATES
cw1 fold1 vss 10f
cw2 fold2 vss 10f
cw3 vout vss 20f
.ends charge_amp

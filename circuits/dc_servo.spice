.subckt dc_servo iin vout vocm rng rngb track1 track1b track2 track2b dump dumpb ib vdd vss
* BIAS FROM IB
* The copy into the PMOS units is cascoded from the ib pin, 0.35 V above the
* diode, so that the gate of the fixed source on iin follows a supply tone.
xri ib nb vss rppd w=0.5u l=67u                    ; 35 kohm
xnb nb nb vss vss sg13_lv_nmos w=4u l=1u           ; 10 uA reference
xn5 n5 nb vss vss sg13_lv_nmos w=1u l=1u           ; 2.5 uA into the PMOS units
xn5c pu ib n5 vss sg13_lv_nmos w=1u l=0.5u         ; cascode
xpu pu pu vdd vdd sg13_lv_pmos w=25u l=2u ng=25    ; 25 units of 100 nA

* LOW-PASS INPUT
* Both continuous paths see VOUT through a 40 kHz pole, which leaves about
* 8 mV of a full-scale f0 swing at the pair.
xrl vout vf vss rhigh w=0.5u l=990u                ; 3.2 Mohm
xcl vf vss cap_cmim w=28u l=28u                    ; 1.2 pF

* PROPORTIONAL PAIR
* Weak-inversion PMOS pair whose output current adds to the V-to-I current
* ahead of the attenuator. An NMOS pair here would conduct backwards into the
* attenuator diode once VOUT ran high, which latched the loop at its operating
* point. The tail follows Cf (100 nA in range A, 800 nA in range B), so the
* normal crossover is about the same in both ranges.
xq1 na vf qt vdd sg13_lv_pmos w=4u l=1u
xq2 qm vocm qt vdd sg13_lv_pmos w=4u l=1u
xqm qm qm vss vss sg13_lv_nmos w=2u l=2u
xqo na qm vss vss sg13_lv_nmos w=2u l=2u
xqa qt pu vdd vdd sg13_lv_pmos w=1u l=2u           ; 100 nA
xqb qb pu vdd vdd sg13_lv_pmos w=7u l=2u ng=7      ; 700 nA, range B
xqs qt rngb qb vdd sg13_lv_pmos w=1u l=0.13u

* INTEGRATOR AMPLIFIER
* Two stages, 1 uA and 2 uA. The second stage is four times the load diode,
* so the first stage sits balanced and the systematic offset stays small.
xa1 oa vg at vss sg13_lv_nmos w=4u l=1u
xa2 ob vocm at vss sg13_lv_nmos w=4u l=1u
xat at nb vss vss sg13_lv_nmos w=0.4u l=1u         ; 1 uA
xal oa oa vdd vdd sg13_lv_pmos w=2u l=1u
xar ob oa vdd vdd sg13_lv_pmos w=2u l=1u
xao vi ob vdd vdd sg13_lv_pmos w=8u l=1u           ; 2 uA
xan vi nb vss vss sg13_lv_nmos w=0.8u l=1u
xcc ob vi cap_cmim w=11.5u l=11.5u                 ; 0.2 pF Miller

* INTEGRATOR FEEDBACK
* Rz turns the charge packets of the sampler into the proportional term of
* the loop, and Cp spreads each packet over about 1 us. Ci has three units,
* which put the zero near 10 kHz. With four, the slow closed-loop pole sat
* near the 8 kHz zero, and VOUT's DC took about 24 us per time constant to
* recover from a step of DUT current.
xci1 vg nz cap_cmim w=74u l=74u                    ; 3 x 8.2 pF
xci2 vg nz cap_cmim w=74u l=74u
xci3 vg nz cap_cmim w=74u l=74u
xrz nz vi vss rhigh w=0.5u l=193u                  ; 625 kohm
xcp vg vi cap_cmim w=32u l=32u                     ; 1.6 pF

* CONTINUOUS INPUT
* 25.6 Mohm into 25 pF, about 8e-4 A/V/s at iin with the attenuator. A
* smaller integral gain needs a resistor or capacitor that cannot be drawn.
xrn1 vf rn1 vss rhigh w=0.5u l=990u
xrn2 rn1 rn2 vss rhigh w=0.5u l=990u
xrn3 rn2 rn3 vss rhigh w=0.5u l=990u
xrn4 rn3 rn4 vss rhigh w=0.5u l=990u
xrn5 rn4 rn5 vss rhigh w=0.5u l=990u
xrn6 rn5 rn6 vss rhigh w=0.5u l=990u
xrn7 rn6 rn7 vss rhigh w=0.5u l=990u
xrn8 rn7 vg vss rhigh w=0.5u l=990u

* SLEW DIODES
* Back-to-back diodes across the input resistor conduct only when the
* filtered error exceeds about 0.3 V, as after a supply ramp. The low-pass
* resistor then carries about 100 nA into vg, and through Rz that cuts the
* sink off at once. They carry no current at balance, so they add no offset.
xdf vf vf vg vss sg13_lv_nmos w=1u l=1u
xdg vg vg vf vss sg13_lv_nmos w=1u l=1u

* SAMPLING
* C1 samples VOUT at 180 deg and C2 at 360 deg, each after a 45 deg track
* window, and both are dumped into vg in the next 45 to 90 deg window. The
* sum of two samples half a period apart holds no f0 nor any odd harmonic, so
* the integrator moves once per period and never carries f0. The charge per
* period does not depend on f0, so the crossover scales with f0. The sampler
* runs from the third LO period of hold onwards and does not stop at the
* release, so the loop and its sink current do not change there. Range B
* adds seven more units to each sampler for its 8 pF. The generator leaves
* dump asserted at the operating point so that no sampler node floats there.
* The range-B units are parked at vocm, not vss, because an off switch with
* 0.55 V across it leaks nanoamperes at fast_hot, and 25.6 Mohm turns that
* into tens of millivolts at VOUT.
xc1 s1 vss cap_cmim w=18.2u l=18.2u                ; 0.5 pF
xc1b s1b vss cap_cmim w=48u l=48u                  ; 3.5 pF, range B
xt1n vout track1 s1 vss sg13_lv_nmos w=1u l=0.13u
xt1p vout track1b s1 vdd sg13_lv_pmos w=2u l=0.13u
xd1n s1 dump vg vss sg13_lv_nmos w=1u l=0.13u
xd1p s1 dumpb vg vdd sg13_lv_pmos w=2u l=0.13u
xb1n s1 rng s1b vss sg13_lv_nmos w=2u l=0.13u
xb1p s1 rngb s1b vdd sg13_lv_pmos w=4u l=0.13u
xg1 s1b rngb vocm vss sg13_lv_nmos w=0.5u l=0.13u  ; parked at vocm in range A
xc2 s2 vss cap_cmim w=18.2u l=18.2u
xc2b s2b vss cap_cmim w=48u l=48u
xt2n vout track2 s2 vss sg13_lv_nmos w=1u l=0.13u
xt2p vout track2b s2 vdd sg13_lv_pmos w=2u l=0.13u
xd2n s2 dump vg vss sg13_lv_nmos w=1u l=0.13u
xd2p s2 dumpb vg vdd sg13_lv_pmos w=2u l=0.13u
xb2n s2 rng s2b vss sg13_lv_nmos w=2u l=0.13u
xb2p s2 rngb s2b vdd sg13_lv_pmos w=4u l=0.13u
xg2 s2b rngb vocm vss sg13_lv_nmos w=0.5u l=0.13u

* VOLTAGE TO CURRENT
* 120 kohm of rppd. A narrow, long device lifts vi by its threshold, so the
* integrator works mid-rail over the whole sink range.
xvi pv vi sv vss sg13_lv_nmos w=0.5u l=2u
xrv sv vss vss rppd w=0.5u l=236u                  ; 120 kohm
xpv pv pv vdd vdd sg13_lv_pmos w=4u l=1u
xpo na pv vdd vdd sg13_lv_pmos w=4u l=1u

* CURRENT ATTENUATOR
* 16 units to 1 in weak inversion sink 50 to 250 nA from iin against a fixed
* 150 nA source whose gate is referred to vdd.
xad na na vss vss sg13_lv_nmos w=16u l=2u ng=16
xao iin na vss vss sg13_lv_nmos w=1u l=2u
xso iin pu vdd vdd sg13_lv_pmos w=1.5u l=2u        ; 150 nA

* WIRE ESTIMATES
cw1 vg vss 5f
cw2 vi vss 5f
cw3 vf vss 5f
.ends dc_servo

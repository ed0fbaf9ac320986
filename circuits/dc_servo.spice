.subckt sampling_switch in out on onb vdd vss width=1u
* BOOTSTRAPPED NMOS SWITCH
* While on is low, cb charges to vdd between its plates top and bottom.
* While on is high, cb sits between in and the switch gate, so the gate
* stays vdd above the input at any VOUT and no device sees more than vdd
* across its oxide. The gate's pull-down has a cascode because the gate
* reaches VOUT + vdd.
xsw in gate out vss sg13_lv_nmos w={width} l=0.13u
xcb top bottom cap_cmim w=8.2u l=8.2u                     ; 100 fF, about five times the switch gate
xbot bottom onb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtop top gate vdd top sg13_lv_pmos w=1u l=0.13u
xin bottom gate in vss sg13_lv_nmos w=1u l=0.13u
xgate gate control top top sg13_lv_pmos w=1u l=0.13u
xcn control on bottom vss sg13_lv_nmos w=0.5u l=0.13u
xcp control onb bottom top sg13_lv_pmos w=0.5u l=0.13u
xcoff control on vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffc gate vdd off vss sg13_lv_nmos w=0.5u l=0.13u
xoff off onb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sampling_switch

.subckt dc_servo iin vout vocm rng rngb track1 track1b track2 track2b share shareb dump dumpb ib vdd vss
* BIAS FROM IB
* The copy into the PMOS units is cascoded from the ib pin, 0.35 V above the
* diode, so that the gate of the fixed source on iin follows a supply tone.
xri ib nb vss rppd w=0.5u l=67u                    ; 35 kohm
xnb nb nb vss vss sg13_lv_nmos w=4u l=1u           ; 10 uA reference
xn5 n5 nb vss vss sg13_lv_nmos w=1u l=1u           ; 2.5 uA into the PMOS units
xn5c pu ib n5 vss sg13_lv_nmos w=1u l=0.5u         ; cascode
xpu pu pu vdd vdd sg13_lv_pmos w=25u l=2u ng=25    ; 25 units of 100 nA

* LOW-PASS INPUT
* Only the integral path is continuous. Its 10 kHz pole and the second pole
* inside the input resistor keep its transadmittance at 200 kHz far below
* that of Cf.
xrl vout vf vss rhigh w=0.5u l=990u                ; 3.2 Mohm
xcl vf vss cap_cmim w=56u l=56u                    ; 4.7 pF

* PROPORTIONAL PAIR
* Weak-inversion PMOS pair whose output current adds to the V-to-I current
* ahead of the attenuator. Its input is the held average of each period's
* two samples, which is constant in steady state, so it carries no f0. It
* keeps the margin at the low end of the band, where the charge path is
* slow. An NMOS pair here would conduct backwards into the attenuator diode
* once VOUT ran high, which latched the loop at its operating point. The tail
* follows Cf (100 nA in range A, 800 nA in range B), so the normal crossover
* is about the same in both ranges.
xq1 na h qt vdd sg13_lv_pmos w=4u l=1u
xq2 qm hr qt vdd sg13_lv_pmos w=4u l=1u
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
* the loop, and Cp spreads each packet over about 0.5 us, half as long as
* 1.6 pF did, which cost 8 deg at 2 MHz. Ci has three units, which put the
* zero near 10 kHz. A fourth unit gained 4 deg at 200 kHz, but VOUT's DC
* then recovered too slowly after start-up, a range change and a DUT step.
xci1 vg nz cap_cmim w=74u l=74u                    ; 3 x 8.2 pF
xci2 vg nz cap_cmim w=74u l=74u
xci3 vg nz cap_cmim w=74u l=74u
xrz nz vi vss rhigh w=0.5u l=193u                  ; 625 kohm
xcp vg vi cap_cmim w=22.6u l=22.6u                 ; 0.8 pF

* CONTINUOUS INPUT
* 25.6 Mohm into 25 pF, about 8e-4 A/V/s at iin with the attenuator. A
* smaller integral gain needs a resistor or capacitor that cannot be drawn.
xrn1 vf rn1 vss rhigh w=0.5u l=990u
xrn2 rn1 rn2 vss rhigh w=0.5u l=990u
xrn3 rn2 rn3 vss rhigh w=0.5u l=990u
xrn4 rn3 rn4 vss rhigh w=0.5u l=990u
xcn rn4 vss cap_cmim w=26u l=26u                   ; 1 pF, second pole near 20 kHz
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
* window. The share window (0 to 45 deg) joins the range-A units to Ch, which
* then holds the average of the two samples for the proportional pair, and
* the dump window (45 to 90 deg) moves every sample into vg. The sum of two
* samples half a period apart holds no f0 nor any odd harmonic, so neither
* the integrator nor Ch carries f0. The charge per period does not depend on
* f0, so the crossover scales with f0. The dumps run from the third LO period
* of hold onwards and do not stop at the release, so the loop and its sink
* current do not change there. The generator leaves share and dump asserted
* at the operating point so that no sampler node floats there.

* SAMPLE TIMING
* The bottom plates let go of vss at the end of each track window, and the
* track switches open one RC later, so their channel charge, which depends on
* VOUT, has no path onto the capacitors. The bottom switches close again one
* slower RC later, once the track switches are surely open, and before the
* share window, which the drivers start later still.
xi1 track1n track1 vdd vss sg13g2_inv_1
xr1 track1n late1 vss rppd w=0.5u l=34u            ; 18 kohm
xk1 late1 vss cap_cmim w=8.2u l=8.2u               ; 100 fF, about 1.5 ns
xg1 gate1 track1n late1 vdd vss sg13g2_nand2_1
xg1b gate1b gate1 vdd vss sg13g2_inv_1
xr1s track1n later1 vss rppd w=0.5u l=34u
xk1s later1 vss cap_cmim w=11.6u l=11.6u           ; 200 fF, about 3 ns
xl1 later1n later1 vdd vss sg13g2_inv_1
xb1 bottom1 track1n later1n vdd vss sg13g2_nand2_1
xi2 track2n track2 vdd vss sg13g2_inv_1
xr2 track2n late2 vss rppd w=0.5u l=34u
xk2 late2 vss cap_cmim w=8.2u l=8.2u
xg2 gate2 track2n late2 vdd vss sg13g2_nand2_1
xg2b gate2b gate2 vdd vss sg13g2_inv_1
xr2s track2n later2 vss rppd w=0.5u l=34u
xk2s later2 vss cap_cmim w=11.6u l=11.6u
xl2 later2n later2 vdd vss sg13g2_inv_1
xb2 bottom2 track2n later2n vdd vss sg13g2_nand2_1

* RANGE-A UNITS
* Every switch sits near VOCM, where neither device of a transmission gate
* has much overdrive at slow_cold. A track gate's lag behind the f0 ramp would
* then depend on which side of VOCM it sits, and the two samples of a period
* would no longer cancel, so the track switches are bootstrapped and settle
* in about 1 ns. The other gates end their windows with every node at vg or
* h, so they are transmission gates whose PMOS has its well on that node,
* which lowers its threshold.
xc1 s1 p1 cap_cmim w=18.2u l=18.2u                 ; 0.5 pF
xp1 p1 bottom1 vss vss sg13_lv_nmos w=4u l=0.13u
xt1 vout s1 gate1 gate1b vdd vss sampling_switch width=1u
xs1n s1 share h vss sg13_lv_nmos w=4u l=0.13u
xs1p s1 shareb h h sg13_lv_pmos w=4u l=0.13u
xd1n s1 dump vg vss sg13_lv_nmos w=4u l=0.13u
xd1p s1 dumpb vg vg sg13_lv_pmos w=4u l=0.13u
xc2 s2 p2 cap_cmim w=18.2u l=18.2u
xp2 p2 bottom2 vss vss sg13_lv_nmos w=4u l=0.13u
xt2 vout s2 gate2 gate2b vdd vss sampling_switch width=1u
xs2n s2 share h vss sg13_lv_nmos w=4u l=0.13u
xs2p s2 shareb h h sg13_lv_pmos w=4u l=0.13u
xd2n s2 dump vg vss sg13_lv_nmos w=4u l=0.13u
xd2p s2 dumpb vg vg sg13_lv_pmos w=4u l=0.13u

* HELD AVERAGE
* h has no capacitor of its own, because a 0.25 pF Ch lagged the pair by
* 7 deg at 200 kHz. The share gates kick h by about 100 mV as they open, so
* hr comes from a replica of the two range-A units that samples VOCM with
* the same timing and gates, and takes the same kick. The replica's reset in
* the dump window gives it a DC path while the phases stand still.
xcr1 r1 pr1 cap_cmim w=18.2u l=18.2u               ; 0.5 pF, as C1
xpr1 pr1 bottom1 vss vss sg13_lv_nmos w=4u l=0.13u
xr1n vocm gate1 r1 vss sg13_lv_nmos w=2u l=0.13u
xr1p vocm gate1b r1 vdd sg13_lv_pmos w=4u l=0.13u
xr3n r1 share hr vss sg13_lv_nmos w=4u l=0.13u
xr3p r1 shareb hr hr sg13_lv_pmos w=4u l=0.13u
xcr2 r2 pr2 cap_cmim w=18.2u l=18.2u
xpr2 pr2 bottom2 vss vss sg13_lv_nmos w=4u l=0.13u
xr2n vocm gate2 r2 vss sg13_lv_nmos w=2u l=0.13u
xr2p vocm gate2b r2 vdd sg13_lv_pmos w=4u l=0.13u
xr4n r2 share hr vss sg13_lv_nmos w=4u l=0.13u
xr4p r2 shareb hr hr sg13_lv_pmos w=4u l=0.13u
xr5n vocm dump r1 vss sg13_lv_nmos w=1u l=0.13u
xr5p vocm dumpb r1 vdd sg13_lv_pmos w=2u l=0.13u
xr6n vocm dump r2 vss sg13_lv_nmos w=1u l=0.13u
xr6p vocm dumpb r2 vdd sg13_lv_pmos w=2u l=0.13u

* RANGE-B UNITS
* Seven more units for each sample follow Cf's 8 pF. They have their own
* switches, enabled by rng, so that no switch sits in series with a unit.
* They stay out of the share, which averages the same two samples. In range A
* they are parked at vocm, not vss, because an off switch with 0.55 V across
* it leaks nanoamperes at fast_hot, and 25.6 Mohm turns that into tens of
* millivolts at VOUT.
xe1 gate1r gate1b rngb vdd vss sg13g2_nor2_1
xe1b gate1rb gate1r vdd vss sg13g2_inv_1
xe2 gate2r gate2b rngb vdd vss sg13g2_nor2_1
xe2b gate2rb gate2r vdd vss sg13g2_inv_1
xed dumpr dumpb rngb vdd vss sg13g2_nor2_1
xedb dumprb dumpr vdd vss sg13g2_inv_1
xc1b s1b p1b cap_cmim w=48u l=48u                  ; 3.5 pF
xp1b p1b bottom1 vss vss sg13_lv_nmos w=28u l=0.13u
xt1b vout s1b gate1r gate1rb vdd vss sampling_switch width=6u
xd1bn s1b dumpr vg vss sg13_lv_nmos w=28u l=0.13u
xd1bp s1b dumprb vg vg sg13_lv_pmos w=28u l=0.13u
xq1b s1b rngb vocm vss sg13_lv_nmos w=0.5u l=0.13u  ; parked at vocm in range A
xc2b s2b p2b cap_cmim w=48u l=48u
xp2b p2b bottom2 vss vss sg13_lv_nmos w=28u l=0.13u
xt2b vout s2b gate2r gate2rb vdd vss sampling_switch width=6u
xd2bn s2b dumpr vg vss sg13_lv_nmos w=28u l=0.13u
xd2bp s2b dumprb vg vg sg13_lv_pmos w=28u l=0.13u
xq2b s2b rngb vocm vss sg13_lv_nmos w=0.5u l=0.13u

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
xsink iin na vss vss sg13_lv_nmos w=1u l=2u
xso iin pu vdd vdd sg13_lv_pmos w=1.5u l=2u        ; 150 nA

* WIRE ESTIMATES
cw1 vg vss 5f
cw2 vi vss 5f
cw3 vf vss 5f
cw4 h vss 5f
cw5 hr vss 5f
.ends dc_servo

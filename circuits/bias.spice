.subckt bias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd vss
* REFERENCE
* The NMOS copies into the PMOS unit are cascoded from the pin, 0.35 V above
* the diode. The drop holds the copy's drain near the diode's own, and with
* 25 kohm every block current fell by 5 %.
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

* LEVELS
* Each level is a fraction of an NMOS diode's gate voltage, taken by an rppd
* divider, so the resistor corner drops out and the host's current enters only
* through the diode. Each diode takes about 4 uA of its half unit. The level
* then rises by only 9 mV from -40 to 85 C, and a level that falls in the cold
* suits the tail of the input pair, which has least headroom at slow_cold.

* VREF03
* The tap feeds 1 Mohm and 15 pF. The noise falls with the product of
* capacitance and time constant, and 15 us is as slow as start-up allows.
xp7 d7 pd vdd vdd sg13_lv_pmos w=8u l=1u               ; half unit, 5 uA
xc7 g7 pc d7 vdd sg13_lv_pmos w=4u l=0.5u
xd7 g7 g7 vss vss sg13_lv_nmos w=1u l=3u               ; small temperature coefficient at 4 uA
xr7a g7 r7a vss rppd w=1u l=396.3u                     ; 100 kohm units, 2 above and 3 below
xr7b r7a vr0 vss rppd w=1u l=396.3u
xr7c vr0 r7c vss rppd w=1u l=396.3u
xr7d r7c r7d vss rppd w=1u l=396.3u
xr7e r7d vss vss rppd w=1u l=396.3u
xr7f vr0 vref03 vss rhigh w=0.5u l=310u                ; 1 Mohm
xc7a vref03 vss cap_cmim w=57.7u l=57.7u               ; 5 pF
xc7b vref03 vss cap_cmim w=57.7u l=57.7u               ; 5 pF
xc7c vref03 vss cap_cmim w=57.7u l=57.7u               ; 5 pF

* VPARK
* Built like VREF03, so both track to mismatch and a range change stays
* charge-neutral.
xp8 d8 pd vdd vdd sg13_lv_pmos w=8u l=1u
xc8 g8 pc d8 vdd sg13_lv_pmos w=4u l=0.5u
xd8 g8 g8 vss vss sg13_lv_nmos w=1u l=3u
xr8a g8 r8a vss rppd w=1u l=396.3u
xr8b r8a vpark vss rppd w=1u l=396.3u
xr8c vpark r8c vss rppd w=1u l=396.3u
xr8d r8c r8d vss rppd w=1u l=396.3u
xr8e r8d vss vss rppd w=1u l=396.3u
xc8c vpark vss cap_cmim w=36.5u l=36.5u                ; 2 pF

* VCM
xp9 d9 pd vdd vdd sg13_lv_pmos w=8u l=1u
xc9 g9 pc d9 vdd sg13_lv_pmos w=4u l=0.5u
xd9 g9 g9 vss vss sg13_lv_nmos w=1u l=3u
xr9a g9 r9a vss rppd w=1u l=396.3u
xr9b r9a vcm vss rppd w=1u l=396.3u
xr9c vcm r9c vss rppd w=1u l=396.3u
xr9d r9c r9d vss rppd w=1u l=396.3u
xr9e r9d vss vss rppd w=1u l=396.3u
xc9c vcm vss cap_cmim w=36.5u l=36.5u                  ; 2 pF

* VOCM
* The middle of the saturated swing sits near 0.505 vdd at every corner, so
* VOCM is a divider of vdd. Two RC sections, 10 kHz together, keep a supply
* tone at f0 59 to 73 dB down, because the DC servo passes VOCM on to the
* summing node.
xr10t vdd r10 vss rhigh w=0.5u l=303u                  ; divider, 0.505 of vdd
xr10b r10 vss vss rhigh w=0.5u l=309u
xc10a r10 vss cap_cmim w=57.7u l=57.7u                 ; 5 pF
xr10f r10 vocm vss rhigh w=0.5u l=310u                 ; 1 Mohm
xc10b vocm vss cap_cmim w=57.7u l=57.7u                ; 5 pF
xc10c vocm vss cap_cmim w=57.7u l=57.7u                ; 5 pF
.ends bias

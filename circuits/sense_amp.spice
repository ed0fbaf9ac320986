.subckt sense_amp iin vref outp outn ib vdd vss
* BIAS FROM IB
* The copy into the PMOS unit is cascoded from ib, which the resistor lifts
* 0.3 V above the diode. Uncascoded, its output conductance let the tail carry
* a supply tone that VREF03's impedance turned into a differential one.
xrb ib nb vss rppd w=1u l=116.8u                      ; 30 kohm
xnb nb nb vss vss sg13_lv_nmos w=4u l=2u ng=2         ; 10 uA reference, 5 uA fingers
xnp nc nb vss vss sg13_lv_nmos w=4u l=2u ng=2         ; 10 uA into the PMOS unit
xnc pd ib nc vss sg13_lv_nmos w=4u l=0.5u             ; cascode
xpd pd pd vdd vdd sg13_lv_pmos w=8u l=2u              ; vdd-referred unit, 10 uA

* TAIL
xtail tail pd vdd vdd sg13_lv_pmos w=80u l=2u ng=10   ; 100 uA, 10 units, long for output resistance

* INPUT PAIR
* The IIN device drives outn, so outp - outn follows v(iin) - v(vref).
* Flicker noise sets the input noise at 1 MHz. A wider pair adds input
* capacitance on IIN faster than it removes that noise.
xm1 d1 iin tail tail sg13_lv_pmos w=60u l=0.2u ng=8  ; 0.7 mS at 48 uA, wells on the tail
xm2 d2 vref tail tail sg13_lv_pmos w=60u l=0.2u ng=8

* CASCODES
* Gates on vss hold the pair drains near 0.5 V, so the gain to the outputs
* adds no Miller capacitance on IIN. Their size splits the little headroom
* between pair and cascode at fast_hot, where the tail sits at 0.6 V.
xc1 outn vss d1 d1 sg13_lv_pmos w=20u l=0.3u ng=4
xc2 outp vss d2 d2 sg13_lv_pmos w=20u l=0.3u ng=4

* LOADS
* Each side carries 18 uA in rppd and sends the other 30 uA to a sink, which
* raises the load, and the gain, to what a 0.3 V drop alone cannot give. The
* rppd sets the output common mode like the 30 kohm that sets VREF03.
xrn outn vss vss rppd w=2u l=115u                    ; 16 kohm
xrp outp vss vss rppd w=2u l=115u
xsn outn nb vss vss sg13_lv_nmos w=12u l=2u ng=6      ; 30 uA, 6 fingers
xsp outp nb vss vss sg13_lv_nmos w=12u l=2u ng=6

* HARMONIC FILTER
* Two plates facing opposite ways keep the bottom-plate load equal on both outputs.
xfa outp outn cap_cmim w=27.5u l=27.5u                ; 1.14 pF, pole near 3 MHz with both
xfb outn outp cap_cmim w=27.5u l=27.5u

* WIRE ESTIMATES
cw1 iin vss 2f
cw2 outp vss 5f
cw3 outn vss 5f
.ends sense_amp

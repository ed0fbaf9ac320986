.subckt dc_servo iin vout vocm hold holdb rng rngb ib vdd vss
* INPUT DIVIDER
* Divides the output error by 10 so that the f0 ripple at the pair stays small.
xra vout n1 vss rhigh w=0.5u l=280u          ; 900 kohm
xrb n1 vocm vss rhigh w=0.5u l=31u           ; 100 kohm

* BIAS FROM IB
* The copy into the PMOS units is cascoded from the ib pin, 0.35 V above the
* diode, so that the gate of the fixed source on iin follows a supply tone.
xri ib nb vss rppd w=0.5u l=67u                 ; 35 kohm
xnb nb nb vss vss sg13_lv_nmos w=4u l=1u        ; 10 uA reference
xn5 n5 nb vss vss sg13_lv_nmos w=2u l=1u        ; 5 uA into the PMOS units
xn5c pu ib n5 vss sg13_lv_nmos w=2u l=0.5u      ; cascode
xpu pu pu vdd vdd sg13_lv_pmos w=100u l=2u ng=100  ; 100 units of 50 nA
xn6 nu nu vss vss sg13_lv_nmos w=100u l=2u ng=100  ; 100 units of 50 nA
xp6 nu pu vdd vdd sg13_lv_pmos w=100u l=2u ng=100  ; 5 uA into the NMOS units

* TAIL UNITS OF 5 NA
xp7 nt pu vdd vdd sg13_lv_pmos w=10u l=2u ng=10     ; 500 nA
xn7 nt nt vss vss sg13_lv_nmos w=100u l=2u ng=100  ; 100 units of 5 nA

* TRANSCONDUCTOR
* Weak inversion pair. The tail is 5 nA in range A and 40 nA in range B, so
* the loop gain follows Cf, and ten times that while hold is high. The extra
* tails are switched at their drains so that the integrator output does not
* jump when hold is released.
xt1 tail nt vss vss sg13_lv_nmos w=1u l=2u               ; 5 nA
xt2 tb nt vss vss sg13_lv_nmos w=7u l=2u ng=7            ; 35 nA, range B
xs2 tail rng tb vss sg13_lv_nmos w=1u l=0.13u
xt3 th nt vss vss sg13_lv_nmos w=9u l=2u ng=9            ; 45 nA, hold
xs3 tail hold th vss sg13_lv_nmos w=1u l=0.13u
xt4 thb nt vss vss sg13_lv_nmos w=63u l=2u ng=63         ; 315 nA, hold in range B
xs4 tail hold thm vss sg13_lv_nmos w=1u l=0.13u
xs5 thm rng thb vss sg13_lv_nmos w=1u l=0.13u
xm1 pl n1 tail vss sg13_lv_nmos w=2u l=0.5u              ; output side, inverting input
xm2 pr vocm tail vss sg13_lv_nmos w=2u l=0.5u
xl1 pl pr vdd vdd sg13_lv_pmos w=2u l=4u
xl2 pr pr vdd vdd sg13_lv_pmos w=2u l=4u

* PI NETWORK
* 10 Mohm and 25 pF put the zero near 640 Hz, below the 2 kHz crossover of
* normal operation. 0.15 pF across the network rolls the proportional path off
* above 100 kHz so that little f0 current reaches iin.
xrz pl nz vss rhigh w=0.5u l=3100u           ; 10 Mohm
xcs nz vss cap_cmim w=129u l=129u            ; 25 pF
xcp pl vss cap_cmim w=10u l=10u              ; 0.15 pF

* VOLTAGE TO CURRENT
xvi pv pl sv vss sg13_lv_nmos w=0.5u l=0.13u            ; minimum length for the highest threshold, 0.7 uA at pl = 0.45 V
xr1 sv vss vss rhigh w=0.5u l=10.3u          ; 33 kohm, 12 uA at pl = 1.1 V
xpv pv pv vdd vdd sg13_lv_pmos w=4u l=1u
xpo na pv vdd vdd sg13_lv_pmos w=4u l=1u

* CURRENT ATTENUATOR
* 80 units to 1 in subthreshold sink 9 to 150 nA from iin against a fixed
* 80 nA source whose gate is referred to vdd, which covers about +-70 nA at tt.
xad na na vss vss sg13_lv_nmos w=80u l=2u ng=80
xao iin na vss vss sg13_lv_nmos w=1u l=2u
xso iin pu vdd vdd sg13_lv_pmos w=2u l=2u      ; 2 units, 80 nA

* WIRE ESTIMATES
cw1 pl vss 5f
cw2 n1 vss 5f
.ends dc_servo

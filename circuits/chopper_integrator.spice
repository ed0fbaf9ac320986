.subckt chopper_integrator inp inn outp outn ch chb hold holdb vcm ib vdd vss
* holdb is left unconnected because every hold switch passes about 0.3 V, where an NMOS alone is enough

* BIAS
* Every mirror is built from equal fingers (NMOS 2u/2u, PMOS 4u/2u) so that the ratios hold at every corner.
xmnb0 ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2      ; 10 uA diode, long for output resistance
xmnb1 nb1 ib vss vss sg13_lv_nmos w=2u l=2u          ; one finger, 5 uA into the PMOS diode
xmnc1 pb ncas nb1 vss sg13_lv_nmos w=8u l=1u ng=2    ; cascode, keeps xmnb1 at the diode voltage
xmpb0 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2      ; PMOS reference, 2.5 uA per finger
xmpb1 ncas pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2    ; 5 uA into the cascode stack
xmnc0 ncas ncas nst vss sg13_lv_nmos w=8u l=1u ng=2  ; folding cascode replica at its current density
xmns0 nst nst vss vss sg13_lv_nmos w=2u l=2u         ; sink finger replica, puts the sinks at the diode voltage
xmnb2 nb2 ib vss vss sg13_lv_nmos w=2u l=2u          ; one finger, 5 uA out of the PMOS cascode diode
xmnc2 pcas ncas nb2 vss sg13_lv_nmos w=8u l=1u ng=2  ; same cascode as xmnc1
xmpc0 pcas pcas vdd vdd sg13_lv_pmos w=2u l=2u       ; strong inversion, about 0.2 V across the PMOS loads

* INPUT CHOPPER
xmsi1 inp ch g1 vss sg13_lv_nmos w=2u l=0.13u        ; minimum length, small enough to keep charge off the virtual ground
xmsi2 inn ch g2 vss sg13_lv_nmos w=2u l=0.13u
xmsi3 inp chb g2 vss sg13_lv_nmos w=2u l=0.13u
xmsi4 inn chb g1 vss sg13_lv_nmos w=2u l=0.13u
cwg1 g1 vss 3f                                       ; wire estimate
cwg2 g2 vss 3f                                       ; wire estimate

* FIRST STAGE
xmpt tail pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4    ; 10 uA tail
xmp1a fa g1 tail tail sg13_lv_pmos w=16u l=1u ng=2   ; weak inversion for gm, well tied to the tail
xmp1b fb g2 tail tail sg13_lv_pmos w=16u l=1u ng=2
xmna fa ib vss vss sg13_lv_nmos w=4u l=2u ng=2       ; 10 uA folding sink
xmnb fb ib vss vss sg13_lv_nmos w=4u l=2u ng=2
xmnca a1 ncas fa vss sg13_lv_nmos w=4u l=1u          ; NMOS cascode, its gain sets the first-stage gain
xmncb a2 ncas fb vss sg13_lv_nmos w=4u l=1u
xmpla pla pb vdd vdd sg13_lv_pmos w=4u l=2u          ; one finger, 2.5 uA load
xmplb plb pb vdd vdd sg13_lv_pmos w=4u l=2u
xmpca a1 pcas pla vdd sg13_lv_pmos w=4u l=1u         ; PMOS cascode
xmpcb a2 pcas plb vdd sg13_lv_pmos w=4u l=1u

* COMMON-MODE PAIR
* ctl against vcm steers part of a second tail into the folding nodes. A control on the sinks or on the
* tail would give positive feedback, because the second stage inverts.
xmpct ctail pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; 10 uA tail
xmp5 vss ctl ctail ctail sg13_lv_pmos w=8u l=1u ng=2 ; 5 uA to vss at balance
xmp6a fa vcm ctail ctail sg13_lv_pmos w=4u l=1u      ; half of xmp5, 2.5 uA into each folding node at balance
xmp6b fb vcm ctail ctail sg13_lv_pmos w=4u l=1u

* OUTPUT CHOPPER
* Transmission gates, because a1 and a2 sit one PMOS gate voltage below vdd, too high for an NMOS alone
* in the fast corner. Both PMOS halves conduct in the break-before-make gap and briefly join a1, a2, b1 and b2.
xmso1n a1 ch b1 vss sg13_lv_nmos w=1u l=0.13u        ; small, in series with a high-impedance node only
xmso1p a1 chb b1 vdd sg13_lv_pmos w=2u l=0.13u       ; twice the NMOS width for similar resistance
xmso2n a2 ch b2 vss sg13_lv_nmos w=1u l=0.13u
xmso2p a2 chb b2 vdd sg13_lv_pmos w=2u l=0.13u
xmso3n a1 chb b2 vss sg13_lv_nmos w=1u l=0.13u
xmso3p a1 ch b2 vdd sg13_lv_pmos w=2u l=0.13u
xmso4n a2 chb b1 vss sg13_lv_nmos w=1u l=0.13u
xmso4p a2 ch b1 vdd sg13_lv_pmos w=2u l=0.13u
cwa1 a1 vss 3f                                       ; wire estimate
cwa2 a2 vss 3f                                       ; wire estimate

* SECOND STAGE
xmp7a outn b1 vdd vdd sg13_lv_pmos w=20u l=0.5u      ; 15 uA driver, moderate inversion for gm
xmp7b outp b2 vdd vdd sg13_lv_pmos w=20u l=0.5u
xmn8a outn ib vss vss sg13_lv_nmos w=6u l=2u ng=3    ; three fingers, 15 uA sink
xmn8b outp ib vss vss sg13_lv_nmos w=6u l=2u ng=3
* The resistor bodies go to vdd. Tied to vss, the kit model warned that the terminal voltage exceeded its vmax.
xrza b1 zca vdd rppd w=0.5u l=12u b=0                ; nulling resistor, about 1.3 / gm of the driver
xrzb b2 zcb vdd rppd w=0.5u l=12u b=0
xcca zca outn cap_cmim w=25.5u l=25.5u               ; 1 pF Miller
xccb zcb outp cap_cmim w=25.5u l=25.5u

* INTEGRATING CAPACITORS
* 14.7 pF each, three 4.9 pF units. The sense gain, near 9, is taken out here
* rather than in the demodulator resistors, so that their noise referred to
* IIN falls with it.
xcintp1 outp inp cap_cmim w=57.1u l=57.1u            ; 4.9 pF
xcintp2 outp inp cap_cmim w=57.1u l=57.1u
xcintp3 outp inp cap_cmim w=57.1u l=57.1u
xcintn1 outn inn cap_cmim w=57.1u l=57.1u
xcintn2 outn inn cap_cmim w=57.1u l=57.1u
xcintn3 outn inn cap_cmim w=57.1u l=57.1u
cwip inp vss 5f                                      ; wire estimate
cwin inn vss 5f                                      ; wire estimate
cwop outp vss 5f                                     ; wire estimate
cwon outn vss 5f                                     ; wire estimate

* SC COMMON-MODE FEEDBACK
* vcm is also the reference level of ctl, so the refresh capacitors are simply discharged to vcm.
xcsp outp ctl cap_cmim w=11u l=11u                   ; 180 fF sense, large against the xmp5 gate
xcsn outn ctl cap_cmim w=11u l=11u
xcrap rap1 rap2 cap_cmim w=7.8u l=7.8u               ; 90 fF, refreshed while ch is high
xcran ran1 ran2 cap_cmim w=7.8u l=7.8u
xcrbp rbp1 rbp2 cap_cmim w=7.8u l=7.8u               ; 90 fF, refreshed while chb is high
xcrbn rbn1 rbn2 cap_cmim w=7.8u l=7.8u
xmra1 rap1 ch vcm vss sg13_lv_nmos w=0.5u l=0.13u    ; small, 90 fF settles in a few ns
xmra2 rap2 ch vcm vss sg13_lv_nmos w=0.5u l=0.13u
xmra3 ran1 ch vcm vss sg13_lv_nmos w=0.5u l=0.13u
xmra4 ran2 ch vcm vss sg13_lv_nmos w=0.5u l=0.13u
xmra5 rap1 chb outp vss sg13_lv_nmos w=0.5u l=0.13u
xmra6 rap2 chb ctl vss sg13_lv_nmos w=0.5u l=0.13u
xmra7 ran1 chb outn vss sg13_lv_nmos w=0.5u l=0.13u
xmra8 ran2 chb ctl vss sg13_lv_nmos w=0.5u l=0.13u
xmrb1 rbp1 chb vcm vss sg13_lv_nmos w=0.5u l=0.13u
xmrb2 rbp2 chb vcm vss sg13_lv_nmos w=0.5u l=0.13u
xmrb3 rbn1 chb vcm vss sg13_lv_nmos w=0.5u l=0.13u
xmrb4 rbn2 chb vcm vss sg13_lv_nmos w=0.5u l=0.13u
xmrb5 rbp1 ch outp vss sg13_lv_nmos w=0.5u l=0.13u
xmrb6 rbp2 ch ctl vss sg13_lv_nmos w=0.5u l=0.13u
xmrb7 rbn1 ch outn vss sg13_lv_nmos w=0.5u l=0.13u
xmrb8 rbn2 ch ctl vss sg13_lv_nmos w=0.5u l=0.13u
cwctl ctl vss 3f                                     ; wire estimate

* HOLD
* ctl goes to the joined outputs rather than to a fixed level. The common-mode loop then stays closed
* without the capacitors, the sense capacitors hold no charge and the refresh capacitors see 0 V in either phase.
xmho outp hold outn vss sg13_lv_nmos w=2u l=0.13u    ; wide, shorts the differential output
xmhi inp hold inn vss sg13_lv_nmos w=1u l=0.13u      ; small, its charge lands on the virtual ground
xmhc ctl hold outp vss sg13_lv_nmos w=1u l=0.13u     ; only carries the ctl capacitance
.ends chopper_integrator

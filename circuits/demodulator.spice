.subckt demodulator iin outp outn am amb ac acb ap apb vss
* Branch phases -45, 0 and +45 degrees weighted 1 : sqrt(2) : 1 in conductance
* cancel the 3rd and 5th LO harmonics. The resistors sit on the iin side so
* the switch gates kick the integrator's virtual ground, not iin.

* HARMONIC FILTER
* A 3 MHz pole ahead of the branches cuts the 7th and 9th harmonics of the
* remodulated current that the weights do not remove.
xrf iin f vss rhigh w=0.5u l=6u      ; 20 kohm
xcf f vss cap_cmim w=42u l=42u       ; 2.65 pF

* RESISTORS
xrm f nm vss rhigh w=0.5u l=105u   ; 341 kohm, weight 1
xrc f nc vss rhigh w=0.5u l=74.25u ; 241 kohm, weight sqrt(2) with the heads counted
xrp f np vss rhigh w=0.5u l=105u   ; 341 kohm, weight 1

* STEERING SWITCHES
* Minimum size: 4 kohm on is under 2 % of the branch, and the small channel
* keeps the charge dumped at each edge low.
xsm1 nm am outp vss sg13_lv_nmos w=0.5u l=0.13u
xsm2 nm amb outn vss sg13_lv_nmos w=0.5u l=0.13u
xsc1 nc ac outp vss sg13_lv_nmos w=0.5u l=0.13u
xsc2 nc acb outn vss sg13_lv_nmos w=0.5u l=0.13u
xsp1 np ap outp vss sg13_lv_nmos w=0.5u l=0.13u
xsp2 np apb outn vss sg13_lv_nmos w=0.5u l=0.13u

* BRANCH NODE CAPACITORS
* In the break-before-make gap a branch node floats, and the charge that the
* opening switch leaves there is dumped into the other integrator input. With
* 200 fF on each node the jump stays small. Without them the residual at the
* summing node gave 0.6 to 1.2 % loop error in range A.
xcnm nm vss cap_cmim w=11.5u l=11.5u   ; 200 fF
xcnc nc vss cap_cmim w=11.5u l=11.5u
xcnp np vss cap_cmim w=11.5u l=11.5u
.ends demodulator

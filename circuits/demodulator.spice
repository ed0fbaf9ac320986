.subckt demodulator inp inn outp outn am amb ac acb ap apb vss
* Branch phases -45, 0 and +45 degrees weighted 1 : sqrt(2) : 1 in conductance
* cancel the 3rd and 5th LO harmonics. A common mode on inp and inn reaches
* both integrator inputs alike and cancels.

* RESISTORS
* rppd like the sense amplifier loads, so the sense gain over these resistors,
* and with it the lock-in crossover, does not follow the resistor corners.
* Every resistor is two segments to stay within 1 mm. Each segment is given
* as drawn, 48 legs with 47 bends, where the model adds 0.727 um for each bend:
* 771.7 um and 545.6 um of effective length, as the unbent 771.8 um and 545.7 um.
xrmp1 inp nmpm vss rppd w=0.5u l=15.365u b=47 ps=0.18u   ; 785 kohm in two, weight 1
xrmp2 nmpm nmp vss rppd w=0.5u l=15.365u b=47 ps=0.18u
xrmn1 inn nmnm vss rppd w=0.5u l=15.365u b=47 ps=0.18u
xrmn2 nmnm nmn vss rppd w=0.5u l=15.365u b=47 ps=0.18u
xrcp1 inp ncpm vss rppd w=0.5u l=10.655u b=47 ps=0.18u   ; 555 kohm in two, weight sqrt(2) with the heads counted
xrcp2 ncpm ncp vss rppd w=0.5u l=10.655u b=47 ps=0.18u
xrcn1 inn ncnm vss rppd w=0.5u l=10.655u b=47 ps=0.18u
xrcn2 ncnm ncn vss rppd w=0.5u l=10.655u b=47 ps=0.18u
xrpp1 inp nppm vss rppd w=0.5u l=15.365u b=47 ps=0.18u   ; 785 kohm in two, weight 1
xrpp2 nppm npp vss rppd w=0.5u l=15.365u b=47 ps=0.18u
xrpn1 inn npnm vss rppd w=0.5u l=15.365u b=47 ps=0.18u
xrpn2 npnm npn vss rppd w=0.5u l=15.365u b=47 ps=0.18u

* SWITCH QUADS
* LO high sends the inp side to outp, LO low crosses the pair. Minimum size
* keeps the charge at each edge low, and 4 kohm on is under 1 % of a branch.
xsm1 nmp am outp vss sg13_lv_nmos w=0.5u l=0.13u
xsm2 nmn am outn vss sg13_lv_nmos w=0.5u l=0.13u
xsm3 nmp amb outn vss sg13_lv_nmos w=0.5u l=0.13u
xsm4 nmn amb outp vss sg13_lv_nmos w=0.5u l=0.13u
xsc1 ncp ac outp vss sg13_lv_nmos w=0.5u l=0.13u
xsc2 ncn ac outn vss sg13_lv_nmos w=0.5u l=0.13u
xsc3 ncp acb outn vss sg13_lv_nmos w=0.5u l=0.13u
xsc4 ncn acb outp vss sg13_lv_nmos w=0.5u l=0.13u
xsp1 npp ap outp vss sg13_lv_nmos w=0.5u l=0.13u
xsp2 npn ap outn vss sg13_lv_nmos w=0.5u l=0.13u
xsp3 npp apb outn vss sg13_lv_nmos w=0.5u l=0.13u
xsp4 npn apb outp vss sg13_lv_nmos w=0.5u l=0.13u

* BRANCH NODE CAPACITORS
* A branch node floats in the break-before-make gap and then hands the charge
* of the opening switch to the other integrator input. The two nodes of a
* pair do this alike, so most of it lands as common mode. Without these
* capacitors the range-A loop error still rose from 0.26 % to 0.35 %.
xcmp nmp vss cap_cmim w=11.5u l=11.5u   ; 200 fF
xcmn nmn vss cap_cmim w=11.5u l=11.5u
xccp ncp vss cap_cmim w=11.5u l=11.5u
xccn ncn vss cap_cmim w=11.5u l=11.5u
xcpp npp vss cap_cmim w=11.5u l=11.5u
xcpn npn vss cap_cmim w=11.5u l=11.5u
.ends demodulator

.subckt clockgen clk4 rst_n range lo0 lo45 lo90 lo135 ch hold track1 track2 share dump vdd vss

* INPUT BRIDGES
ain [%vd(clk4 vss) %vd(rst_n vss) %vd(range vss)] [dclk4 drst_n drange] clockgen_sense
.model clockgen_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* GENERATOR
* The compiled generator is opened from the run folder, because a cell file
* gets no $ROOT substitution. Every deck links clockgen.vvp there before tran.
agen [dclk4 drst_n drange] [dlo0 dlo45 dlo90 dlo135 dch dhold_n dtrack1 dtrack2 dshare_n ddump_n] clockgen_logic
.model clockgen_logic d_cosim simulation="ivlng" sim_args=["clockgen.vvp"] delay=10p

* HOLD, SHARE AND DUMP RESTORE
* They leave the generator inverted so that they are high at the operating point
ahold dhold_n dhold clockgen_invert
ashare dshare_n dshare clockgen_invert
adump ddump_n ddump clockgen_invert
.model clockgen_invert d_inverter rise_delay=10p fall_delay=10p

* OUTPUT BRIDGES
aout [dlo0 dlo45 dlo90 dlo135 dch dhold dtrack1 dtrack2 dshare ddump] [%vd(lo0 vss) %vd(lo45 vss) %vd(lo90 vss) %vd(lo135 vss)
+ %vd(ch vss) %vd(hold vss) %vd(track1 vss) %vd(track2 vss) %vd(share vss) %vd(dump vss)] clockgen_drive
.model clockgen_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends clockgen

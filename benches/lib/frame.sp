* LEVELS ABOVE THE LEAVES
* The leaf cells come from the configuration, drawn where they are drawn.
.include $ROOT/circuits/atalockin.spice
.include $ROOT/circuits/charge_amp.spice

* SUPPLY AND HOST
* The supply ramps from zero when {ramp} is set and carries a tone of
* {tone} amplitude at {tone_frequency}.
vsupply vdd supply_node 0
bsupply supply_node 0 v={vdd}*({ramp}>0?min(1,time/max({ramp},1e-12)):1)+{tone}*sin(2*pi*{tone_frequency}*time)
vhost host 0 {vdd}
.param ihost=10u
ibias host ibias {ihost}

* CLOCK, RESET AND RANGE
* Every pin is driven through 50 ohm with 1 ns edges.
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/(4*f0)-1n} {1/(4*f0)})
rclock clock_source clk4 50
* A second reset at {restart} starts the other range, so one run of the
* generator serves both.
vreset reset_source 0 pwl(0 0 {release} 0 {release+1n} {vdd} {restart} {vdd} {restart+1n} 0
+ {restart+release} 0 {restart+release+1n} {vdd})
rreset reset_source rst_n 50
* RANGE changes at {range_time}, which is {restart} unless a deck changes
* the range without a reset.
vrange range_source 0 pwl(0 {range_first*vdd} {range_time} {range_first*vdd} {range_time+1n} {range_second*vdd})
rrange range_source range 50

* DUT
* Stimulus DC sits at the summing node level, so no DC flows. Its amplitude
* steps at {restart} along with the range.
bstimulus stimulus_source 0 v=0.3+(time<{restart}?{stimulus_first}:{stimulus_second})*sin(2*pi*{f0}*time)
rstimulus stimulus_source stimulus 50
cblock stimulus dut 10n
rdut dut dut_end {rdut}
cdut dut dut_end {cdut}
idc 0 dut_end pwl(0 0 {restart} 0 {restart+1n} {leak_second})
vsense iin dut_end 0
csource iin 0 10p

* IP AND LOAD
xip vdd 0 iin vout ibias clk4 rst_n range atalockin
cload vout 0 2p

* CF REFERENCE
* Standalone units of the feedback bank: 2 for range A, 16 for range B.
vcfm cfm 0 dc 0 sin(0 0.1 {f0})
xcfm1 cfm 0 cap_cmim w=18.2u l=18.2u
xcfm2 cfm 0 cap_cmim w=18.2u l=18.2u
vcfmb cfmb 0 dc 0 sin(0 0.1 {f0})
xcfmb1 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb2 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb3 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb4 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb5 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb6 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb7 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb8 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb9 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb10 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb11 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb12 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb13 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb14 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb15 cfmb 0 cap_cmim w=18.2u l=18.2u
xcfmb16 cfmb 0 cap_cmim w=18.2u l=18.2u

* KLU takes the place of the default Sparse 1.3 solver. It solves the same
* matrix, and the figures agree to round-off (error_a_res at tt: 0.336845 %
* with Sparse, 0.336859 % with KLU). It cuts the factor and solve time of a
* run from about a fifth to about a fourteenth.
.option method=gear reltol=3e-3 numdgt=12 klu
* 1 pS on every node lets the transient's operating point converge at
* slow_cold, where gmin and source stepping fail on the sampler's nodes.
.option rshunt=1e12

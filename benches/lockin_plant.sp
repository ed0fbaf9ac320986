atalockin lock-in plant at f0, open loop
* The integrators are left out. The I remodulator gets a fixed differential
* input and the Q remodulator none, and the demodulator outputs end in
* sources at VCM. The DC currents of the two demodulators then give the
* rotation of the plant from remodulator to demodulator. The blocks are wired
* as in circuits/atalockin.spice, which this deck must follow.

* LEVELS ABOVE THE LEAVES
* The leaf cells come from the configuration, drawn where they are drawn.
.include $ROOT/circuits/charge_amp.spice
.param f0=1meg range_first=0 drive=0.03
.param release=2u
.csparam stop_time={release + 8/f0*(2 + 4)}

* SUPPLY AND HOST
vsupply vdd 0 {vdd}
vhost host 0 {vdd}
ibias host ibias 10u

* CLOCK, RESET AND RANGE
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/(4*f0)-1n} {1/(4*f0)})
rclock clock_source clk4 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rreset reset_source rst_n 50
vrange range 0 {range_first*vdd}

* CLOCKS AND BIAS
xclk clk4 rst_n range c0 c45 c90 c135 cch chold ctrack1 ctrack2 cshare cdump vdd 0 clockgen
xdrv c0 c45 c90 c135 cch chold range ctrack1 ctrack2 cshare cdump lo0 lo0b lo45 lo45b lo90 lo90b lo135 lo135b
+ ch chb hold holdb rng rngb track1 track1b track2 track2b share shareb dump dumpb vdd 0 drivers
xbias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd 0 bias
xnii ib_ii ib_ii 0 0 sg13_lv_nmos w=4u l=2u ng=2
xniq ib_iq ib_iq 0 0 sg13_lv_nmos w=4u l=2u ng=2

* CHARGE AMPLIFIER
xca iin vout vref03 fold1 fold2 ib_ca vdd 0 charge_amp
xcf iin vout vpark rng rngb 0 cf_bank
xsv iin vout vocm rng rngb track1 track1b track2 track2b share shareb dump dumpb ib_sv vdd 0 dc_servo
csource iin 0 10p
cload vout 0 2p
cw1 iin 0 20f
cw2 vout 0 20f
cw3 fold1 0 10f
cw4 fold2 0 10f

* SENSING PATH INTO VCM
xsa iin vref03 sap san ib_sa vdd 0 sense_amp
xdi sap san dip din lo135b lo135 lo0 lo0b lo45 lo45b 0 demodulator
xdq sap san dqp dqn lo45 lo45b lo90 lo90b lo135 lo135b 0 demodulator
vdip dip vcm 0
vdin din vcm 0
vdqp dqp vcm 0
vdqn dqn vcm 0

* REMODULATORS FROM FIXED INPUTS
vip oip vcm {drive/2}
vin oin vcm {-drive/2}
xri oip oin fold2 fold1 lo135b lo135 ib_ri vdd 0 remodulator
xrq vcm vcm fold2 fold1 lo45 lo45b ib_rq vdd 0 remodulator

.option method=gear reltol=1e-3 numdgt=12

.control
set num_threads=1
* The generator's XSPICE devices make ngspice cut trtol to 1 for the whole
* circuit, so its default of 7 is set back.
set xtrtol=7

* GENERATOR LINK
* d_cosim opens clockgen.vvp in the run folder, and only warns and then hangs
* when the file is missing, so stop here instead.
set linked = `ln -sf $ROOT/build/clockgen/clockgen.vvp clockgen.vvp && test -f clockgen.vvp && echo 1 || echo 0`
if $linked eq 0
  echo "lockin_plant: build/clockgen/clockgen.vvp is missing"
  quit 1
end

save v(vout) i(vdip) i(vdin) i(vdqp) i(vdqn)
tran 5n $&stop_time
set wr_singlescale
set wr_vecnames
wrdata plant.dat v(vout) i(vdip) i(vdin) i(vdqp) i(vdqn)
* The analyses' CPU seconds for the run log. ngspice 45 prints nothing for
* totcputime.
rusage time
.endc
.end

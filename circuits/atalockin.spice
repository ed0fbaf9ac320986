.subckt atalockin vdd vss iin vout ibias clk4 rst_n range
* CLOCKS
xclk clk4 rst_n range c0 c45 c90 c135 cch chold ctrack1 ctrack2 cshare cdump vdd vss clockgen
xdrv c0 c45 c90 c135 cch chold range ctrack1 ctrack2 cshare cdump lo0 lo0b lo45 lo45b lo90 lo90b lo135 lo135b
+ ch chb hold holdb rng rngb track1 track1b track2 track2b share shareb dump dumpb vdd vss drivers

* BIAS
xbias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd vss bias

* CHARGE AMPLIFIER
xca iin vout vref03 fold1 fold2 ib_ca vdd vss charge_amp
xcf iin vout vpark rng rngb vss cf_bank

* LOCK-IN LOOP
* The sense amplifier measures IIN against VREF03, and its outputs feed both
* demodulators. I uses the -45, 0 and +45 degree branches; -45 is the
* complement of 135.
xsa iin vref03 sap san ib_sa vdd vss sense_amp
xdi sap san dip din lo135b lo135 lo0 lo0b lo45 lo45b vss demodulator
xdq sap san dqp dqn lo45 lo45b lo90 lo90b lo135 lo135b vss demodulator
xii dip din oip oin ch chb hold holdb vcm ib_ii vdd vss chopper_integrator
xiq dqp dqn oqp oqn ch chb hold holdb vcm ib_iq vdd vss chopper_integrator
* The remodulators feed fold2 from their fold1 side, which closes the loop
* with negative feedback. They run 45 degrees ahead of their demodulators
* (I on the complement of 135, Q on 45), which is the fixed derotation: the
* plant lags by about 5 deg at 200 kHz, 31 at 1 MHz and 58 at 2 MHz.
xri oip oin fold2 fold1 lo135b lo135 ib_ri vdd vss remodulator
xrq oqp oqn fold2 fold1 lo45 lo45b ib_rq vdd vss remodulator

* DC SERVO
xsv iin vout vocm rng rngb track1 track1b track2 track2b share shareb dump dumpb ib_sv vdd vss dc_servo

* WIRE ESTIMATES
cw1 iin vss 20f
cw2 vout vss 20f
cw3 fold1 vss 10f
cw4 fold2 vss 10f
.ends atalockin

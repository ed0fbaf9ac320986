atalockin input current noise at 1 MHz, range B, 10 pF source capacitance
* ngspice has no periodic noise analysis, so this is a .noise estimate with
* every switch held in one state and hold low. The lock-in integrators get
* their DC through 1 Gohm across each integrating capacitor, which is open
* at 1 MHz, and the remodulator inputs sit at vcm so that the static switches
* close no DC loop. Their noise into the folding nodes is kept.

* LEVELS ABOVE THE LEAVES
* The leaf cells come from the configuration, drawn where they are drawn.
.include $ROOT/circuits/charge_amp.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd 0 bias

* STATIC PHASES
vhi hi 0 {vdd}
vrng rng 0 {vdd}

* CHARGE AMPLIFIER, RANGE B
xca iin vout vref03 fold1 fold2 ib_ca vdd 0 charge_amp
xcf iin vout vpark rng 0 0 cf_bank
cload vout 0 2p
csource iin 0 10p
iin_test 0 iin dc 0 ac 1

* LOCK-IN BLOCKS
xsa iin vref03 sap san ib_sa vdd 0 sense_amp
xdi sap san dip din 0 hi hi 0 hi 0 0 demodulator
xdq sap san dqp dqn hi 0 0 hi 0 hi 0 demodulator
xii dip din oip oin hi 0 0 hi vcm ib_ii vdd 0 chopper_integrator
xiq dqp dqn oqp oqn hi 0 0 hi vcm ib_iq vdd 0 chopper_integrator
rfip oip dip 1g
rfin oin din 1g
rfqp oqp dqp 1g
rfqn oqn dqn 1g
xri vcm vcm fold2 fold1 hi 0 ib_ri vdd 0 remodulator
xrq vcm vcm fold2 fold1 hi 0 ib_rq vdd 0 remodulator
xsv iin vout vocm rng 0 0 hi 0 hi hi 0 hi 0 ib_sv vdd 0 dc_servo
* The pair's reference input is refreshed only by the running sampler, so it
* is held at VOCM here.
ereference xsv.hr 0 vocm 0 1

* CMFB CONTROL DC
* With the phases static the control nodes see only capacitors and gates, so
* they get the output common mode through inductors that are open above 1 Hz.
bctli ctli 0 v=(v(oip)+v(oin))/2
lctli ctli xii.ctl 1e12
bctlq ctlq 0 v=(v(oqp)+v(oqn))/2
lctlq ctlq xiq.ctl 1e12

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let cm_i = (v(oip) + v(oin)) / 2
let cm_q = (v(oqp) + v(oqn)) / 2
echo "operating point: vout $&v(vout) V, iin $&v(iin) V, integrator common modes $&cm_i V and $&cm_q V"
noise v(vout) iin_test dec 20 100k 10meg
setplot noise1
* 1 MHz is a point of the sweep, and meas does not work on noise plots
let in_pa = inoise_spectrum * 1e12
let freq = real(frequency)
let k = 0
let found = -1
while k lt length(freq)
  if abs(freq[k] / 1e6 - 1) lt 1e-6
    let found = k
  end
  let k = k + 1
end
if found ge 0
  let in_1m = in_pa[found]
  echo "in_pa_rthz = $&in_1m"
else
  echo "input noise at 1 MHz not found"
end


.endc
.end

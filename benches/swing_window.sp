atalockin output swing window, VOUT held at VOCM -0.22 V and +0.22 V
* The DC servo is replaced by an ideal transconductance from VOUT into the
* summing node, which holds VOUT at VOCM plus the offset of voffset. 0.22 V
* is the full-scale 0.2 V plus the servo's 20 mV. The lock-in blocks load the
* folding nodes with hold high and static switches, so the output branch
* carries its normal share of the sink current.

* LEVELS ABOVE THE LEAVES
* The leaf cells come from the configuration, drawn where they are drawn.
.include $ROOT/circuits/charge_amp.spice

* SUPPLY AND REFERENCES
.param ihost=10u
vdd vdd 0 {vdd}
ibias vdd ibias {ihost}
xbias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd 0 bias

* STATIC PHASES
vhi hi 0 {vdd}
vhold hold 0 {vdd}
vrng rng 0 0
vrngb rngb 0 {vdd}

* AMPLIFIER AND FEEDBACK
xca iin vout vref03 fold1 fold2 ib_ca vdd 0 charge_amp
xcf iin vout vpark rng rngb 0 cf_bank
cload vout 0 2p
csource iin 0 10p

* IDEAL SERVO
* With 1 mA/V and no resistor the operating point at slow_cold fell back to a
* transient solve that had not ended after 8 minutes.
voffset target vocm dc -0.22
bservo 0 iin i=10u*(v(vout)-v(target))
rservo iin vref03 10meg

* LOADS ON THE SUMMING NODE AND FOLDING NODES
xsa iin vref03 sap san ib_sa vdd 0 sense_amp
xdi sap san dip din 0 hi 0 hi 0 hi 0 demodulator
xdq sap san dqp dqn 0 hi 0 hi 0 hi 0 demodulator
xii dip din oip oin hi 0 hold 0 vcm ib_ii vdd 0 chopper_integrator
xiq dqp dqn oqp oqn hi 0 hold 0 vcm ib_iq vdd 0 chopper_integrator
xri oip oin fold2 fold1 hi 0 ib_ri vdd 0 remodulator
xrq oqp oqn fold2 fold1 hi 0 ib_rq vdd 0 remodulator
rsv ib_sv 0 60k

.option method=gear reltol=1e-4

.control
set num_threads=1

* LEVELS
op
let vocm_v = v(vocm)
let vref03_v = v(vref03)
let vpark_v = v(vpark)
let vcm_v = v(vcm)
let ibias_pin_v = v(ibias)
let compliance_v = v(vdd) - v(ibias)
echo "vocm_v = $&vocm_v"
echo "vref03_v = $&vref03_v"
echo "vpark_v = $&vpark_v"
echo "vcm_v = $&vcm_v"
echo "ibias_pin_v = $&ibias_pin_v"
echo "compliance_v = $&compliance_v"

* INPUT TAIL
* VREF03 sets the tail of the input pair, whose cascode is the tightest device
* above it.
let tail = 1000 * (abs(@n.xca.xtailc.nsg13_lv_pmos[vds]) - abs(@n.xca.xtailc.nsg13_lv_pmos[vdss]))
echo "xtailc_mv = $&tail"

* SWING ENDS
* Margins are vds - vdsat in mV, the PMOS pair on top, the NMOS pair below.
* The cascode that the swing pushes toward triode sets the window margin at
* each end, xc1 at the low end and xq2 at the high end.
foreach offset -0.22 0.22
  alter voffset dc = $offset
  if $offset lt 0
    set end = low
  else
    set end = high
  end
  op
  let vout_v = v(vout)
  let m2 = 1000 * (abs(@n.xca.xm2.nsg13_lv_pmos[vds]) - abs(@n.xca.xm2.nsg13_lv_pmos[vdss]))
  let q2 = 1000 * (abs(@n.xca.xq2.nsg13_lv_pmos[vds]) - abs(@n.xca.xq2.nsg13_lv_pmos[vdss]))
  let c1 = 1000 * (@n.xca.xc1.nsg13_lv_nmos[vds] - @n.xca.xc1.nsg13_lv_nmos[vdss])
  let s1 = 1000 * (@n.xca.xs1.nsg13_lv_nmos[vds] - @n.xca.xs1.nsg13_lv_nmos[vdss])
  echo "vout_{$end}_v = $&vout_v"
  echo "xm2_{$end}_mv = $&m2"
  echo "xq2_{$end}_mv = $&q2"
  echo "xc1_{$end}_mv = $&c1"
  echo "xs1_{$end}_mv = $&s1"
  if $offset lt 0
    set bottom = "$&c1"
  else
    set top = "$&q2"
  end
end

if $bottom lt $top
  echo "window_margin_mv = $bottom"
else
  echo "window_margin_mv = $top"
end
.endc
.end

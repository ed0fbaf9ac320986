atalockin DC servo feedthrough from VOUT to IIN, 200 kHz to 2 MHz, both ranges
* The servo's switches are static as after hold. Its operating point is
* solved in the DC loop with the charge amplifier, and in AC only its vout
* pin is driven: each pin reaches the loop through 1e6 H, which carries the
* DC, and takes its AC through 1 F. The iin pin's AC current per volt at the
* vout pin is the servo's transadmittance Y beside Cf.

* LEVELS ABOVE THE LEAVES
* The leaf cells come from the configuration, drawn where they are drawn.
.include $ROOT/circuits/charge_amp.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
.param ihost=10u
ibias vdd ibias {ihost}
xbias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd 0 bias

* STATIC PHASES
vhi hi 0 {vdd}
vhold hold 0 {vdd}
vrng rng 0 {range_b*vdd}
vrngb rngb 0 {(1-range_b)*vdd}

* AMPLIFIER AND FEEDBACK
xca iin vout vref03 fold1 fold2 ib_ca vdd 0 charge_amp
xcf iin vout vpark rng rngb 0 cf_bank
cload vout 0 2p
csource iin 0 10p

* LOADS ON THE SUMMING NODE AND FOLDING NODES
xsa iin vref03 sap san ib_sa vdd 0 sense_amp
xdi sap san dip din 0 hi 0 hi 0 hi 0 demodulator
xdq sap san dqp dqn 0 hi 0 hi 0 hi 0 demodulator
xii dip din oip oin hi 0 hold 0 vcm ib_ii vdd 0 chopper_integrator
xiq dqp dqn oqp oqn hi 0 hold 0 vcm ib_iq vdd 0 chopper_integrator
xri oip oin fold2 fold1 hi 0 ib_ri vdd 0 remodulator
xrq oqp oqn fold2 fold1 hi 0 ib_rq vdd 0 remodulator

* SERVO
* Track and share switches open, dump switches closed. The hold node takes
* VOUT's DC and no AC, as the two samples of each period cancel at f0.
xsv servo_iin servo_vout vocm rng rngb 0 hi 0 hi 0 hi hi 0 ib_sv vdd 0 dc_servo
lvout vout servo_vout 1e6
cdrive servo_vout drive 1
vdrive drive 0 dc 0.55 ac 0
liin iin servo_iin 1e6
cground servo_iin ground_level 1
vground ground_level 0 dc 0.3 ac 0
ehold xsv.h 0 vout 0 1
ereference xsv.hr 0 vocm 0 1

* OPERATING POINT AID
* 1e12 ohm from every node to ground lets gmin stepping converge here (the
* loop deck of servo_loop needs 1e10 ohm), and a range whose IIN and VOUT
* end more than 20 mV in all from VREF03 and VOCM gives no figure. This bench
* has no sampled path, so VOUT's DC is that of the continuous path alone and
* may sit some millivolts from VOCM (4.3 mV at fast_hot in range B).
.option rshunt=1e12

.param range_b=0
.option method=gear reltol=1e-4

.control
set num_threads=1
set worst = 0
set cases = 0

foreach range 0 1
  alterparam range_b = $range
  reset
  if $range = 1
    set name = "B"
    set cf = 8e-12
  else
    set name = "A"
    set cf = 1e-12
  end

  * operating point
  op
  let vout_dc = v(vout)
  let iin_dc = v(iin)
  let vocm_dc = v(vocm)
  let offset = abs(v(iin) - v(vref03)) + abs(v(vout) - v(vocm))
  set offset = "$&offset"
  echo "range $name: vout $&vout_dc V, iin $&iin_dc V, vocm $&vocm_dc V"
  alter vdrive acmag = 1

  * sweep, 20 points a decade
  ac dec 20 200k 2meg
  let y = i(vground) / v(servo_vout)
  let pct = 100 * mag(y) / (2 * pi * real(frequency) * $cf)
  let freq = real(frequency)
  let n = length(pct)
  let k = 0
  let peak = -1
  let fpeak = 0
  while k lt n
    if pct[k] gt peak
      let peak = pct[k]
      let fpeak = freq[k]
    end
    let k = k + 1
  end
  set peak = "$&peak"
  set fpeak = "$&fpeak"

  * 200 kHz, 1 MHz and 2 MHz
  foreach point 200k 1meg 2meg
    ac lin 1 $point $point
    let y = i(vground) / v(servo_vout)
    let input = -i(vdrive) / v(servo_vout)
    let f = real(frequency)
    let value = 100 * mag(y) / (2 * pi * f * $cf)
    if value gt $peak
      set peak = "$&value"
      set fpeak = "$&f"
    end
    let yre = real(y)
    let yim = imag(y)
    let inre = real(input)
    let inim = imag(input)
    echo "range $name, $point Hz: $&value % of 2 pi f Cf, Y (re, im) $&yre $&yim S, vout pin (re, im) $&inre $&inim S"
  end

  if $offset gt 0.02
    echo "range $name: operating point lost, IIN and VOUT together $offset V from VREF03 and VOCM"
  else
    if $peak gt 0
      echo "range $name: worst $peak % at $fpeak Hz"
      if $peak gt $worst
        set worst = "$peak"
      end
      let count = $cases + 1
      set cases = "$&count"
    else
      echo "range $name: no figure"
    end
  end
  alter vdrive acmag = 0
end

if $cases = 2
  echo "servo_feedthrough_pct = $worst"
else
  echo "feedthrough not printed: $cases of 2 ranges gave a figure"
end
.endc
.end

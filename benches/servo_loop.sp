atalockin DC servo loop gain, both ranges, DUT DC current -50, 0 and +50 nA
* The loop is broken between the servo output and the summing node, and
* measured by double injection. The lock-in blocks sit on the summing node
* with hold high.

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
vrng rng 0 0
vrngb rngb 0 {vdd}

* AMPLIFIER AND FEEDBACK
xca iin vout vref03 fold1 fold2 ib_ca vdd 0 charge_amp
xcf iin vout vpark rng rngb 0 cf_bank
cload vout 0 2p
csource iin 0 10p
idut iin 0 {leak}
.param leak=0

* LOADS ON THE SUMMING NODE AND FOLDING NODES
xsa iin vref03 sap san ib_sa vdd 0 sense_amp
xdi sap san dip din 0 hi 0 hi 0 hi 0 demodulator
xdq sap san dqp dqn 0 hi 0 hi 0 hi 0 demodulator
xii dip din oip oin hi 0 hold 0 vcm ib_ii vdd 0 chopper_integrator
xiq dqp dqn oqp oqn hi 0 hold 0 vcm ib_iq vdd 0 chopper_integrator
xri oip oin fold2 fold1 hi 0 ib_ri vdd 0 remodulator
xrq oqp oqn fold2 fold1 hi 0 ib_rq vdd 0 remodulator
* The servo's track switches stay open and its dump switches closed, as at
* the operating point of a transient.
xsv servo vout vocm rng rngb 0 hi 0 hi 0 hi hi 0 ib_sv vdd 0 dc_servo

* SAMPLER, AVERAGED
* The servo's sampler moves 2 Cs (VOUT - vg) into vg once per f0 period, in
* hold and after it. Here that is the resistor 1 / (2 Cs f0) at 1 MHz
* (1 Mohm in range A, 125 kohm in range B) between VOUT and vg. It leaves out
* the sampling delay of about 0.6 f0 period, which costs about 7 deg at the
* crossover of about f0/30.
rsampler vout xsv.vg 1meg
vinj iin servo dc 0 ac 0
iinj 0 servo dc 0 ac 0

* OPERATING POINT AID
* The servo integrator has no DC path of its own, and the summing node has
* none but the servo, so the DC loop gain is near 1e8 and gmin stepping alone
* loses the solution in some cases at slow_cold. Each case is first solved
* with 1 Gohm across the integrator, and then again with it at 1e18 ohm,
* starting from that first solution.
rhelp xsv.vg xsv.vi 1g

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let s = v(vdd)
set supply = "$&s"
set worst = 1000
set cases = 0
set missing = 0

foreach range 0 1
  foreach leak -50n 0 50n
    * reset reloads the netlist, so the range and sampler go in after it
    alterparam leak = $leak
    reset
    if $range = 1
      alter vrng dc = $supply
      alter vrngb dc = 0
      alter rsampler resistance = 125k
    else
      alter vrng dc = 0
      alter vrngb dc = $supply
      alter rsampler resistance = 1meg
    end

    * operating point
    op
    alter rhelp resistance = 1e18
    op
    let vout_dc = v(vout)
    let servo_dc = v(xsv.vi)
    let vocm_dc = v(vocm)
    echo "range $range, DUT DC $leak: vout $&vout_dc V, vocm $&vocm_dc V, servo integrator $&servo_dc V"

    * voltage injection
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 40 1 100meg
    set voltage_run = $curplot
    let tv = -v(servo) / v(iin)

    * current injection
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 40 1 100meg
    let ix = -i(vinj)
    let ti = (1 - ix) / ix
    let tv = {$voltage_run}.tv

    * Middlebrook double injection
    let gain = (tv * ti - 1) / (tv + ti + 2)
    let mag = db(gain)
    let ph = 180 / pi * cph(gain)
    let freq = real(frequency)
    let n = length(mag)
    let k = 1
    let crossings = 0
    let margin = 1e3
    let fc = 0
    while k lt n
      if ((mag[k-1] gt 0) & (mag[k] le 0)) | ((mag[k-1] le 0) & (mag[k] gt 0))
        let x = mag[k-1] / (mag[k-1] - mag[k])
        let phx = ph[k-1] + x * (ph[k] - ph[k-1])
        let phx = phx - 360 * floor((phx + 180) / 360)
        let m = 180 - abs(phx)
        let crossings = crossings + 1
        let fx = freq[k-1] * (freq[k] / freq[k-1]) ^ x
        if m lt margin
          let margin = m
          let fc = fx
        end
      end
      let k = k + 1
    end
    let lowgain = mag[0]
    if crossings gt 0
      echo "range $range, DUT DC $leak: $&crossings crossing(s), worst margin $&margin deg at $&fc Hz, $&lowgain dB at 1 Hz"
      if margin lt $worst
        set worst = "$&margin"
      end
    else
      echo "range $range, DUT DC $leak: no unity crossing, $&lowgain dB at 1 Hz"
      let count = $missing + 1
      set missing = "$&count"
    end
    let count = $cases + 1
    set cases = "$&count"
  end
end

if ($missing = 0) & ($cases = 6)
  echo "phase_margin_deg = $worst"
else
  echo "phase margin not printed: $missing of $cases cases had no unity crossing"
end
.endc
.end

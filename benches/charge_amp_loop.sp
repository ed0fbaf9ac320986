atalockin charge amplifier loop gain, both ranges, 0 and 10 pF source capacitance, no load and 2 pF on VOUT
* The loop is broken between the amplifier output and the feedback bank with
* its load, and measured by double injection. The lock-in blocks sit on the
* summing node as loads with their switches static and hold high, and the DC
* servo runs in normal operation.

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
xca iin amp vref03 fold1 fold2 ib_ca vdd 0 charge_amp
vinj fb amp dc 0 ac 0
iinj 0 amp dc 0 ac 0
xcf iin fb vpark rng rngb 0 cf_bank
cload fb 0 {cload}
csource iin 0 {csource}
.param csource=10p cload=2p

* LOADS ON THE SUMMING NODE AND FOLDING NODES
xsa iin vref03 sap san ib_sa vdd 0 sense_amp
xdi sap san dip din 0 hi 0 hi 0 hi 0 demodulator
xdq sap san dqp dqn 0 hi 0 hi 0 hi 0 demodulator
xii dip din oip oin hi 0 hold 0 vcm ib_ii vdd 0 chopper_integrator
xiq dqp dqn oqp oqn hi 0 hold 0 vcm ib_iq vdd 0 chopper_integrator
xri oip oin fold2 fold1 hi 0 ib_ri vdd 0 remodulator
xrq oqp oqn fold2 fold1 hi 0 ib_rq vdd 0 remodulator
xsv iin fb vocm rng rngb 0 hi 0 hi hi 0 hi 0 ib_sv vdd 0 dc_servo
* The pair's reference input is refreshed only by the running sampler, so it
* is held at VOCM here.
ereference xsv.hr 0 vocm 0 1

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
  foreach cs 0 10p
    foreach cl 0 2p
      * reset reloads the netlist, so the range goes in after it
      alterparam csource = $cs
      alterparam cload = $cl
      reset
      if $range = 1
        alter vrng dc = $supply
        alter vrngb dc = 0
      else
        alter vrng dc = 0
        alter vrngb dc = $supply
      end

      * voltage injection
      alter vinj acmag = 1
      alter iinj acmag = 0
      ac dec 40 1k 1g
      set voltage_run = $curplot
      let tv = -v(amp) / v(fb)

      * current injection
      alter vinj acmag = 0
      alter iinj acmag = 1
      ac dec 40 1k 1g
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
        echo "range $range, Cs $cs, load $cl: $&crossings crossing(s), worst margin $&margin deg at $&fc Hz, $&lowgain dB at 1 kHz"
        if margin lt $worst
          set worst = "$&margin"
        end
      else
        echo "range $range, Cs $cs, load $cl: no unity crossing, $&lowgain dB at 1 kHz"
        let count = $missing + 1
        set missing = "$&count"
      end
      let count = $cases + 1
      set cases = "$&count"
    end
  end
end

if ($missing = 0) & ($cases = 8)
  echo "phase_margin_deg = $worst"
else
  echo "phase margin not printed: $missing of $cases cases had no unity crossing"
end
.endc
.end

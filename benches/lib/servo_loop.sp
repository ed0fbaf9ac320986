* The loop is broken between the servo output and the summing node, and
* measured by double injection. The lock-in blocks sit on the summing node
* with hold high. The including deck sets f0 and f0_second (0 for none).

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
idut iin 0 {leak}

* LOADS ON THE SUMMING NODE AND FOLDING NODES
xsa iin vref03 sap san ib_sa vdd 0 sense_amp
xdi sap san dip din 0 hi 0 hi 0 hi 0 demodulator
xdq sap san dqp dqn 0 hi 0 hi 0 hi 0 demodulator
xii dip din oip oin hi 0 hold 0 vcm ib_ii vdd 0 chopper_integrator
xiq dqp dqn oqp oqn hi 0 hold 0 vcm ib_iq vdd 0 chopper_integrator
xri oip oin fold2 fold1 hi 0 ib_ri vdd 0 remodulator
xrq oqp oqn fold2 fold1 hi 0 ib_rq vdd 0 remodulator
* Track and share switches open, dump switches closed, as at the operating
* point of a transient.
xsv servo vout vocm rng rngb 0 hi 0 hi 0 hi hi 0 ib_sv vdd 0 dc_servo
vinj iin servo dc 0 ac 0
iinj 0 servo dc 0 ac 0

* SAMPLER, AVERAGED OVER THE LO PERIOD
* Each sampled path is an averaged element behind the ages of its samples,
* counted from the end of the track windows (180 and 360 deg) to the middle
* of the share (22.5 deg) and dump (67.5 deg) windows. The share window sets
* the range-A units and the hold capacitor to a*(s1 + s2)/2 + (1 - a)*h, so
* the range-A charge into vg comes from the hold value and the range-B units
* carry their own samples. The hold node follows that value a further half
* period later, the centre of its zero-order hold.
.param period={1/f0}
.param cs_a=0.5p cs_b=3.5p c_hold=0.05p
.param share_gain={2*cs_a/(2*cs_a+c_hold)}
.param r_open=1e15

xage1 vout age1 delay td={0.5625*period}
xage2 vout age2 delay td={0.0625*period}
bshare share 0 v=share_gain/2*(v(age1)+v(age2))+(1-share_gain)*v(held)
xheld share held delay td={period}

xdump_a share dumped_a delay td={0.125*period}
rdump_a dumped_a xsv.vg {1/(2*cs_a*f0)}
xdump_b1 vout dumped_b1 delay td={0.6875*period}
xdump_b2 vout dumped_b2 delay td={0.1875*period}
rdump_b1 dumped_b1 xsv.vg {range_b>0.5?1/(cs_b*f0):r_open}
rdump_b2 dumped_b2 xsv.vg {range_b>0.5?1/(cs_b*f0):r_open}

xhold share hold_value delay td={0.5*period}
ehold xsv.h 0 hold_value 0 1
ereference xsv.hr 0 vocm 0 1

* An ideal delay of td in AC and a wire at DC: a lossless line, matched at
* both ends, behind a gain of 2.
.subckt delay in out td=1u
edrive drive 0 in 0 2
rsend drive line 1k
tline line 0 out 0 z0=1k td={td}
rend out 0 1k
.ends delay

* OPERATING POINT AID
* The servo loop's DC gain is near 1e8, and where gmin and source stepping
* fail, ngspice's transient fallback can end far from the servo's solution,
* with IIN near 0.1 V or VOCM off its level. 1e10 ohm from every node to
* ground lets gmin stepping converge in every case (1e12 ohm left range B at
* 200 kHz and slow_cold to the fallback). That is 0.01 % of Cf's admittance
* at 200 kHz. Some cases at slow_cold still fall to the fallback (VOCM
* 0.468 V against 0.545 V), range B at 200 kHz and +50 nA with gmin stepping
* and range B at 1 MHz and -50 nA with source stepping alone (noopiter). The
* deck therefore starts with source stepping and, where that is lost, solves
* again with gmin stepping, and then with KLU, whose pivoting found range B at
* 200 kHz and +50 nA at slow_cold where both steppings failed. Each AC run
* solves its own operating point, so the options that found it stay set
* until the next case. A case whose VOUT and IIN still end more than 20 mV in
* all from VOCM and VREF03 gives no figure, so the bench then fails.
.option rshunt=1e10 noopiter

.param leak=0 range_b=0
.csparam f0_first={f0}
.csparam f0_also={f0_second}
.option method=gear reltol=1e-4

.control
set num_threads=1
let first = const.f0_first
let also = const.f0_also
set frequencies = ( $&first )
set expected = 6
if also > 0
  set frequencies = ( $&first $&also )
  set expected = 12
end
set worst = 1000
set cases = 0
set missing = 0

foreach frequency $frequencies
  foreach range 0 1
    foreach leak -50n 0 50n
      * reset reloads the netlist, so the parameters go in before it
      alterparam f0 = $frequency
      alterparam range_b = $range
      alterparam leak = $leak
      reset

      * operating point
      option noopiter sparse
      op
      let offset = abs(v(vout) - v(vocm)) + abs(v(iin) - v(vref03))
      if offset gt 0.02
        option noopiter=0
        op
      end
      let offset = abs(v(vout) - v(vocm)) + abs(v(iin) - v(vref03))
      if offset gt 0.02
        option klu
        op
      end
      let vout_dc = v(vout)
      let servo_dc = v(xsv.vi)
      let vocm_dc = v(vocm)
      let offset = abs(vout_dc - vocm_dc) + abs(v(iin) - v(vref03))
      set offset = "$&offset"
      echo "f0 $frequency Hz, range $range, DUT DC $leak: vout $&vout_dc V, vocm $&vocm_dc V, servo integrator $&servo_dc V"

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
      if $offset gt 0.02
        echo "f0 $frequency Hz, range $range, DUT DC $leak: operating point lost, VOUT and IIN together $offset V from VOCM and VREF03"
        let count = $missing + 1
        set missing = "$&count"
      else
        if crossings gt 0
          echo "f0 $frequency Hz, range $range, DUT DC $leak: $&crossings crossing(s), worst margin $&margin deg at $&fc Hz, $&lowgain dB at 1 Hz"
          if margin lt $worst
            set worst = "$&margin"
          end
        else
          echo "f0 $frequency Hz, range $range, DUT DC $leak: no unity crossing, $&lowgain dB at 1 Hz"
          let count = $missing + 1
          set missing = "$&count"
        end
      end
      let count = $cases + 1
      set cases = "$&count"
    end
  end
end

if ($missing = 0) & ($cases = $expected)
  echo "phase_margin_deg = $worst"
else
  echo "phase margin not printed: $missing of $cases cases lost the operating point or had no unity crossing, $expected expected"
end
.endc

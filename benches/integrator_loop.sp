chopper integrator loop gain, differential and common mode, choppers static

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 0.3
vsense sense 0 0.3
iib vdd ib 10u

* STATIC PHASES
vch ch 0 {vdd}
vchb chb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}

* DEMODULATOR SIDE, the three branches of one side (230 kOhm) and an on switch per input
xrdp sense rdp 0 rppd w=0.5u l=451.5u
xrdn sense rdn 0 rppd w=0.5u l=451.5u
xmdp rdp vdd inp 0 sg13_lv_nmos w=1u l=0.13u
xmdn rdn vdd inn 0 sg13_lv_nmos w=1u l=0.13u

* REMODULATOR GATE LOAD
xmlp1 remod outp remod 0 sg13_lv_nmos w=2u l=0.13u
xmlp2 remod outp remod 0 sg13_lv_nmos w=2u l=0.13u
xmlp3 remod outp remod 0 sg13_lv_nmos w=2u l=0.13u
xmlp4 remod outp remod 0 sg13_lv_nmos w=2u l=0.13u
xmln1 remod outn remod 0 sg13_lv_nmos w=2u l=0.13u
xmln2 remod outn remod 0 sg13_lv_nmos w=2u l=0.13u
xmln3 remod outn remod 0 sg13_lv_nmos w=2u l=0.13u
xmln4 remod outn remod 0 sg13_lv_nmos w=2u l=0.13u
vswitch remod 0 0.3
clp outp 0 20f
cln outn 0 20f

x1 inp inn outp outn ch chb hold holdb vcm ib vdd 0 chopper_integrator

* CMFB CONTROL DC
* With the phases static, x1.ctl sees only capacitors and gates. It gets its running level (the output
* common mode, since the refresh capacitors are discharged to vcm) through an inductor that is open above 1 Hz.
bctl ctldc 0 v=(v(outp)+v(outn))/2
lctl ctldc x1.ctl 1e12

* LOOP BREAK
* A series source sits across the 55 mOhm lead resistor inside every kit capacitor that the outputs feed
* (every unit of each integrating capacitor, sense and both refresh capacitors), and a current source
* drives each output.
* The refresh capacitors are reached through their switch, which only adds a few fF of shunt at that node.
vzip x1.xcintp1.1 outp dc 0 ac 0
vzip2 x1.xcintp2.1 outp dc 0 ac 0
vzip3 x1.xcintp3.1 outp dc 0 ac 0
vzsp x1.xcsp.1 outp dc 0 ac 0
vzap x1.xcrap.1 x1.rap1 dc 0 ac 0
vzbp x1.xcrbp.1 x1.rbp1 dc 0 ac 0
vzin x1.xcintn1.1 outn dc 0 ac 0
vzin2 x1.xcintn2.1 outn dc 0 ac 0
vzin3 x1.xcintn3.1 outn dc 0 ac 0
vzsn x1.xcsn.1 outn dc 0 ac 0
vzan x1.xcran.1 x1.ran1 dc 0 ac 0
vzbn x1.xcrbn.1 x1.rbn1 dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set worst = 1000
set cases = 0
set missing = 0
set broken = 0

* A flattened name that does not resolve becomes a new floating node without any message,
* so the control node must sit at the output common mode and the loop currents must be nonzero.
let cm = (v(outp) + v(outn)) / 2
let ctl_error = abs(v(x1.ctl) - cm)
let cm_error = abs(cm - 0.3)
echo "operating point: output common mode $&cm V, ctl off it by $&ctl_error V"
if (ctl_error > 1e-3) | (cm_error > 0.05)
  echo "control node or output common mode out of place"
  set broken = 1
end

foreach state 1 0
  if $state = 1
    alter vch dc = $supply
    alter vchb dc = 0
  else
    alter vch dc = 0
    alter vchb dc = $supply
  end

  foreach mode 1 0
    if $mode = 1
      set name = differential
      set phase_n = 180
      set polarity = -1
    else
      set name = common-mode
      set phase_n = 0
      set polarity = 1
    end

    * voltage injection
    alter vzip acmag = 1
    alter vzip2 acmag = 1
    alter vzip3 acmag = 1
    alter vzsp acmag = 1
    alter vzap acmag = 1
    alter vzbp acmag = 1
    alter vzin acmag = 1
    alter vzin2 acmag = 1
    alter vzin3 acmag = 1
    alter vzsn acmag = 1
    alter vzan acmag = 1
    alter vzbn acmag = 1
    alter vzin acphase = $phase_n
    alter vzin2 acphase = $phase_n
    alter vzin3 acphase = $phase_n
    alter vzsn acphase = $phase_n
    alter vzan acphase = $phase_n
    alter vzbn acphase = $phase_n
    alter izp acmag = 0
    alter izn acmag = 0
    ac dec 40 10 1g
    set voltage_run = $curplot
    let vy = v(outp) + $polarity * v(outn)
    let tv = -vy / (vy + 2)

    * current injection
    alter vzip acmag = 0
    alter vzip2 acmag = 0
    alter vzip3 acmag = 0
    alter vzsp acmag = 0
    alter vzap acmag = 0
    alter vzbp acmag = 0
    alter vzin acmag = 0
    alter vzin2 acmag = 0
    alter vzin3 acmag = 0
    alter vzsn acmag = 0
    alter vzan acmag = 0
    alter vzbn acmag = 0
    alter izp acmag = 1
    alter izn acmag = 1
    alter izn acphase = $phase_n
    ac dec 40 10 1g
    let ixp = -(i(vzip) + i(vzip2) + i(vzip3) + i(vzsp) + i(vzap) + i(vzbp))
    let ixn = -(i(vzin) + i(vzin2) + i(vzin3) + i(vzsn) + i(vzan) + i(vzbn))
    let ix = ixp + $polarity * ixn
    let ti = (2 - ix) / ix
    let branch_int = mean(abs(i(vzip))) * mean(abs(i(vzin))) * mean(abs(i(vzip2))) * mean(abs(i(vzin2))) * mean(abs(i(vzip3))) * mean(abs(i(vzin3)))
    let branch_sense = mean(abs(i(vzsp))) * mean(abs(i(vzsn)))
    let branch_refresh = (mean(abs(i(vzap))) + mean(abs(i(vzbp)))) * (mean(abs(i(vzan))) + mean(abs(i(vzbn))))
    if (branch_int = 0) | (branch_sense = 0) | (branch_refresh = 0)
      echo "$name loop, ch at $state: an injection branch carries no current"
      set broken = 1
    end
    let tv = {$voltage_run}.tv
    alter izp acmag = 0
    alter izn acmag = 0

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
    while k < n
      if ((mag[k-1] > 0) & (mag[k] <= 0)) | ((mag[k-1] <= 0) & (mag[k] > 0))
        let s = mag[k-1] / (mag[k-1] - mag[k])
        let phx = ph[k-1] + s * (ph[k] - ph[k-1])
        let phx = phx - 360 * floor((phx + 180) / 360)
        let m = 180 - abs(phx)
        let crossings = crossings + 1
        let fx = freq[k-1] * (freq[k] / freq[k-1]) ^ s
        echo "$name loop, ch at $state: unity gain at $&fx Hz, margin $&m deg"
        if m < margin
          let margin = m
          let fc = fx
        end
      end
      let k = k + 1
    end
    * point 80 of the sweep is 1 kHz
    let lowgain = mag[80]
    if crossings > 0
      echo "$name loop, ch at $state: worst of $&crossings crossing(s) $&margin deg at $&fc Hz, $&lowgain dB at 1 kHz"
      if margin < $worst
        set worst = "$&margin"
      end
    else
      echo "$name loop, ch at $state: no unity crossing, $&lowgain dB at 1 kHz"
      let count = $missing + 1
      set missing = "$&count"
    end
    let count = $cases + 1
    set cases = "$&count"
  end
end

if ($missing = 0) & ($cases = 4) & ($broken = 0)
  echo "phase_margin_deg = $worst"
else
  echo "phase margin not printed: $missing of $cases cases had no unity crossing, broken set to $broken"
end
.endc
.end

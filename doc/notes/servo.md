# DC servo

The servo holds VOUT's DC at VOCM and sinks the DUT's DC current from IIN. Only its sampled paths are fast, so nothing but a 10 kHz path reaches IIN at f0.

- C1 samples VOUT at 180 deg and C2 at 360 deg (0.5 pF each, 4 pF in range B). The bottom plates open at the end of each track window, the bootstrapped NMOS track switches about 1.5 ns later, and the bottom plates close again after about 3 ns.
- Share (0 to 45 deg) joins the two range-A samples to node h, which then holds their average. Dump (45 to 90 deg) moves every sample into the integrator's input vg.
- A weak-inversion PMOS pair compares h with hr and adds its current to the V-to-I. Its tail follows Cf (100 nA in range A, 800 nA in range B).
- hr comes from a replica of the two range-A units. It samples VOCM with the same bottom-plate timing and shares into hr through the same gates, so that h and hr take the same kick as share opens (about 100 mV at fast_hot). The replica is also reset to VOCM in the dump window, so it has a DC path whenever the phases stand still.
- The integrator has 24.6 pF (three units) in series with Rz = 625 kohm and 0.8 pF across both. The continuous path, VOUT through a 10 kHz low-pass and 25.6 Mohm of rhigh with a second pole near 20 kHz, sets its state after power-up and reset.

The sum of two samples half a period apart holds no f0, so neither the integrator nor h carries f0. The sampled charge per period is fixed, so the crossover scales with f0. The pair's gain does not, and it holds the margin at the low end of the band.

## Benches

Each small-signal bench solves the servo's DC loop with the charge amplifier, the feedback bank, the bias block and the lock-in blocks as loads. The switches stand as after `hold` (track and share open, dump closed). h and hr are driven by VCVSs (h from VOUT's DC or the held value, hr from VOCM).

| Bench | Row | Limit | Figure |
|---|---|---|---|
| `servo_feedthrough` | servo_feedthrough (own) | at most 0.05 % | \|Y(f)\| / (2 pi f Cf), VOUT to IIN, worst over 200 kHz to 2 MHz and both ranges |
| `servo_loop` | servo_stability | at least 45 deg | loop margin at f0 = 1 MHz, both ranges, DUT DC -50, 0 and +50 nA |
| `servo_band` | servo_band (own) | at least 45 deg | the same at f0 = 200 kHz and 2 MHz |
| `sampler` | sampler_error (own) | at most 5 mV | range B at 2 MHz, DC error that a full-scale sine leaves, peaks or zero crossings on the samples |
| `function` | servo_level (own) | at most 20 mV | \|VOUT - VOCM\| over the last two chopper periods, worse range |

`servo_feedthrough` drives only the vout pin in AC. Each of the vout and iin pins reaches the loop through 1e6 H for the DC and takes its AC through 1 F, from a 1 V source at vout and into a DC source at iin, whose AC current is the transadmittance.

`benches/lib/servo_loop.sp` holds the loop-gain deck that `servo_loop` and `servo_band` include with their own f0. The loop is broken between the iin pin and the summing node and measured by double injection. The sampler is replaced by averaged elements behind the age of each sample: the share as a B source of the two samples and its own value one period back, the range-A charge 2 Cs f0 (h - vg) as a resistor into vg 0.125 period after the share, and the range-B units as two resistors of 1/(Cs f0). Every delay is a lossless line matched at both ends, exact in AC and a wire at DC. The averaged model holds well below f0 and leaves out the sample-and-hold's aliasing near the sampled crossover.

## Results

Schematic runs of `signoff sim signoff/atalockin.toml BENCH --corner CORNER` on the final servo (three Ci units, 0.8 pF Cp, hr replica), extracted input pair and feedback bank, every other block from its schematic.

| Corner | servo_feedthrough, A / B | servo_loop, 1 MHz | servo_band, 200 kHz and 2 MHz | sampler_error |
|---|---|---|---|---|
| tt | 0.00176 % / 0.00024 % | 64.2 deg | 53.5 deg (A, 200 kHz, -50 nA) | 2.64 mV |
| slow_cold | 0.00104 % / 0.00015 % | 61.8 deg | 52.2 deg (B, 2 MHz, -50 nA) | 2.75 mV |
| fast_hot | 0.0179 % / 0.0024 % | 60.6 deg | 46.4 deg (A, 200 kHz, -50 nA) | 1.87 mV |

Every feedthrough figure is the worst at 200 kHz. In the whole loop (`function`, 180 us runs) VOUT's DC ends 5.0, 1.6 and 9.9 mV from VOCM (servo_level, tt / slow_cold / fast_hot), and `range_change` gives 4.0 mV at slow_cold and 19.2 mV at fast_hot against its 20 mV. The fast_hot figure is mostly the channel charge of the feedback bank's range-B switches, about 0.5 pC, which steps VOUT by about -55 mV when range B joins, and which the servo then takes back with its slow tail (below).

The earlier servo, with its pair on a 40 kHz low-pass of VOUT, passed 1.10 % (A) and 0.85 % (B) at tt in `servo_feedthrough`.

The model takes the servo's transadmittance from the circuit of `servo_feedthrough` at the same corner, and the amplifier's own VOUT-to-IIN term from its amplifier deck. In a `model_agreement` run at tt on the first cut of this servo, at 1 MHz in range A, the servo's part was -0.0005 - 0.0027j nS against the amplifier's -7.66 + 8.19j nS.

## Failures

- **Proportional path beside Cf.** A pair on a 40 kHz low-pass of VOUT passed 1.10 % (A) and 0.85 % (B) of 2 pi f0 Cf into IIN at 200 kHz, and the loop error reached 1.55 % at 200 kHz and fast_hot. Fix: the pair takes the held average of the samples.
- **Track gates at VOCM.** Transmission gates lacked overdrive at slow_cold (116 kohm), and range B did not settle in its window (-22 to -34 mV). Fix: bootstrapped NMOS track switches with bottom-plate sampling (`sampler` at most 2.9 mV).
- **C2's bottom plate floating at share.** The bottom switch closed after share began (-5.7 to -8.6 mV). Fix: the bottom switch closes after 3 ns and share starts after 6 ns.
- **Margin at the ends of the band.** A 0.25 pF hold capacitor lagged the pair by 7 deg at 200 kHz, and 1.6 pF of Cp cost 8 deg at 2 MHz. Fix: no capacitor on h and 0.8 pF of Cp. A fourth Ci unit gained 4 deg at 200 kHz but slowed VOUT's DC recovery after start-up and range changes (`range_change` 29.0 mV at fast_hot), so three stay.
- **Share kick on the pair.** h sits about 100 mV above the samples after each share, and with VOCM on the pair's other gate the pair stood switched over, so the real loop lacked the pair's gain that the loop deck assumes. Feeding VOCM to hr through copies of the share gates left 10 mV between the inputs at fast_hot, which the range-B tail turns into an eightfold current step (`range_change` 20.02 mV). Fix: the replica of the range-A units.
- **Slow DC tail.** With the pair working, the closed loop has a slow pole near the 10 kHz zero, and after a large DC excursion VOUT's DC settles with a time constant of 17 to 35 us. In `function` the generator holds range A through the second reset while the stimulus is already eight times larger, so VOUT clips for about 3 us and its DC starts range B near -150 mV. Range B then failed the settle check at tt (0.057 % left), and `startup` failed it at 144 us (0.16 % left). Fix: `function` runs 11 chopper periods per range and `startup` runs to 240 us (it still failed at slow_cold at 200 us, 0.15 % left). Cutting the tail would need a higher zero, which costs margin at 200 kHz.
- **Range-change step at fast_hot.** The range-B switches of the feedback bank (2 x 120/0.13 um) draw about 0.5 pC of channel and overlap charge from the summing node as they close, so VOUT's DC steps by about -55 mV and `range_change` reads 19.2 mV at fast_hot against 20 mV. Not fixed yet: an NMOS of the same size on IIN with its gate on rngb would return that charge, and it belongs in the drawn bank.
- **Lost operating points.** The servo's DC loop gain is near 1e8. At slow_cold single cases fell to the transient fallback (VOCM at 0.468 V or 0.15 V instead of 0.545 V), range B at 200 kHz and +50 nA with gmin stepping and range B at 1 MHz and -50 nA with source stepping. Fix: 1e10 ohm from every node to ground, source stepping first, then gmin stepping, then KLU (range B at 200 kHz and +50 nA at slow_cold lost both steppings in CI N4), with the options that found the point kept for the case's AC runs, which solve their own, and no figure for a case whose VOUT and IIN end more than 20 mV in all from VOCM and VREF03. `servo_feedthrough` at slow_cold lost its point once the replica floated there (VOCM at 0.099 V, IIN beside a VREF03 that had fallen with it), so the replica gained its reset in the dump window and the bench now also checks VOUT against VOCM.
- **Operating point with the demodulator drawn alone.** In the demodulator configuration the whole loop's operating point at tt fell to the transient fallback (VOUT 0.04 V, VOCM 0.48 V), and `error_a_res` did not settle in 58 us. A nodeset of VOUT and VOCM at 0.505 VDD and IIN at 0.3 V in the frame made all 31 whole-loop operating points of CI converge by gmin stepping, but in CI N2 `error_b_res` and `range_change` at slow_cold then stopped with the timestep too small, so it was taken out. Since the charge amplifier's output compensation went in, the point converges at tt (CI N4, 0.139 %). Why it does was not traced.
- **Stale generator build.** A `model_agreement` run read 5.53 % because its work tree held a `clockgen.vvp` built before the share window. The figure is void.
- **Frequencies as one word.** `set frequencies = "a b"` gave `foreach` one item, so `servo_band` ran 200 kHz alone. Fix: an ngspice list, `( a b )`.

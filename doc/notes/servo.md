# DC servo benches

The servo's sampled loop and its continuous paths are checked by three small-signal benches. Each solves the operating point in the servo's DC loop with the charge amplifier, the feedback bank, the bias block and the lock-in blocks as loads, with 1 Gohm across the servo integrator for a first solution and 1e18 ohm from there. The switches are static as after `hold`: track and share open, dump closed. Figures below come from `signoff sim`, on the extracted input pair and feedback bank with every other block as its schematic.

| Bench | Row | Limit | Figure |
|---|---|---|---|
| `servo_feedthrough` | servo_feedthrough (own row) | at most 0.05 % | \|Y(f)\| / (2 pi f Cf), worst over 200 kHz to 2 MHz and both ranges |
| `servo_loop` | servo_stability | at least 45 deg | loop margin at f0 = 1 MHz, both ranges, DUT DC -50, 0 and +50 nA |
| `servo_band` | servo_band (own row) | at least 45 deg | the same at f0 = 200 kHz and 2 MHz |

## Feedthrough

Any servo path from VOUT to IIN at f0 acts as an admittance beside Cf, which the lock-in loop cannot remove. The sampled paths carry no f0, because the two samples of each period are half a period apart and cancel there, so the bench measures the continuous ones. Only the servo's vout pin is driven in AC. Each of its vout and iin pins reaches the loop through 1e6 H, which carries the DC, and takes its AC through 1 F: from a 1 V source at the vout pin, and to a DC source at the iin pin, whose AC current is the transadmittance Y. The hold node is driven from VOUT by a unity VCVS, so it has VOUT's DC and no AC. The deck sweeps 200 kHz to 2 MHz at 20 points a decade and adds 200 kHz, 1 MHz and 2 MHz, and prints for each range the worst figure with its frequency, the three points, and Y and the vout pin's input admittance there. Cf is taken as 1 pF (A) and 8 pF (B).

## Sampled loop

`benches/lib/servo_loop.sp` holds the loop-gain deck, which `servo_loop` (f0 = 1 MHz) and `servo_band` (200 kHz, then 2 MHz) include with their own f0. The loop is broken between the servo's iin pin and the summing node and measured by double injection. The sampler is replaced by averaged elements, each behind the age of its samples. Ages are counted from the end of each track window (180 and 360 deg) to the middle of the share window (22.5 deg) or the dump window (67.5 deg).

- The share sets the range-A units and h to a (s1 + s2)/2 + (1 - a) h, with a = 2 Cs/(2 Cs + Ch) = 0.91 for the 0.1 pF on h (0.8 with the 0.25 pF of the first cut, for which the check below was made). This is built as a B source with the two samples at 0.5625 and 0.0625 periods of age and its own value one period back.
- The range-A charge 2 Cs f0 (h_new - vg) reaches vg 0.125 period after the share, as a resistor 1/(2 Cs f0) from the delayed share value into vg (Cs = 0.5 pF).
- In range B the seven extra units of each sampler carry their own samples, 3.5 pF each, at 0.6875 and 0.1875 periods of age, as two resistors of 1/(Cs f0).
- The hold node follows the share value half a period later, the centre of its zero-order hold, through a VCVS onto the servo's node h.

Every delay is a lossless line (ngspice T element, supported in AC) matched at both ends behind a gain of 2, an exact delay in AC and a wire at DC. At 100 kHz, 0.3125 us gives -11.25 deg, and the recursive share block gives 0.9452 at -7.98 deg against 0.8/(1 - 0.2 e^(-jwT)) = 0.9452 at -7.99 deg (scratch `tline`). The averaged model holds well below f0. At the sampled crossover, near f0/12 at 200 kHz, it leaves out the sample-and-hold's aliasing.

## Results

Runs of `signoff sim signoff/atalockin.toml BENCH --corner CORNER` on the servo with the share window and the held average, extracted input pair and feedback bank, every other block from its schematic.

The three benches were repeated at every corner after C2's bottom-plate timing changed, with the same figures. `model_agreement` ran before that change.

`servo_feedthrough`, worst of 200 kHz to 2 MHz, which is 200 kHz in every case:

| Corner | Range A | Range B | Y at 1 MHz, range A (pS) | Row |
|---|---|---|---|---|
| tt | 0.00130 % | 0.00017 % | -0.47 - 2.72j | met |
| slow_cold | 0.00066 % | 0.00009 % | -0.33 - 1.39j | met |
| fast_hot | 0.0152 % | 0.0020 % | -18.3 - 6.9j | met |

The earlier servo, with its proportional pair on the 40 kHz low-pass, gave 1.10 % (A) and 0.85 % (B) at tt in the same bench.

`servo_loop` (1 MHz) and `servo_band` (200 kHz and 2 MHz), worst case of each f0 with its crossover:

| Corner | 1 MHz | 200 kHz | 2 MHz | servo_band |
|---|---|---|---|---|
| tt | 58.5 deg (A, -50 nA, 40 kHz) | 47.6 deg (A, -50 nA, 17 kHz) | 54.5 deg (B, -50 nA, 64 kHz) | 47.6 deg, met |
| slow_cold | 54.0 deg (A, -50 nA, 43 kHz) | 50.0 deg (A, -50 nA, 17 kHz), one case lost | 44.6 deg (B, -50 nA, 66 kHz) | no figure |
| fast_hot | 56.7 deg (A, -50 nA, 37 kHz) | 40.6 deg (A, -50 nA, 18 kHz) | 58.8 deg (B, -50 nA, 58 kHz) | 40.6 deg, missed |

The margin falls at 200 kHz, where the sampled crossover sits near f0/12 and the sample ages and the share lag cost more phase. At slow_cold the case of range B, 200 kHz and +50 nA lost its operating point (below), so the run gives no figure, and its other cases fall to 44.6 deg at 2 MHz. With the earlier servo and the delays counted, `servo_loop` at tt gave 50.7 deg against 58.0 deg with the sampler as a plain resistor.

The model takes gsv and csv from two parts. The amplifier deck gives the amplifier's own current into IIN per VOUT volt, with the servo's iin pin on a source of its own, and the circuit of `servo_feedthrough` gives the servo's. At 1 MHz in range A at tt (`model_agreement`) the amplifier's part is -7.66 + 8.19j nS and the servo's -0.0005 - 0.0027j nS, so the model's VOUT-to-IIN term is now almost all the amplifier's. The servo's share measured in the amplifier deck agrees with the bench within 7 %.

`model_agreement` at tt on this servo gives 5.53 % (`gain_dev_pct`, limit 0.5 %). The model's loop error is 0.354 %, but the transistor loop of `error_a_res` gives 5.53 %, |G| 166783 V/A at -91.57 deg against 158667 V/A at -90.02 deg, with 21.9 mV at 3 f0 (12.2 mV before). The transistor loop settled (0.0076 % left). This has not been traced.

## Failures

- **Frequencies as one word.** `set frequencies = "a b"` gave `foreach` one item, so `servo_band` ran 200 kHz alone and printed no figure (6 of 12 cases). Fix: an ngspice list, `( a b )`.
- **Vectors lost between plots.** A vector made before an analysis is not found once the next plot is current. Fix: figures carried across analyses are kept in string variables.
- **Lost operating point.** At slow_cold, in range B at 200 kHz with 0 or +50 nA, gmin and source stepping failed and the transient fallback ended with IIN at 0.11 V, VOUT at 0.28 V and the servo integrator at the rail, and the bench first took a margin from a crossing at 7 Hz. Fix: a case whose VOUT ends more than 20 mV from VOCM gives no figure, and `rshunt` of 1e12 ohm, which made gmin stepping converge in a scratch run of that case. The earlier aid, an op with 1 Gohm across the integrator before the op at 1e18 ohm, did not help, because ngspice starts every op afresh. With the present servo the case of +50 nA still falls to the transient fallback, which ends with VOCM at 0.15 V, so `servo_band` has no figure at slow_cold.

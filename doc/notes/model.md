# Loop model

`model/atalockin.sv` describes the loop in small signal about its operating point, with 512 fixed steps per f0 period. It runs in Icarus (`make model`, `make model_tb`) with plusargs. `measure/model.py` measures them on the blocks at the bench's corner, writes them to `model_parameters*.txt` in the run folder and to the log, and runs the model.

## Equations

The analog core has four states, stepped by the trapezoidal rule, which stays stable on the amplifier's fast poles:

- IIN: (Cin + Csrc + Cbi + Cf + Cdut) vi' − (Cf + Csv) vo' = −(Gin + Gdut + Gf) vi + (Gsv + Gf) vo + idut
- VOUT: (Cout + Cbo + Cload + Cf) vo' − Cf vi' = ia − go vo − Gf (vo − vi)
- amplifier current: ia' = 2π f2 (gm1 vi + ir − ia)
- sense amplifier: vs' = 2π fsense (asense vi − vs)

The demodulators drive each integrator with di = vs (g1 sq(t + 45°) + gc sq(t) + g1 sq(t − 45°)) for I and the same about 90° for Q, where sq is ±1 and high for the half period after its LO edge. Each integrator follows V' = −(di + (2 g1 + gc)(V/a0 − chop(t) vos)) / cint and is held at zero for the 16 f0 periods of `hold`. The remodulators give ir = −sq(t − 135°) imax tanh(gr VI/imax) + sq(t − 45°) imax tanh(gr VQ/imax), the derotated phases of `circuits/atalockin.spice`. The DUT is a current source with its own admittance on IIN. The gain G = VOUT/Iin comes from a DFT over the last two chopper periods, and the loop error is |G j2π f0 cref − 1| against the standalone units, as the transistor benches take it.

Left out: the servo's DC loop (only its transadmittance at f0 is in), switch charge, break-before-make gaps, OTA bandwidth and mismatch.

## Parameters

| Parameter | Block run (deck in the run folder) | Figure |
|---|---|---|
| cf, gf, cbi, cbo, cref | `bank`: extracted bank, IIN and VOUT held, AC at f0 | Y21, Y11 + Y21, Y22 + Y21 of the range, and 2 or 16 lone units |
| cin, gin, gm1, f2, cout, go | `amplifier_a/b`: amplifier with every block on IIN and the folding nodes, IIN and VOUT held | Y11 at f0, Y21 at f0/10 and its lag at 20 MHz, Y22 at f0 |
| gsv, csv | same deck, servo with 1 Gohm across its integrator | current into IIN per volt on VOUT at f0 |
| asense, fsense | same deck, demodulators into 0.3 V | (sap − san)/vi at f0, one pole |
| gr, imax | same deck, remodulator inputs driven, LO high | output current at f0/10, DC sweep ±0.3 V fitted to tanh |
| a0, cint, vos | `integrator`: 1 Mohm inputs, chopper static, hold low | 1/H at 100 Hz, output at the operating point |
| g1, gc | `demodulator`: one branch closed at a time | differential current per volt |

Values at 1 MHz in range A (`make model_sweep`, schematic blocks with the extracted bank, demodulator and input pair):

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| cf / cref (pF) | 1.002 / 0.9995 | 1.101 / 1.099 | 0.9031 / 0.9004 |
| cbi, cbo (fF) | 151, 458 | 152, 454 | 150, 465 |
| cin, cout (fF) | 252, 372 | 248, 69 | 251, 737 |
| gm1 (mS), go (uS) | −1.768, 7.06 | −2.027, 5.83 | −1.569, 9.23 |
| f2 (MHz) | 92.9 | 114.9 | 78.0 |
| gsv (nS), csv (fF) | −7.78, 0.87 | −7.04, 0.82 | −8.37, 0.74 |
| asense, fsense (MHz) | 9.57, 2.85 | 11.29, 2.45 | 7.16, 3.78 |
| 1/g1, 1/gc (kohm) | 787, 558 | 862, 612 | 716, 507 |
| cint (pF), a0 | 14.71, 16090 | 16.18, 13570 | 13.25, 11510 |
| gr (uS), imax (uA) | 321, 51.9 | 350, 46.6 | 295, 54.3 |

## Model against transistors

`signoff sim signoff/atalockin.toml model_agreement --corner tt` runs the block decks and the transistor loop of `error_a_res` (same frame, stimulus and 58 us, `set xtrtol=7`, reltol 3e-3, gear, 5 ns) on the extracted leaves, and measures it as `measure.post` does, settle check included.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| \|G\| transistors / model (V/A) | 158681 / 158737 | 144368 / 144448 | 176238 / 176240 |
| phase of G transistors / model (deg) | −89.931 / −89.924 | −89.937 / −89.891 | −89.916 / −89.975 |
| loop error transistors / model | 0.3369 / 0.3352 % | 0.3313 / 0.3431 % | 0.3073 / 0.3015 % |
| `gain_dev_pct` | 0.038 % | 0.097 % | 0.103 % |

The row is judged at tt alone. Most of the loop error is the extracted bank's excess over its units (0.27 %), which both see. The deviation left is mostly phase (up to 0.06 deg), from what the model lacks: switch charge, OTA bandwidth and the servo sampler.

## Planted fault

- **Remodulator tails halved** (not caught). With both tails at 12 um, gr falls from 321 to 227 uS and imax from 51.9 to 27.4 uA. The model follows: `model_agreement` read 0.36883 % on the transistors, 0.36901 % in the model and 0.0288 % deviation, and every loop-error row still passes.
- **Folding cascodes at 2 um** (`folding_cascodes_too_long`, caught by `charge_amp_stability`). Both NMOS folding cascodes drawn at 2 um instead of 1 um move the model's f2 from 93.4 to 61.9 MHz, gm1 from −1.768 to −1.732 mS and go from 7.06 to 5.86 uS, and the model's loop error from 0.335 % to 0.361 % (transistors 0.3367 %, deviation 0.061 %). `charge_amp_loop` gives 36.9, 38.0 and 36.5 deg at tt, slow_cold and fast_hot, against 45 deg. Both were run on a patched copy under `build/scratch`.

## Loop error at 2 MHz

`signoff sim signoff/atalockin.toml model_2mhz --corner tt,slow_cold,fast_hot`, full scale in each range:

| Case | tt | slow_cold | fast_hot |
|---|---|---|---|
| range A, resistive | 0.709 % | 0.616 % | 1.225 % |
| range A, capacitive | 1.281 % | 1.204 % | 1.676 % |
| range B, resistive | 0.528 % | 0.401 % | 0.789 % |
| range B, capacitive | 0.359 % | 0.293 % | 0.540 % |

The stretch row `model_error_2mhz` (at most 1 %) is missed at every corner, worst in range A with the capacitive DUT. At tt it stays at 1.28 % with an ideal integrator, falls to 1.01 % with gm1 and gr both eight times larger, to 0.78 % without the sense amplifier's pole, and to 1.23 % against the bank's own Cf. It comes from the harmonics of the square-wave remodulator current, which the mixers fold back beside the f0 error. A harmonic-reject remodulator was not tried.

## Sweeps

`make model_sweep` runs the block decks at every corner and the model at 200 kHz to 2 MHz, into `build/sweeps/model/loop_error.txt`. The error is the worse DUT, the margin 90 deg less the open plant's rotation (integrators held, DUT off), the settling from reset to 0.1 %.

| f0 | Range A, tt / slow_cold / fast_hot | Range B, tt / slow_cold / fast_hot |
|---|---|---|
| 200 kHz | 0.764 / 0.285 / 1.626 %, 50.3 / 50.6 / 49.7 deg | 0.615 / 0.244 / 1.207 %, 49.3 / 49.9 / 48.3 deg |
| 500 kHz | 0.190 / 0.238 / 0.088 %, 58.7 / 59.4 / 57.3 deg | 0.242 / 0.331 / 0.183 %, 56.1 / 57.6 / 53.8 deg |
| 1 MHz | 0.457 / 0.406 / 0.486 %, 72.3 / 73.4 / 69.9 deg | 0.376 / 0.470 / 0.356 %, 67.3 / 69.8 / 63.1 deg |
| 2 MHz | 1.281 / 1.204 / 1.676 %, 84.3 / 83.3 / 88.3 deg | 0.528 / 0.401 / 0.789 %, 86.2 / 89.5 / 79.7 deg |

Settling is 39 to 42 us at 1 MHz, 26 us at 2 MHz and 190 to 215 us at 200 kHz, where `hold` alone is 80 us. The worst margin is 48.3 deg (200 kHz, fast_hot, range B), against 49.6 deg from the transistors' open plant.

The model repeats the transistors' excess at 200 kHz (`make lockin_sweep`: 1.55 % in range A at fast_hot) and shows its cause. The servo's continuous path passes 1.0 % of ωCf at tt, 1.9 % at fast_hot and 0.5 % at slow_cold, mostly as a negative capacitance from VOUT into IIN behind its 40 kHz pole. This current bypasses Cf, and the lock-in loop cannot remove it. With gsv and csv at zero the resistive case falls from 1.55 % to 0.41 % at fast_hot, and to 0.34 % at tt.

The in-band input noise estimate in range B at 1 MHz is ωC·sqrt(e_sense² + e_R²), where C is everything on IIN (18.9 pF at tt), e_sense the sense amplifier's `.noise` input noise with VREF03, and e_R = sqrt(4kT/g1)/|A(f0)|.

| Corner | Estimate (pA/rtHz) | e_sense (nV/rtHz) | VREF03 alone (nV/rtHz) | e_R (nV/rtHz) |
|---|---|---|---|---|
| tt | 2.13 | 12.8 | 1.9 | 12.6 |
| slow_cold | 1.92 | 11.8 | 1.3 | 10.1 |
| fast_hot | 2.55 | 14.4 | 2.8 | 17.2 |

The estimate is above 2 pA/rtHz at tt and fast_hot.

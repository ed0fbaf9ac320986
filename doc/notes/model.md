# Loop model

`model/atalockin.sv` describes the loop in small signal with 512 fixed steps per f0 period and runs in Icarus. `measure/model.py` measures its parameters on the blocks at the bench's corner, writes them to `model_parameters*.txt` and the log, and runs it.

## Equations

The core has five states, stepped by the trapezoidal rule:

- IIN: (Cin + Csrc + Cbi + Cf + Cdut) vi' − (Cf + Cs) vo' = −(Gin + Gdut + Gf) vi + Gs (vo − w) + Gf vo + idut
- VOUT: (Cout + Cbo + Cload + Cf) vo' − Cf vi' = ia − go vo − Gf (vo − vi)
- amplifier current: ia' = 2π f2 (gm1 vi + ir − ia)
- sense amplifier: vs' = 2π fsense (asense vi − vs)
- servo high-pass: w' = 2π (f0/100)(vo − w)

The servo is known at f0 alone (gsv + jωcsv). A negative gsv taken down to DC would run away where the real servo holds VOUT, so Gs and Cs are set to the measured admittance at f0 and act above f0/100.

Each integrator takes di = vs (g1 sq(t + 45°) + gc sq(t) + g1 sq(t − 45°)) (I, and about 90° for Q), sq being ±1 and high for the half period after its LO edge, and follows V' = −(di + (2 g1 + gc)(V/a0 − chop(t) vos)) / cint, held at zero for the 16 periods of `hold`. The remodulators give ir = −sq(t − 135°) imax tanh(gr VI/imax) + sq(t − 45°) imax tanh(gr VQ/imax). The DUT is a current source with its admittance on IIN, starting at its peak so that VOUT takes no DC step. G = VOUT/Iin comes from a detrended DFT over the last two chopper periods with a settle check of 0.02 %, against the standalone units as in the transistor benches. Left out: the servo's DC loop and sampler, switch charge, break-before-make gaps, OTA bandwidth and mismatch.

## Parameters

| Parameter | Block run (deck) | Figure |
|---|---|---|
| cf, gf, cbi, cbo, cref | `bank`: IIN and VOUT held, AC at f0 | Y21, Y11 + Y21, Y22 + Y21, and 2 or 16 lone units |
| cin, gin, gm1, f2, cout, go | `amplifier_a/b`: amplifier and every block on its nodes, IIN and VOUT held | Y11 at f0, Y21 at f0/10 and its lag at 20 MHz, Y22 at f0 |
| gsv, csv | same deck, and `servo` (the circuit of `servo_feedthrough`) | the amplifier's own IIN current per VOUT volt at f0, plus the servo's transadmittance at f0 with its operating point from the DC loop |
| asense, fsense | same deck | (sap − san)/vi at f0, one pole |
| gr, imax | same deck, remodulator inputs driven, LO high | output current at f0/10, DC sweep ±0.3 V fitted to tanh |
| a0, cint, vos | `integrator`: 1 Mohm inputs, chopper static | 1/H at 100 Hz, output offset |
| g1, gc | `demodulator`: one branch closed at a time | differential current per volt |

At 1 MHz in range A (`make model_sweep` on the amplifier with its output compensation, extracted leaves, with cbi and cbo near 151 and 458 fF). cout includes the compensation's 0.7 pF:

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| cf / cref (pF) | 1.002 / 0.9995 | 1.101 / 1.099 | 0.9031 / 0.9004 |
| cin, cout (fF) | 251, 1224 | 248, 814 | 246, 1578 |
| gm1 (mS), go (uS) | −1.760, 7.03 | −2.018, 6.01 | −1.515, 8.54 |
| f2 (MHz) | 91.0 | 114.5 | 74.1 |
| gsv (nS), csv (fF) | −7.66, 1.30 | −6.96, 1.12 | −8.05, 1.40 |
| asense, fsense (MHz) | 9.52, 2.86 | 11.22, 2.46 | 6.25, 4.25 |
| 1/g1, 1/gc (kohm) | 787, 558 | 862, 612 | 716, 507 |
| cint (pF), a0 | 14.71, 16091 | 16.18, 13572 | 13.25, 11506 |
| gr (uS), imax (uA) | 320, 51.8 | 349, 46.1 | 288, 52.4 |

## Model against transistors

`model_agreement` runs the block decks and the transistor loop of `error_a_res` (same frame, stimulus and 58 us, `set xtrtol=7`, reltol 3e-3, gear, 5 ns) on the extracted leaves, measured as `measure.post` does.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| \|G\| transistors / model (V/A) | 158681 / 158736 | 144368 / 144446 | 176238 / 176240 |
| phase of G transistors / model (deg) | −89.931 / −90.023 | −89.937 / −90.024 | −89.916 / −90.019 |
| loop error transistors / model | 0.3369 / 0.3114 % | 0.3313 / 0.2905 % | 0.3073 / 0.3003 % |
| VOUT at 3 f0 transistors / model (mV) | 12.2 / 9.5 | 9.4 / 6.8 | 15.3 / 13.2 |
| `gain_dev_pct` | 0.164 % | 0.161 % | 0.179 % |

Most of the loop error is the extracted bank's excess over its units, which both see. The deviation is mostly phase (the model lags by 0.09 to 0.10 deg), and the magnitudes agree within 0.06 %. The model underrates the 3 f0 content by 15 to 30 %. Which of the omitted effects sets the phase is not known.

## Planted faults

Both ran on a patched copy, with the present model on their parameter files.

- Remodulator tails halved (12 um) gave no clean catch. gr fell to 227 uS and imax to 27.4 uA, the transistor loop settled at 0.3688 % and every loop-error row passed. `model_agreement` failed only on the model's settle check (0.058 % between the last two chopper periods).
- `folding_cascodes_too_long` (both NMOS folding cascodes at 2 um) moved the model's f2 from 92.9 to 62.0 MHz and its loop error from 0.311 % to 0.320 % (deviation 0.149 %) when it was first planted, before the servo and the output compensation changed. On the present amplifier `charge_amp_loop` catches it with 31.9, 32.9 and 30.1 deg at tt, slow_cold and fast_hot (`signoff sim` of a patched copy).

## Loop error at 2 MHz

`model_2mhz` runs the model at full scale for 104 f0 periods in both ranges with a resistive and a capacitive DUT. Its worst case at each corner is given in the datasheet (Results) and meets the stretch row's 1 %. Range A is the worse range at tt and fast_hot, range B at slow_cold.

## Sweeps

`make model_sweep` writes `build/sweeps/model/loop_error.txt`, with the error of the worse DUT and the margin from the open plant's rotation (integrators held, DUT off).

| f0 | Range A, tt / slow_cold / fast_hot | Range B, tt / slow_cold / fast_hot |
|---|---|---|
| 200 kHz | 0.424 / 0.367 / 0.494 %, 50.6 / 50.8 / 49.9 deg | 0.377 / 0.338 / 0.431 %, 49.4 / 49.9 / 48.2 deg |
| 500 kHz | 0.308 / 0.284 / 0.333 %, 59.6 / 60.0 / 57.9 deg | 0.340 / 0.315 / 0.382 %, 56.3 / 57.7 / 53.4 deg |
| 1 MHz | 0.364 / 0.320 / 0.384 %, 74.1 / 74.7 / 70.8 deg | 0.369 / 0.369 / 0.390 %, 67.7 / 70.0 / 62.1 deg |
| 2 MHz | 0.546 / 0.468 / 0.612 %, 81.4 / 80.9 / 87.1 deg | 0.442 / 0.492 / 0.470 %, 86.7 / 90.0 / 77.9 deg |

Settling from reset to 0.1 % takes 95 to 100 us at 200 kHz and 32.5 to 39 us at 1 and 2 MHz. The worst margin, 48.2 deg (200 kHz, fast_hot, range B), compares with 49.6 deg from the transistors' open plant.

At 200 kHz the model gives 0.34 to 0.49 %, as the transistor sweep gives 0.36 to 0.50 % on the sampled servo (analog notes). The earlier servo's continuous path, which bypassed Cf there, had given about 1.55 % at fast_hot in both.

The in-band input noise estimate from the same block runs (range B, 1 MHz) is in the datasheet (Noise). It is above 2 pA/rtHz at tt and fast_hot. VREF03 alone contributes 1.4, 1.0 and 2.1 nV/rtHz of e_sense at tt, slow_cold and fast_hot.

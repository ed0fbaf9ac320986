# CI cost

Nearly all of the CI's CPU time goes into the whole-loop transients, at 3.8 to 6 CPU seconds per simulated µs at 1 MHz and 7 to 10 at 2 MHz. The step count is set by the switching edges, not by the run length. Every figure below comes from a `signoff sim` run of this branch on the extracted leaves (input pair, feedback bank, demodulator) with the other blocks as schematics, at most four runs at a time. No `.ci/run` and no whole `signoff run` was made for these notes.

| Run | Command or content |
|---|---|
| A | `signoff sim signoff/atalockin.toml error_a_cap error_a_res error_b_res error_b_cap --corner tt,slow_cold,fast_hot -j 4`, trtol 7 in every deck |
| B | the same for `function dc_leak startup supply_tone range_change`, trtol 7, `startup` to 150 µs |
| C | `signoff sim signoff/atalockin.toml zero_input --corner tt --samples 8 -j 3`, trtol 7 |
| D | a scratch copy of the configuration with trtol 1 decks: `range_change` and `dc_leak` at three corners, `error_a_cap` at tt, `zero_input` with 8 samples |
| E | `git clone` of commit a1918c3, then `make sim` (`function` at tt, trtol 1) |
| F | `dc_leak` with the step set to 0 A, tt and slow_cold, trtol 7 |
| G | `lockin_plant` at 200 kHz, 1 and 2 MHz and `lockin_sweep` at 2 MHz in range A, tt, both trtol settings (`benches/sweeps.toml` and its scratch copy) |
| H | `signoff sim signoff/demodulator.toml error_a_res --corner tt,slow_cold,fast_hot -j 2`, trtol 7 |
| I | `signoff sim signoff/atalockin.toml startup --corner tt,slow_cold,fast_hot -j 3`, the 144 µs deck: 77, 54 and 82 µs |

## Transient tolerance

Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, and `set xtrtol=7` before `tran` restores it. A deck takes it only where no figure moves by more than 0.01 % (loop error), 0.2 dB (supply tone), 0.02 mV (zero input), 1 deg (margin), one chopper period (times) or 1 % of the limit (range change). The trtol 1 figures are those of the README's last CI run, or of runs D and E where that table has too few digits. Trtol 7 cuts the CPU time of a run by 22 to 44 %, by about 30 % in most.

| Bench, figure | tt, trtol 1 / 7 | slow_cold | fast_hot | Trtol 7 |
|---|---|---|---|---|
| `function`, error_pct | 0.3431 (E) / 0.3626 | 0.424 / 0.4306 | 0.298 / 0.3190 | no |
| `function`, settle_us, margin | 38, 76.38 (E) / 38, 76.30 | 37, 79.4 / 37, 79.35 | 39, 74.8 / 39, 74.78 | |
| `error_a_res` | 0.336 / 0.3368 | 0.329 / 0.3313 | 0.306 / 0.3073 | yes |
| `error_a_cap` | 0.3461 (D) / 0.3320 | 0.328 / 0.3212 | 0.337 / 0.3208 | no |
| `error_b_res` | 0.390 / 0.3904 | 0.418 / 0.4213 | 0.316 / 0.3151 | yes |
| `error_a_res`, demodulator configuration (H) | 0.117 / 0.1176 | 0.119 / 0.1193 | 0.138 / 0.1377 | yes |
| `error_b_cap` | 0.325 / 0.3084 | 0.423 / 0.4095 | 0.300 / 0.3024 | no |
| `supply_tone`, dB | 40.7 / 40.61 | 40.6 / 40.70 | 40.3 / 40.27 | yes |
| `startup`, ready_us | 77 / 77 | 54 / 54 | 82 / 82 | yes |
| `range_change`, mV (D) | 1.309 / 1.262 | 15.092 / 15.075 | 3.820 / 3.874 | yes |
| `dc_leak`, new form (D) | 0.01624 / 0.01632 % | 0.0500 / 0.0484 % left | 0.00313 / 0.00304 % | yes |

Supply power read 1.0623 mW both ways. Both ranges of `function` move (range A 0.3225 to 0.3361 % at tt). The three benches that keep trtol 1 move by up to 0.021 %, with `function` higher and the capacitive error benches lower. We do not know which setting is nearer the true error, and a run with a tighter step would show it. `zero_input` (C and D) moved by at most 0.0026 mV in every sample:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| trtol 1, mV | 0.1039 | 0.0920 | 0.0676 | 0.1397 | 0.0824 | 0.0673 | 0.1586 | 0.0877 |
| trtol 7, mV | 0.1027 | 0.0923 | 0.0670 | 0.1376 | 0.0828 | 0.0672 | 0.1610 | 0.0851 |

In run G the open plant's rotation moved by 0.003 deg at 200 kHz (-38.633 to -38.636), 0.02 deg at 1 MHz (-11.73 to -11.75) and 0.04 deg at 2 MHz (17.18 to 17.14), so `lockin_plant` takes trtol 7. `lockin_sweep` keeps trtol 1, since its loop error moved from 0.589 to 0.566 % at 2 MHz. Neither was compared at slow_cold or fast_hot.

## dc_leak in one run

`dc_leak` acquires without DC current and reads the gain over the two chopper periods before 58 µs. It then steps 20 nA into the summing node without a reset and reads the gain again over the last two periods of a 130 µs run. At tt (0.012 % left) and fast_hot both parts pass the settle check. At slow_cold the 20 nA part does not (0.048 % left, steps of 0.0119 and 0.0099 % a period), so `dc_leak_slow_cold` stays open. The step takes about as long to settle as a reset did: tt passes from 122 µs only, and the geometric tail at slow_cold points to about 170 µs. Without the step (run F) the figure reads 0.0022 % at tt and 0.0012 % at slow_cold, which bounds what the settled loop's own drift adds.

## Trims

- `startup` ends at 144 µs, the last whole chopper period of the old 150 µs, so its figures are unchanged. Cut copies of run B's records pass at slow_cold from 136 µs (128 µs: 0.137 % left).
- The error benches keep 58 µs. Cut copies of run A's records at 50 µs pass the settle check (0.003 to 0.0075 % left), but the loop error rises by 0.004 to 0.029 %.
- `function` keeps 132 µs. Cut to 124 µs, range B at fast_hot passes with 0.016 % left of 0.02 %.
- `supply_tone` and `zero_input` have no settle check.

## CPU per run

CPU seconds of the analyses, from the decks' `rusage time` (`rusage totcputime` prints nothing in ngspice 45). Run A is taken from wall time, which was within 2 s of the CPU time in run B. The same deck can differ by more between runs: run H's slow_cold took 482 s against 257 s for the top level's. Estimates scale a measured run by the trtol ratio of `function` (1.48) or `error_a_cap` (1.35) at tt.

| Bench | µs | Trtol | tt | slow_cold | fast_hot | Sum | Source |
|---|---|---|---|---|---|---|---|
| `function` | 132 | 1 | 752 | 847 | 793 | 2392 | E, B scaled |
| `error_a_res` | 58 | 7 | 242 | 257 | 221 | 720 | A |
| `error_a_cap` | 58 | 1 | 329 | 373 | 351 | 1053 | D, A scaled |
| `error_b_res` | 58 | 7 | 246 | 281 | 245 | 772 | A |
| `error_b_cap` | 58 | 1 | 290 | 317 | 321 | 928 | A scaled |
| `supply_tone` | 74 | 7 | 269 | 326 | 308 | 903 | B |
| `zero_input`, 8 samples | 74 | 7 | 2421 | | | 2421 | C |
| `startup` | 144 | 7 | 563 | 616 | 580 | 1759 | I |
| `dc_leak` | 130 | 7 | 524 | 628 | 550 | 1702 | B |
| `range_change`, 2 MHz | 30 | 7 | 211 | 253 | 209 | 673 | B |
| `error_a_res`, demodulator configuration | 58 | 7 | 209 | 482 | 291 | 982 | H |
| Sum | | | | | | 14305 | 238 CPU-min |

With trtol 1 throughout, `dc_leak` in two parts (140 µs) and `startup` at 150 µs, the same table sums to about 306 CPU-minutes. The last CI run took 318, which leaves about 12 for everything else (small-signal benches, faults, drawing, extraction, DRC, LVS, unit tests). The whole `.ci/run` should now take about 250 CPU-minutes, and about 258 with the model bench and the OpenROAD flow. That misses the aim of 200 by about 58, and on two cores it would need at least 125 minutes, above the CI stop at 120. The rest must come from these items:

- trtol 7 in `function`, `error_a_cap` and `error_b_cap`: about 21 CPU-minutes, with their loop errors moved by up to 0.021 %
- error benches of 50 µs (15 runs): about 10, with loop errors up to 0.029 % higher
- `zero_input` (40) and `startup` (30), the largest items left, which no settle check lets us cut
- fewer time points at the switching edges, which set the step count of every run

## Fresh clone

`make sim` on a fresh clone (run E) drew the three leaves, built the generator and ran `function` at tt: 0.34312 %, 38 µs, 1.0623 mW and 76.379 deg. It took 765 s of wall time and 759 s of user time. The simulation targets depend on the GDS files, which a pattern rule draws from `layout/` with the Makefile's `KLAYOUT_PATH`.

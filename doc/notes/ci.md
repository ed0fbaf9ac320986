# CI cost

Nearly all of the CI's CPU time goes into the whole-loop transients. The step count is set by the switching edges and the 5 ns largest step, not by the run length: about 430 accepted points per simulated µs at 1 MHz, half of them in the 20 ns after each of the eight LO edges of a period. Each Newton iteration costs about 3.6 ms in the device models (411 PSP MOS devices and 95 `r3_cmc` resistors in the extracted loop) and, with the default solver, another 1.1 ms to factor and solve.

| Run | Command or content |
|---|---|
| A | `signoff sim signoff/atalockin.toml error_a_cap error_a_res error_b_res error_b_cap --corner tt,slow_cold,fast_hot -j 4`, trtol 7 in every deck |
| B | the same for `function dc_leak startup supply_tone range_change`, trtol 7, `startup` to 150 µs |
| C | `zero_input` at tt with 8 samples, trtol 7 |
| D | scratch copies of the trtol 1 decks: `range_change` and `dc_leak` at three corners, `error_a_cap` at tt, `zero_input` with 8 samples |
| E | `git clone`, then `make sim` (`function` at tt, trtol 1) |
| F | `dc_leak` with the step set to 0 A, tt and slow_cold |
| G | `lockin_plant` at 200 kHz, 1 and 2 MHz and `lockin_sweep` at 2 MHz, range A, tt, both trtol settings |
| K | the deck of `error_a_res` at tt from a `signoff sim` run folder, run by hand with `.option klu` and with a 10 ns largest step (`rusage all`) |
| L | `.ci/run` on a clean clone of the KLU commit, empty HOME, pinned to two cores (`taskset -c 0,1`), so that `signoff` ran two jobs at a time |
| M | the same, on all eight cores, stopped after 17 whole-loop runs to start L |
| N1, N2 | `.ci/run` on clean clones with the sampled DC servo, empty HOME, all eight cores, nothing else running |
| N4, N5 | `.ci/run` on clean clones with the charge amplifier's output compensation, empty HOME, all eight cores; N5 also with the servo loop deck's KLU retry and nothing else running |

Runs A to G were made on an earlier machine, and K to M on this one, which is slower: the same `function` deck at tt with the default solver took 759 s in E and 1153 s here beside L.

## Transient tolerance

Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, and `set xtrtol=7` before `tran` restores it. A deck takes it only where no figure moves by more than 0.01 % (loop error), 0.2 dB (supply tone), 0.02 mV (zero input), 1 deg (margin), one chopper period (times) or 1 % of the limit (range change). Trtol 7 cuts the CPU time of a run by 22 to 44 %, by about 30 % in most.

| Bench, figure | tt, trtol 1 / 7 | slow_cold | fast_hot | Trtol 7 |
|---|---|---|---|---|
| `function`, error_pct | 0.3431 (E) / 0.3626 | 0.424 / 0.4306 | 0.298 / 0.3190 | no |
| `function`, settle_us, margin | 38, 76.38 (E) / 38, 76.30 | 37, 79.4 / 37, 79.35 | 39, 74.8 / 39, 74.78 | |
| `error_a_res` | 0.336 / 0.3368 | 0.329 / 0.3313 | 0.306 / 0.3073 | yes |
| `error_a_cap` | 0.3461 (D) / 0.3320 | 0.328 / 0.3212 | 0.337 / 0.3208 | no |
| `error_b_res` | 0.390 / 0.3904 | 0.418 / 0.4213 | 0.316 / 0.3151 | yes |
| `error_a_res`, demodulator configuration | 0.117 / 0.1176 | 0.119 / 0.1193 | 0.138 / 0.1377 | yes |
| `error_b_cap` | 0.325 / 0.3084 | 0.423 / 0.4095 | 0.300 / 0.3024 | no |
| `supply_tone`, dB | 40.7 / 40.61 | 40.6 / 40.70 | 40.3 / 40.27 | yes |
| `startup`, ready_us | 77 / 77 | 54 / 54 | 82 / 82 | yes |
| `range_change`, mV (D) | 1.309 / 1.262 | 15.092 / 15.075 | 3.820 / 3.874 | yes |
| `dc_leak`, new form (D) | 0.01624 / 0.01632 % | 0.0500 / 0.0484 % left | 0.00313 / 0.00304 % | yes |

Supply power read 1.0623 mW both ways. The three benches that keep trtol 1 move by up to 0.021 %, `function` up and the capacitive error benches down; which setting is nearer the true error is not known. `zero_input` (C, D) moved by at most 0.0026 mV in each of its 8 samples (0.067 to 0.161 mV). In G the open plant's rotation moved by 0.003 to 0.04 deg, so `lockin_plant` takes trtol 7; `lockin_sweep` keeps trtol 1 (loop error 0.589 to 0.566 % at 2 MHz).

## Solver

The whole-loop frame sets `.option klu`. KLU solves the same matrix as Sparse 1.3, and in K it gave `error_a_res` 0.336859 % against 0.336845 % with Sparse; `function` at tt gave 0.34312 %, 38 µs, 1.0623 mW and 76.379 deg, as in E. Factor and solve fell from 1.13 to 0.29 ms per iteration, about 15 % of a run. A 10 ns largest step (K) gave 19 % fewer points but moved `error_a_res` to 0.3690 %, so the 5 ns step stays.

## dc_leak in one run

`dc_leak` acquires without DC current, reads the gain over the two chopper periods before 58 µs, steps 20 nA into the summing node without a reset and reads the gain again over the last two periods of a 130 µs run. At tt and fast_hot both parts pass the settle check; at slow_cold the 20 nA part does not (0.048 % left in L, 0.051 % in N1 with the sampled servo), so `dc_leak_slow_cold` stays open. N1 gave 0.029 % at tt and 0.0032 % at fast_hot. Without the step (F) the figure reads 0.0022 % at tt and 0.0012 % at slow_cold.

## Trims

- The error benches keep 58 us: cut copies at 50 us pass the settle check, but the loop error rises by up to 0.029 %.
- `function` grew from 132 to 180 us and `startup` from 144 to 240 us with the sampled DC servo, whose DC tail after a large excursion failed both settle checks (DC servo notes).
- `zero_input` has no settle check, and its records do not support one: over single chopper periods its f0 output still moves from 0.23 to 0.05 mV (sample 1, L) between 34 and 74 us.

## CPU per bench and corner

Analysis seconds from the decks' `rusage time` in run N1 (the first `.ci/run` on a clean clone with the sampled servo, all eight cores), trtol as in the table above, KLU throughout. The figures for run L, on the earlier servo and two cores, follow in brackets where the deck is the same length.

| Bench | us | tt | slow_cold | fast_hot | Sum |
|---|---|---|---|---|---|
| `function` | 180 | 1598 | 1586 | 1697 | 4881 |
| `error_a_res` | 58 | 306 (281) | 303 (274) | 332 (287) | 942 |
| `error_a_cap` | 58 | 484 (383) | 486 (387) | 518 (399) | 1488 |
| `error_b_res` | 58 | 347 (273) | 362 (247) | 358 (265) | 1067 |
| `error_b_cap` | 58 | 530 (370) | 567 (353) | 574 (412) | 1671 |
| `supply_tone` | 74 | 436 (356) | 440 (312) | 440 (319) | 1317 |
| `startup` | 240 | 1281 | 1264 | 1331 | 3876 |
| `dc_leak` | 130 | 679 (716) | 674 (679) | 708 (697) | 2060 |
| `range_change`, 2 MHz | 30 | 299 (269) | 303 (261) | 330 (241) | 932 |
| `zero_input`, 8 samples, 409 to 429 s each | 74 | 3352 (3071) | | | 3352 |
| `error_a_res`, demodulator configuration | 58 | 307 (241) | 300 (239) | 318 (252) | 925 |
| Sum | | | | | 22511 (375 CPU-min) |

The sampled servo's bootstrapped switches, their timing gates and the replica add devices and edges to every whole-loop run, so the same decks take 10 to 40 % longer than in L, and `function` and `startup` are longer runs as well.

## Whole CI runs

| Run | Cores | Wall | User | What ran |
|---|---|---|---|---|
| last CI before the CI-cost changes, earlier machine | 8 | 50 min | 318 CPU-min | trtol 1 in every deck, `dc_leak` in two runs, no model or flow benches |
| L, this machine, earlier servo | 2 | 2 h 47 min | 318 CPU-min (19,100 s) | everything above, with `model_agreement`, `model_2mhz` and `clockgen_flow` |
| N1, sampled servo | 8 | 1 h 03 min | 430 CPU-min (25,779 s) | the same benches with `sampler`, `servo_band`, `servo_feedthrough` and the longer `function` and `startup` |
| N2 | 8 | stopped after 58 min | | N1 with a nodeset of VOUT, VOCM and IIN in the frame; atalockin FAIL, because `error_b_res` and `range_change` at slow_cold stopped with ngspice's timestep too small, so the nodeset was taken out again |
| N3, the frame of N1 with the demodulator's tt row in `signoff/pending` | 8 | 1 h 08 min | 457 CPU-min (27,447 s) | as N1; `.ci/run` exit 0, demodulator SIGNOFF OPEN, the other three PASS; a `signoff run` of the demodulator beside it for part of the time |
| N4, charge amplifier with output compensation | 8 | 1 h 13 min | 478 CPU-min (28,709 s) | as N1; atalockin FAIL, `servo_band` lost an operating point at slow_cold (DC servo notes); scratch runs beside it for part of the time |
| N5, with the servo loop deck's KLU retry | 8 | 1 h 14 min | 489 CPU-min (29,357 s) | as N1; `.ci/run` exit 0, all four SIGNOFF PASS |

L ended with all four configurations at SIGNOFF PASS and `.ci/run` at exit 0. N1 ended at exit 2 (the committed state then lists the failing row in `signoff/pending`), because the demodulator configuration's `error_a_res` at tt fell to ngspice's transient fallback at the operating point and did not settle (DC servo notes); the other three configurations passed. The output compensation adds no work: `error_a_res` at tt, run by hand on an idle machine from N4's deck with and without the branch, took 28,930 and 28,927 transient points and 96,655 and 96,654 iterations (341 and 345 s). The same deck took 306 s in N1 and 405 s in N5, so the machine's speed under eight jobs moves the CPU time by a third. Every run misses the aim of 200 CPU-minutes. Against E the same deck ran 1.52 times slower here, and with eight jobs at once the same runs took 1.2 to 1.5 times the CPU of two (M against L).

Where more time could come from, with what each would cost:

- trtol 7 in `function`, `error_a_cap` and `error_b_cap`: loop errors moved by up to 0.021 %, twice what the comparison allows
- a 10 ns largest step: about a fifth of every whole-loop run, with `error_a_res` moved by 0.032 %
- error benches of 50 us: loop errors up to 0.029 % higher
- a faster DC tail in the servo, which would let `function` and `startup` return to 132 and 144 us (about 48 CPU-minutes), at the cost of margin at 200 kHz
- fewer devices in the loop, since the cost per iteration is the PSP and `r3_cmc` models

## Fresh clone

`make sim` on a fresh clone (E) drew the three leaves, built the generator and ran `function` at tt: 0.34312 %, 38 µs, 1.0623 mW and 76.379 deg, in 765 s of wall time. The simulation targets depend on the GDS files, which a pattern rule draws from `layout/`.

The decks link the generator with `ln -sf $ROOT/build/clockgen/clockgen.vvp` in a `.control` line, which ngspice reads in lower case. In a clone whose path holds capitals every whole-loop run therefore stops with "build/clockgen/clockgen.vvp is missing" (seen in a first try of run N4 in a folder named `N4`). Clone into a lower-case path.

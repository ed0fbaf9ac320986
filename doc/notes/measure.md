# Bench measurements

Every transient bench writes its waveforms with `wrdata` into its run folder, and `measure.post` turns them into figures. The library (`measure/lockin.py`) reads the files, integrates on the simulator's own non-uniform time grid and fails loudly on anything it cannot use.

## Phasors

A phasor is the peak complex amplitude X of x(t) = Re(X exp(j2πft)). We integrate x(t) exp(−j2πft) over a window of whole periods with x taken as linear between time points, and the exponential integrated exactly on each segment. Time zero is the start of the transient, so the phases of all signals in one file can be compared directly.

Linear interpolation alone loses about (ωh)²/12 of a tone for a step h, which is 0.13 % at 50 points per period and larger than the settle limit. The same integral is therefore taken of a unit cosine and sine sampled at the same time points, and X is solved for so that a pure tone comes out exact on any grid. Other tones still leak slightly through the interpolation. Where a weak tone sits next to a strong one (the supply tone next to the signal at f0), both are fitted jointly, together with a DC level and a ramp. Without the ramp term, 10 mV of drift over two chopper periods read as 0.19 mV at 1.025 MHz, more than the 0.16 mV that 36 dB allows.

A DC level that drifts during a window leaks into the tone: a ramp of slope a over whole periods reads as 2a/ω, which is 0.1 % of full scale for 5 mV per chopper period. The output of the lock-in loop drifts that much while the DC servo settles after the release of `hold`. The loop error, the settle checks, the settling and ready times and the zero-input output therefore use a detrended phasor, which fits the tone and a ramp about the window centre together. The equations are the raw integral above and the first moment of the samples about the centre, each matched against those of a unit cosine, sine and ramp on the same samples.

Windows lie on a grid of whole chopper periods counted from the release of reset. A window that is not a whole number of periods, or that does not fit inside the data, is an error.

## Figures

| Bench | Files | Figure | Definition |
|---|---|---|---|
| `function` | `function.dat`, range A up to `--restart`, range B after it | `error_pct` | Loop error, worse of both ranges |
| | | `settle_us` | Settling time, worse of both ranges |
| | | `supply_mw` | Mean of −i(vsupply)·v(vdd), range A, last 2 chopper periods |
| `error` | `error.dat` | `error_pct` | Loop error |
| `supply_tone` | `supply_tone.dat` | `rejection_db` | 20 log10 of the tone at v(vdd) over the same frequency at v(vout), over the last `--window` (40 µs in the configuration) |
| `zero_input` | `zero_input.dat` | `out_f0_mv` | Magnitude of v(vout) at f0 over the last 4 chopper periods |
| `startup` | `startup.dat` | `ready_us` | Ready time after the supply ramp starts |
| `dc_leak` | `dc_leak.dat`, no DC up to `--restart`, 20 nA after it | `gain_shift_pct` | \|G20/G0 − 1\| · 100, with G = Vout/Iin |
| `function` | as above | `lockin_margin_deg` | 90° less the rotation of the acquisition, worse of both ranges |
| `range_change` | `range_change.dat` | `dc_error_mv`, `dc_step_mv` | \|VOUT − VOCM\| after the change, and its change |
| `lockin_sweep` | `error.dat` | `error_pct`, `settle_us`, `lockin_margin_deg` | as for `error` and `function`, at the swept f0 and range |
| `lockin_plant` | `plant.dat` | `rotation_deg`, `lockin_margin_deg` | atan2(Q, I) of the demodulated currents of the open plant, and 90° less its magnitude |

The loop error is |Vout · jωCf / Iin − 1| · 100 over the last 2 chopper periods. Iin is the phasor of i(vsense), the current leaving IIN into the DUT, and the ideal charge amplifier gives Vout = Iin/(jωCf). Cf is measured in the same file from the standalone MIM instance as −I(vcfm) / (jωV(cfm)), because the ngspice branch current of `vcfm` flows into its positive node from the capacitor. Range B has its own 16-unit instance on `vcfmb` (`--bank cfmb` for `error`).

`function` and `dc_leak` run both of their cases in one transient, because the clock generator in `d_cosim` is not restarted between analyses. A second reset at `--restart` starts the second case, and the script cuts the file there and counts the second part's time from the restart.

The settling time runs from the release of reset to the end of the first sliding window after which every window's Vout phasor stays within 0.1 % of the final phasor. Windows are one chopper period long and step by one f0 period. The final phasor is that of the last whole chopper period. The ready time uses the same windows counted from the ramp start, but compares magnitudes and allows 1 %. A settling or ready time within two chopper periods of the end of the record is refused with "not settled", because the record cannot show that the output stays there.

Before `error`, `function`, `dc_leak` and `lockin_sweep` report anything, the settle check takes the Vout phasors of the last three chopper periods. Their two steps d1 and d2 are treated as a geometric tail of ratio r = |d2|/|d1|, whose remainder after the last period is at most |d2| r/(1 − r). The check fails when that remainder exceeds 0.02 % of the last phasor, or when the steps grow. Steps below a tenth of the limit are taken as the ripple floor of a settled run. The slow tail that the first check passed (88 us time constant, 0.2 % from its end, 0.018 % between the last two periods) now reads 0.21 % and fails. `startup` runs the same check at 0.1 % before it reports a ready time. No check is applied to `zero_input` and `supply_tone`, whose output at the measured frequency is small and set by mismatch or coupling.

## Lock-in loop margin

The lock-in loop is a first-order loop in the complex envelope. With a loop gain w_c exp(−jθ)/s the error of the output phasor decays as exp(−s t) with s = w_c exp(−jθ), so it turns as it decays, and a plant that lags gives a positive θ. The margin is 90° − |θ|. We take θ and w_c from the acquisition after `hold` in each range of `function`. The sliding phasors after the end of `hold` (16 f0 periods after release) whose deviation from the final phasor lies between 0.2 % and 5 % are fitted with a straight line in log magnitude and in unwrapped phase. The band must hold at least three consecutive windows. `function` prints the worse margin of both ranges as `lockin_margin_deg` and the crossover of each range as a diagnostic. A window of one chopper period does not fully separate a fast envelope from its image at −f0, which biases θ by a few degrees when the crossover is a tenth of f0 or more.

The open plant gives the same angle directly at any f0. `lockin_plant` leaves the integrators out, drives the I remodulator with a fixed 30 mV and the Q remodulator with none, and ends the demodulator outputs in sources at VCM. The script takes the mean differential current of each demodulator over the last two chopper periods, and the rotation is atan2(Q, I), positive where the plant lags. This is the only way to read the margin at 200 kHz, where one chopper period (40 µs) is longer than the whole acquisition.

## Range change

`range_change` runs at 2 MHz in range A and raises RANGE at 13 us without a reset, which restarts `hold`. The script reads the mean of VOUT − VOCM over the last whole chopper period before the change and over the last two chopper periods of the run, and refuses a window that starts before `hold` can have ended (the change plus 17 f0 periods). `dc_error_mv` is the level after the change and `dc_step_mv` its change.

## Sweeps

`lockin_sweep` runs one range from reset at the f0 and range that `signoff sim --at f0=...,range_first=...` sets, and the script takes both from `SIGNOFF_F0` and `SIGNOFF_RANGE_FIRST`, with the chopper period at 8/f0. It prints the loop error, the settling time and the lock-in margin.

Lines that start with `#` are diagnostics (per-range error, phase, gain, Cf, drift). They contain no `=` so they cannot be read as figures.

## Command lines

`signoff` runs each script from the project root with `SIGNOFF_DIR` set to the run folder. The defaults are f0 = 1 MHz, a chopper period of 8 µs, release at 2 µs, a tone at 1.025 MHz, an 80 µs tone window and a ramp start at 0. The configuration sets `--restart 66e-6` for `function` and `dc_leak`, `--window 40e-6` for `supply_tone` and `--bank cfmb` for the range-B error benches.

```
python3 -m measure.post function
python3 -m measure.post error
python3 -m measure.post supply_tone
python3 -m measure.post zero_input
python3 -m measure.post startup
python3 -m measure.post dc_leak
```

Options `--f0`, `--chop-period`, `--release`, `--tone`, `--window`, `--ramp-start`, `--restart`, `--change`, `--hold`, `--bank`, `--sweep-f0` and `--sweep-range` change these values, and `--dir` names the run folder in place of `SIGNOFF_DIR`. With neither, the script fails.

## Deck requirements

- Write the files with `set wr_singlescale`, `set wr_vecnames` and `wrdata FILE.dat v(vout) i(vsense) ...`. The reader takes columns by name in any order, and accepts `vsense#branch` for `i(vsense)`.
- Set `option numdgt=12`. The default of 9 significant digits gives a time resolution of 1 ps at 150 µs, so closely spaced points near clock edges can round to the same time. Such points are accepted, but a time that goes backwards is an error.
- Keep the maximum time step at or below 5 ns (200 points per f0 period). The tests cover grids of 40 to 200 points per period.
- End the run at the release plus a whole number of chopper periods, since data after the last whole period is not used.

## Failures

A missing or empty file, a row with the wrong number of fields or a field that is not a number, a missing column, NaN or infinity, time running backwards, a window that does not fit and a failed settle check all raise `MeasureError`. `measure.post` prints the message on stderr and exits with 1, and prints no figure for that bench.

## What was run

`python3 -m pytest tests/test_measure.py` covers known tones on random grids (amplitude, phase, sine against cosine, sign), the loop error of an exact charge amplifier and of one with halved gain, ±90° phase and flipped sign, settle checks on both sides of 0.02 %, settling and ready times of exponential approaches with known time constants, the rejection of a known tone ratio, the worst-of helper in both orders, detrended phasors of tones on a ramp (exact where the plain phasor is off by more than 0.05 %), a start-up that has not settled, the 88 us tail and a growing output that the settle check must refuse, a settling time too near the end of the record, the rotation and crossover of known acquisitions (turning either way), a weak tone on a ramp beside a strong one, the range-change levels in both orders, SPICE numbers, the swept f0 and range of `lockin_sweep`, bad files, and `measure.post` on the generated cases in `tests/cases` (regenerated by `tests/cases/make_cases.py`).

One scratch ngspice deck was also run through `measure.post error`. It contains an ideal charge amplifier (a current-controlled current source into 1 pF) with a 1 MΩ leak, not the schematic. The script reported 15.72 % at 9.04°, which equals 1/|1 + jωRC| and atan(1/ωRC) for that leak, so the sign conventions of i(vsense) and i(vcfm) hold for files written by ngspice.

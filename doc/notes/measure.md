# Bench measurements

Every transient bench writes its waveforms with `wrdata` into its run folder, and `measure.post` turns them into figures. The library (`measure/lockin.py`) reads the files, integrates on the simulator's own non-uniform time grid and fails loudly on anything it cannot use.

## Phasors

A phasor is the peak complex amplitude X of x(t) = Re(X exp(j2πft)). We integrate x(t) exp(−j2πft) over a window of whole periods with x linear between time points and the exponential integrated exactly on each segment. Time zero is the start of the transient, so the phases of all signals in one file can be compared directly.

Linear interpolation alone loses about (ωh)²/12 of a tone for a step h, 0.13 % at 50 points per period. The same integral is therefore taken of a unit cosine and sine on the same time points, and X is solved for, so a pure tone comes out exact on any grid. A DC level that drifts during a window leaks into the tone (a ramp of slope a reads as 2a/ω), so the loop error, the settle checks, the settling and ready times and the zero-input output use a detrended phasor that fits the tone and a ramp together. Where a weak tone sits next to a strong one (the supply tone beside f0), both are fitted jointly with a DC level and a ramp.

Windows lie on a grid of whole chopper periods counted from the release of reset. A window that is not a whole number of periods, or does not fit inside the data, is an error.

## Figures

| Bench | Figure | Definition |
|---|---|---|
| `function` | `error_pct` | loop error, worse of both ranges (range B after the second reset at `--restart`) |
| | `settle_us` | settling time to 0.1 %, worse of both ranges |
| | `supply_mw` | mean of −i(vsupply)·v(vdd), range A, last 2 chopper periods |
| | `lockin_margin_deg` | 90° less the rotation of the acquisition, worse of both ranges |
| `error` | `error_pct` | loop error |
| `supply_tone` | `rejection_db` | the tone at v(vdd) over the same frequency at v(vout), in dB, over the last `--window` |
| `zero_input` | `out_f0_mv` | magnitude of v(vout) at f0 over the last 4 chopper periods |
| `startup` | `ready_us` | ready time after the supply ramp starts |
| `dc_leak` | `gain_shift_pct` | \|G20/G0 − 1\| · 100, G0 over the two chopper periods before the 20 nA step at `--leak`, G20 over the last two |
| `range_change` | `dc_error_mv`, `dc_step_mv` | \|VOUT − VOCM\| after the change, and its change |
| `lockin_sweep` | `error_pct`, `settle_us`, `lockin_margin_deg` | as above, at the swept f0 and range |
| `lockin_plant` | `rotation_deg`, `lockin_margin_deg` | atan2(Q, I) of the demodulated currents of the open plant, and 90° less its magnitude |

The loop error is |Vout · jωCf / Iin − 1| · 100 over the last 2 chopper periods. Iin is the phasor of i(vsense), the current leaving IIN into the DUT. Cf is measured in the same file from the standalone MIM units as −I(vcfm) / (jωV(cfm)), because the branch current of `vcfm` flows into its positive node. Range B has its own 16-unit instance on `vcfmb` (`--bank cfmb`).

`function` runs both ranges in one transient, because the clock generator in `d_cosim` is not restarted between analyses. A second reset at `--restart` starts range B, and the script counts that part's time from the restart.

The settling time runs from the release of reset to the end of the first sliding window after which every window's phasor stays within 0.1 % of the final one. Windows are one chopper period long and step by one f0 period. The ready time uses the same windows from the ramp start, compares magnitudes and allows 1 %. A time within two chopper periods of the end of the record is refused.

Before a loop-error figure is reported, the settle check takes the phasors of the last three chopper periods, treats their two steps as a geometric tail and fails when the remainder exceeds 0.02 % of the last phasor, or when the steps grow. Steps below a tenth of the limit are taken as the ripple floor. `startup` runs the same check at 0.1 %. `zero_input` and `supply_tone` have none, because their output at the measured frequency is small and set by mismatch or coupling.

## Lock-in loop margin

The lock-in loop is first order in the complex envelope. With a loop gain w_c exp(−jθ)/s the error of the output phasor decays as exp(−s t) with s = w_c exp(−jθ), so it turns as it decays, and a plant that lags gives a positive θ. The margin is 90° − |θ|. θ and w_c are fitted to the sliding phasors after `hold` whose deviation from the final phasor lies between 0.2 % and 5 %, at least three consecutive windows. A window of one chopper period does not fully separate a fast envelope from its image at −f0, which biases θ by a few degrees when the crossover is a tenth of f0 or more.

`lockin_plant` gives the same angle directly at any f0, with the integrators left out, the I remodulator driven with a fixed 30 mV and the demodulator outputs ended in sources at VCM. This is the only way to read the margin at 200 kHz, where one chopper period is longer than the whole acquisition.

## Command lines

`signoff` runs each script from the project root with `SIGNOFF_DIR` set to the run folder, for example `python3 -m measure.post error`. The defaults are f0 = 1 MHz, a chopper period of 8 µs, release at 2 µs, a tone at 1.025 MHz and an 80 µs tone window. The configuration sets `--restart 66e-6` for `function`, `--leak 58e-6` for `dc_leak`, `--window 40e-6` for `supply_tone` and `--bank cfmb` for the range-B error benches. `lockin_sweep` takes f0 and range from `SIGNOFF_F0` and `SIGNOFF_RANGE_FIRST`. Lines that start with `#` are diagnostics and contain no `=`.

## Deck requirements

- Write the files with `set wr_singlescale`, `set wr_vecnames` and `wrdata FILE.dat v(vout) i(vsense) ...`. Columns are taken by name in any order.
- Set `option numdgt=12`. The default of 9 digits gives 1 ps of time resolution at 150 µs.
- Keep the time step at or below 5 ns. The tests cover grids of 40 to 200 points per period.
- End the run at the release plus a whole number of chopper periods.

## Failures

A missing or empty file, a row with the wrong number of fields or a field that is not a number, a missing column, NaN or infinity, time running backwards, a window that does not fit and a failed settle check all raise `MeasureError`. `measure.post` then prints the message on stderr, exits with 1 and prints no figure.

## What was run

`python3 -m pytest tests` covers known tones on random grids (amplitude, phase, sine against cosine, sign), the loop error of an exact charge amplifier and of one with halved gain, ±90° phase and a flipped sign, settle checks on both sides of 0.02 %, settling and ready times of exponential approaches, tone rejection, the worst-of helper in both orders, tones on a ramp, slow tails and growing outputs that the settle check must refuse, the rotation and crossover of known acquisitions turning either way, the range-change levels in both orders, bad files, and `measure.post` on the generated cases in `tests/cases` (made by `tests/cases/make_cases.py`).

A scratch deck with an ideal charge amplifier (a current-controlled current source into 1 pF with a 1 Mohm leak) read 15.72 % at 9.04° through `measure.post error`, which equals 1/|1 + jωRC| and atan(1/ωRC), so the sign conventions of i(vsense) and i(vcfm) hold for files written by ngspice.

# Bench measurements

Every transient bench writes its waveforms with `wrdata` into its run folder, and `measure.post` turns them into figures. The library (`measure/lockin.py`) integrates on the simulator's own time grid.

## Phasors

A phasor is the peak complex amplitude X of x(t) = Re(X exp(j2πft)), with time zero at the start of the transient. We integrate x(t) exp(−j2πft) over whole periods with x linear between time points. Because linear interpolation alone loses about (ωh)²/12 of a tone, the same integral is taken of a unit cosine and sine on the same points and X is solved for, so a pure tone comes out exact on any grid. A drifting DC level leaks into the tone (a ramp of slope a reads as 2a/ω), so the loop error, the settle checks, the settling and ready times and the zero-input output fit the tone and a ramp together. A weak tone next to a strong one (the supply tone beside f0) is fitted jointly with it, a DC level and a ramp.

Windows lie on a grid of whole chopper periods counted from the release of reset.

## Figures

| Bench | Figure | Definition |
|---|---|---|
| `function` | `error_pct` | loop error, worse of both ranges (range B after the second reset at `--restart`) |
| | `settle_us` | settling time to 0.1 %, worse of both ranges |
| | `supply_mw` | mean of −i(vsupply)·v(vdd), range A, last 2 chopper periods |
| | `lockin_margin_deg` | 90° less the rotation of the acquisition, worse of both ranges |
| `supply_tone` | `rejection_db` | the tone at v(vdd) over the same frequency at v(vout), in dB, over the last `--window` |
| `zero_input` | `out_f0_mv` | magnitude of v(vout) at f0 over the last 4 chopper periods |
| `startup` | `ready_us` | ready time after the supply ramp starts |
| `dc_leak` | `gain_shift_pct` | \|G20/G0 − 1\| · 100, G0 over the two chopper periods before the 20 nA step at `--leak`, G20 over the last two |
| `range_change` | `dc_error_mv`, `dc_step_mv` | \|VOUT − VOCM\| after the change, and its change |
| `lockin_plant` | `rotation_deg`, `lockin_margin_deg` | atan2(Q, I) of the demodulated currents of the open plant, and 90° less its magnitude |

The loop error is |Vout · jωCf / Iin − 1| · 100 over the last 2 chopper periods, with Iin the phasor of i(vsense), the current leaving IIN into the DUT. Cf is measured in the same file from the standalone MIM units as −I(vcfm) / (jωV(cfm)), because the branch current of `vcfm` flows into its positive node. Range B has its own 16-unit instance on `vcfmb` (`--bank cfmb`).

`function` runs both ranges in one transient, because the generator in `d_cosim` is not restarted between analyses. A second reset at `--restart` starts range B.

The settling time runs from the release of reset to the end of the first window after which every phasor stays within 0.1 % of the final one, with windows of one chopper period stepped by one f0 period. The ready time uses the same windows from the ramp start and allows 1 % in magnitude. A time within two chopper periods of the end of the record is refused.

Before a loop error is reported, the settle check treats the two steps between the phasors of the last three chopper periods as a geometric tail. It fails when the remainder exceeds 0.02 % of the last phasor or when the steps grow, and steps below a tenth of the limit count as the ripple floor. `startup` runs the same check at 0.1 %. `zero_input` and `supply_tone` have none, because their output at the measured frequency is small and set by mismatch or coupling.

## Lock-in loop margin

The lock-in loop is first order in the complex envelope. With a loop gain w_c exp(−jθ)/s the output phasor's error decays as exp(−s t) with s = w_c exp(−jθ), so it turns as it decays, and the margin is 90° − |θ|. θ and w_c are fitted to at least three consecutive sliding phasors after `hold` whose deviation from the final phasor lies between 0.2 % and 5 %. A window of one chopper period does not fully separate a fast envelope from its image at −f0, which biases θ by a few degrees when the crossover is a tenth of f0 or more.

`lockin_plant` reads the same angle directly on the open plant (integrators left out, I remodulator driven with a fixed 30 mV, demodulator outputs ended at VCM). It is the only way to read the margin at 200 kHz, where one chopper period is longer than the whole acquisition.

## Running

`signoff` runs each script from the project root with `SIGNOFF_DIR` set to the run folder (`python3 -m measure.post error`). The defaults are f0 = 1 MHz, a chopper period of 8 µs, release at 2 µs, a tone at 1.025 MHz and an 80 µs tone window. The configuration sets `--restart 90e-6` for `function`, `--leak 58e-6` for `dc_leak`, `--window 40e-6` for `supply_tone` and `--bank cfmb` for the range-B error benches. `lockin_sweep` takes f0 and range from `SIGNOFF_F0` and `SIGNOFF_RANGE_FIRST`. Lines that start with `#` are diagnostics and contain no `=`.

A deck must:

- write its files with `set wr_singlescale`, `set wr_vecnames` and `wrdata FILE.dat v(vout) i(vsense) ...` (columns are taken by name),
- set `option numdgt=12`, because the default 9 digits give only 1 ps of time resolution at 150 µs,
- keep the time step at or below 5 ns (the tests cover 40 to 200 points per period),
- end at the release plus a whole number of chopper periods.

Unusable input (a missing file or column, a malformed row, NaN, time running backwards, a window that does not fit) and a failed settle check raise `MeasureError`, and `measure.post` then exits with 1 and prints no figure.

## Tests

`python3 -m pytest tests` covers every figure on known signals and random grids, the settle check on both sides of its limit, bad files, and `measure.post` on the generated cases in `tests/cases`.

The sign conventions of i(vsense) and i(vcfm) were confirmed on files written by ngspice: an ideal charge amplifier with a 1 Mohm leak on 1 pF (scratch deck) read 15.72 % at 9.04°, which is 1/|1 + jωRC| and atan(1/ωRC).

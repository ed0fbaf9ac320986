import argparse
import math
import os
import sys
from pathlib import Path

from measure import lockin
from measure.lockin import MeasureError


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def note(text):
    print("# " + text.replace("=", " "))


# BENCHES

def segment(signals, start, stop):
    """The samples in [start, stop], with time counted from start."""
    time = signals["time"]
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if keep.sum() < 2:
        raise MeasureError(f"no samples between {start * 1e6:g} and {stop * 1e6:g} us")
    part = {name: values[keep] for name, values in signals.items()}
    part["time"] = part["time"] - start
    return part


def split_at_restart(signals, options, bench):
    """The two cases of one run, cut at the second reset, each timed from its own reset."""
    if options.restart is None:
        raise MeasureError(f"{bench} needs --restart, the time of the second reset")
    end = signals["time"][-1]
    if not 0 < options.restart < end:
        raise MeasureError(f"restart {options.restart * 1e6:g} us lies outside the run")
    return segment(signals, 0.0, options.restart), segment(signals, options.restart, end)


def measure_range(signals, options, label, bank="cfm"):
    drive, branch = f"v({bank})", f"i(v{bank})"
    time = signals["time"]
    f0, chop = options.f0, options.chop_period

    remaining = lockin.settle_check(time, signals["v(vout)"], f0, chop, options.release)
    start, stop = lockin.last_periods(time, chop, options.release, 2)
    vout = lockin.detrended_phasor(time, signals["v(vout)"], f0, start, stop)
    iin = lockin.detrended_phasor(time, signals["i(vsense)"], f0, start, stop)
    cf = lockin.capacitance(time, signals[drive], signals[branch], f0, start, stop)
    error, ratio = lockin.loop_error(vout, iin, cf, f0)
    level = lockin.mean(time, signals["v(vout)"] - signals["v(xip.vocm)"], start, stop)
    note(f"{label}: error {error:.4f} %, phase {math.degrees(math.atan2(ratio.imag, ratio.real)):.3f} deg, "
         f"|G| {abs(vout / iin):.5g} V/A, Cf {cf.real * 1e12:.5g} pF, "
         f"|Vout| {abs(vout) * 1e3:.5g} mV, vout - vocm {level * 1e3:.3f} mV, left {remaining * 100:.5f} %")
    return error, level


def acquisition(signals, options, label):
    """Settling time to 0.1 % from release, and the lock-in margin from the acquisition after hold."""
    time, vout = signals["time"], signals["v(vout)"]
    settle = lockin.settle_time(time, vout, options.f0, options.chop_period, options.release, 1e-3)
    hold_end = options.release + options.hold / options.f0
    rotation, crossover = lockin.loop_rotation(time, vout, options.f0, options.chop_period, options.release, hold_end)
    note(f"{label}: settle {settle * 1e6:.3f} us, lock-in rotation {rotation:.2f} deg, "
         f"crossover {crossover * 1e-3:.2f} kHz")
    return settle, 90 - abs(rotation)


def bench_function(folder, options):
    """Range A from reset, then range B from a second reset at --restart, in one file."""
    columns = ["v(vout)", "i(vsense)", "v(cfm)", "i(vcfm)", "v(cfmb)", "i(vcfmb)", "i(vsupply)", "v(vdd)", "v(xip.vocm)"]
    range_a, range_b = split_at_restart(lockin.read_waveforms(folder / "function.dat", columns), options, "function")

    # Range B has its own 16-unit standalone bank, driven by vcfmb.
    errors, levels, settles, margins = [], [], [], []
    parts = (("range a", range_a, "cfm"), ("range b", range_b, "cfmb"))
    for label, part, bank in parts:
        error, level = measure_range(part, options, label, bank)
        errors.append(error)
        levels.append(abs(level))
        settle, margin = acquisition(part, options, label)
        settles.append(settle)
        margins.append(margin)

    start, stop = lockin.last_periods(range_a["time"], options.chop_period, options.release, 2)
    power = lockin.mean(range_a["time"], -range_a["i(vsupply)"] * range_a["v(vdd)"], start, stop)
    note(f"range a: supply {power * 1e3:.5g} mW")

    figure("error_pct", lockin.worst(errors, "max"))
    figure("settle_us", lockin.worst(settles, "max") * 1e6)
    figure("supply_mw", power * 1e3)
    figure("lockin_margin_deg", lockin.worst(margins, "min"))
    figure("level_mv", lockin.worst(levels, "max") * 1e3)


def bench_error(folder, options):
    bank = options.bank
    signals = lockin.read_waveforms(folder / "error.dat",
                                    ["v(vout)", "i(vsense)", f"v({bank})", f"i(v{bank})", "v(xip.vocm)"])
    error, _ = measure_range(signals, options, "error", bank)
    figure("error_pct", error)


def bench_supply_tone(folder, options):
    signals = lockin.read_waveforms(folder / "supply_tone.dat", ["v(vout)", "v(vdd)"])
    time = signals["time"]
    count = options.window / options.chop_period
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise MeasureError("tone window is not a whole number of chopper periods")
    start, stop = lockin.last_periods(time, options.chop_period, options.release, round(count))
    frequencies = [options.tone, options.f0]
    supply = lockin.tone_phasors(time, signals["v(vdd)"], frequencies, start, stop)[0]
    output = lockin.tone_phasors(time, signals["v(vout)"], frequencies, start, stop)[0]
    note(f"tone {options.tone:g} Hz: vdd {abs(supply) * 1e3:.5g} mV, vout {abs(output) * 1e6:.5g} uV, "
         f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    figure("rejection_db", lockin.rejection_db(supply, output))


def bench_zero_input(folder, options):
    signals = lockin.read_waveforms(folder / "zero_input.dat", ["v(vout)"])
    time = signals["time"]
    start, stop = lockin.last_periods(time, options.chop_period, options.release, 4)
    vout = lockin.detrended_phasor(time, signals["v(vout)"], options.f0, start, stop)
    figure("out_f0_mv", abs(vout) * 1e3)


def bench_startup(folder, options):
    signals = lockin.read_waveforms(folder / "startup.dat", ["v(vout)", "v(xip.vocm)"])
    time = signals["time"]
    # Without a settled final value every run would read as ready at its end.
    lockin.settle_check(time, signals["v(vout)"], options.f0, options.chop_period, options.ramp_start, 1e-3)

    # A railed output also stops changing, so the final state must be the working one.
    start, stop = lockin.last_periods(time, options.chop_period, options.ramp_start, 1)
    amplitude = abs(lockin.detrended_phasor(time, signals["v(vout)"], options.f0, start, stop))
    level = lockin.mean(time, signals["v(vout)"] - signals["v(xip.vocm)"], start, stop)
    note(f"final |Vout| {amplitude * 1e3:.4g} mV, vout - vocm {level * 1e3:.3f} mV")
    if abs(amplitude / options.amplitude - 1) > 0.25 or abs(level) > 0.05:
        raise MeasureError(
            f"not working at the end: |Vout| {amplitude * 1e3:.4g} mV against {options.amplitude * 1e3:g} mV "
            f"and vout - vocm {level * 1e3:.1f} mV")
    ready = lockin.settle_time(time, signals["v(vout)"], options.f0, options.chop_period,
                               options.ramp_start, 1e-2, magnitude=True)
    figure("ready_us", ready * 1e6)


def bench_dc_leak(folder, options):
    """Without DUT DC current from reset, then with 20 nA stepped in at --leak, in one run."""
    if options.leak is None:
        raise MeasureError("dc_leak needs --leak, the time of the DC current step")
    periods = (options.leak - options.release) / options.chop_period
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"leak step at {options.leak * 1e6:g} us is not a whole number of chopper periods "
                           f"after the release")
    signals = lockin.read_waveforms(folder / "dc_leak.dat", ["v(vout)", "i(vsense)", "v(xip.vocm)"])
    end = signals["time"][-1]
    if not options.leak < end:
        raise MeasureError(f"leak step {options.leak * 1e6:g} us lies outside the run")

    # The part after the step is timed from the step, which lies on the chopper grid
    parts = (("no leak", segment(signals, 0.0, options.leak), options.release),
             ("20 nA", segment(signals, options.leak, end), 0.0))
    gains = []
    for label, part, origin in parts:
        time = part["time"]
        remaining = lockin.settle_check(time, part["v(vout)"], options.f0, options.chop_period, origin)
        start, stop = lockin.last_periods(time, options.chop_period, origin, 2)
        vout = lockin.detrended_phasor(time, part["v(vout)"], options.f0, start, stop)
        iin = lockin.detrended_phasor(time, part["i(vsense)"], options.f0, start, stop)
        level = lockin.mean(time, part["v(vout)"] - part["v(xip.vocm)"], start, stop)
        gains.append(lockin.gain(vout, iin))
        note(f"{label}: |G| {abs(gains[-1]):.6g} V/A, phase {math.degrees(math.atan2(gains[-1].imag, gains[-1].real)):.3f} deg, "
             f"vout - vocm {level * 1e3:.3f} mV, left {remaining * 100:.5f} %")
    figure("gain_shift_pct", abs(gains[1] / gains[0] - 1) * 100)


def bench_range_change(folder, options):
    """VOUT's DC level against VOCM after the hold that a range change without reset starts."""
    if options.change is None:
        raise MeasureError("range_change needs --change, the time of the RANGE edge")
    signals = lockin.read_waveforms(folder / "range_change.dat", ["v(vout)", "v(xip.vocm)"])
    time = signals["time"]
    level = signals["v(vout)"] - signals["v(xip.vocm)"]
    chop = options.chop_period
    before_start, before_stop = lockin.chopper_windows(
        time[time <= options.change + 1e-12], chop, options.release, 1)[0]
    after_start, after_stop = lockin.last_periods(time, chop, options.release, 2)
    # The synchroniser and the releasing edge add up to one f0 period to hold
    hold_end = options.change + (options.hold + 1) / options.f0
    if after_start < hold_end - 1e-6 / options.f0:
        raise MeasureError(f"the window after the change starts at {after_start * 1e6:g} us, "
                           f"before hold ends at {hold_end * 1e6:g} us")
    before = lockin.mean(time, level, before_start, before_stop)
    after = lockin.mean(time, level, after_start, after_stop)
    note(f"vout - vocm: {before * 1e3:.3f} mV before the change, {after * 1e3:.3f} mV from "
         f"{after_start * 1e6:.2f} to {after_stop * 1e6:.2f} us")
    figure("dc_error_mv", abs(after) * 1e3)
    figure("dc_step_mv", abs(after - before) * 1e3)


SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 2meg, 200k or 1.5e6."""
    word = text.strip().lower()
    for suffix in sorted(SPICE_SCALES, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * SPICE_SCALES[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise MeasureError(f"'{text}' is not a SPICE number") from None


def swept(options, name, environment):
    """A value from the command line, else from the swept parameter that signoff exports."""
    value = getattr(options, name)
    if value is not None:
        return value
    if environment not in os.environ:
        raise MeasureError(f"no --{name.replace('_', '-')} and no {environment}")
    return spice_number(os.environ[environment])


def bench_lockin_sweep(folder, options):
    """Loop error, settling and lock-in margin of one range from reset at the run's f0."""
    f0 = swept(options, "sweep_f0", "SIGNOFF_F0")
    range_b = swept(options, "sweep_range", "SIGNOFF_RANGE_FIRST") > 0.5
    bank = "cfmb" if range_b else "cfm"
    swept_options = argparse.Namespace(**vars(options))
    swept_options.f0, swept_options.chop_period = f0, 8 / f0
    signals = lockin.read_waveforms(folder / "error.dat", ["v(vout)", "i(vsense)", "v(cfm)", "i(vcfm)", "v(cfmb)",
                                                           "i(vcfmb)", "v(xip.vocm)"])
    label = f"{f0 * 1e-6:g} MHz, range {'b' if range_b else 'a'}"
    error, _ = measure_range(signals, swept_options, label, bank)
    settle, margin = acquisition(signals, swept_options, label)
    figure("error_pct", error)
    figure("settle_us", settle * 1e6)
    figure("lockin_margin_deg", margin)


def bench_lockin_plant(folder, options):
    """Rotation of the open lock-in plant at the run's f0, from the DC currents of both demodulators."""
    f0 = swept(options, "sweep_f0", "SIGNOFF_F0")
    signals = lockin.read_waveforms(folder / "plant.dat", ["i(vdip)", "i(vdin)", "i(vdqp)", "i(vdqn)"])
    time = signals["time"]
    start, stop = lockin.last_periods(time, 8 / f0, options.release, 2)
    in_phase = lockin.mean(time, signals["i(vdip)"] - signals["i(vdin)"], start, stop)
    quadrature = lockin.mean(time, signals["i(vdqp)"] - signals["i(vdqn)"], start, stop)
    rotation = lockin.plant_rotation(in_phase, quadrature)
    note(f"{f0 * 1e-6:g} MHz: I {in_phase * 1e9:.4g} nA, Q {quadrature * 1e9:.4g} nA")
    figure("rotation_deg", rotation)
    figure("lockin_margin_deg", 90 - abs(rotation))


BENCHES = {
    "function": bench_function,
    "error": bench_error,
    "supply_tone": bench_supply_tone,
    "zero_input": bench_zero_input,
    "startup": bench_startup,
    "dc_leak": bench_dc_leak,
    "range_change": bench_range_change,
    "lockin_sweep": bench_lockin_sweep,
    "lockin_plant": bench_lockin_plant,
}


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--f0", type=float, default=1e6)
    parser.add_argument("--chop-period", type=float, default=8e-6)
    parser.add_argument("--release", type=float, default=2e-6)
    parser.add_argument("--tone", type=float, default=1.025e6)
    parser.add_argument("--window", type=float, default=80e-6)
    parser.add_argument("--ramp-start", type=float, default=0.0)
    parser.add_argument("--amplitude", type=float, default=0.2, help="output amplitude that startup must reach")
    parser.add_argument("--bank", default="cfm", choices=["cfm", "cfmb"],
                        help="standalone Cf instance of the range: cfm (1 pF) or cfmb (8 pF)")
    parser.add_argument("--restart", type=float, help="time of the second reset in function")
    parser.add_argument("--leak", type=float, help="time of the DC current step in dc_leak")
    parser.add_argument("--change", type=float, help="time of the RANGE edge in range_change")
    parser.add_argument("--hold", type=float, default=16, help="f0 periods of hold after a release or a range change")
    parser.add_argument("--sweep-f0", type=float, help="f0 of lockin_sweep and lockin_plant (default: $SIGNOFF_F0)")
    parser.add_argument("--sweep-range", type=float, help="range of lockin_sweep, 0 or 1 (default: $SIGNOFF_RANGE_FIRST)")
    options = parser.parse_args(arguments)

    return run_in_folder("measure.post", options.bench, options.dir,
                         lambda folder: BENCHES[options.bench](folder, options))


def run_in_folder(tool, label, folder, action):
    """Runs action on the run folder (--dir, else $SIGNOFF_DIR) and turns a
    measurement error into exit 1 and a missing folder into exit 2."""
    if folder is None and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    if folder is None:
        print(f"{tool}: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        action(folder)
    except MeasureError as error:
        print(f"{tool} {label}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

def measure_range(path, options, label, extra=()):
    signals = lockin.read_waveforms(path, ["v(vout)", "i(vsense)", "v(cfm)", "i(vcfm)", *extra])
    time = signals["time"]
    f0, chop = options.f0, options.chop_period

    drift = lockin.settle_check(time, signals["v(vout)"], f0, chop, options.release)
    start, stop = lockin.last_periods(time, chop, options.release, 2)
    vout = lockin.phasor(time, signals["v(vout)"], f0, start, stop)
    iin = lockin.phasor(time, signals["i(vsense)"], f0, start, stop)
    cf = lockin.capacitance(time, signals["v(cfm)"], signals["i(vcfm)"], f0, start, stop)
    error, ratio = lockin.loop_error(vout, iin, cf, f0)
    note(f"{label}: error {error:.4f} %, phase {math.degrees(math.atan2(ratio.imag, ratio.real)):.3f} deg, "
         f"|G| {abs(vout / iin):.5g} V/A, Cf {cf.real * 1e12:.5g} pF, "
         f"|Vout| {abs(vout) * 1e3:.5g} mV, drift {drift * 100:.5f} %")
    return signals, error


def bench_function(folder, options):
    errors, settles = [], []
    for name, label in (("function_a.dat", "range a"), ("function_b.dat", "range b")):
        extra = ("i(vsupply)", "v(vdd)") if label == "range a" else ()
        signals, error = measure_range(folder / name, options, label, extra)
        settle = lockin.settle_time(signals["time"], signals["v(vout)"], options.f0, options.chop_period,
                                    options.release, 1e-3)
        note(f"{label}: settle {settle * 1e6:.3f} us")
        errors.append(error)
        settles.append(settle)

        if label == "range a":
            time = signals["time"]
            start, stop = lockin.last_periods(time, options.chop_period, options.release, 2)
            power = lockin.mean(time, -signals["i(vsupply)"] * signals["v(vdd)"], start, stop)
            note(f"range a: supply {power * 1e3:.5g} mW")

    figure("error_pct", lockin.worst(errors, "max"))
    figure("settle_us", lockin.worst(settles, "max") * 1e6)
    figure("supply_mw", power * 1e3)


def bench_error(folder, options):
    _, error = measure_range(folder / "error.dat", options, "error")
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
    vout = lockin.phasor(time, signals["v(vout)"], options.f0, start, stop)
    figure("out_f0_mv", abs(vout) * 1e3)


def bench_startup(folder, options):
    signals = lockin.read_waveforms(folder / "startup.dat", ["v(vout)"])
    ready = lockin.settle_time(signals["time"], signals["v(vout)"], options.f0, options.chop_period,
                               options.ramp_start, 1e-2, magnitude=True)
    figure("ready_us", ready * 1e6)


def bench_dc_leak(folder, options):
    gains = []
    for name in ("dc_leak_0.dat", "dc_leak_20n.dat"):
        signals = lockin.read_waveforms(folder / name, ["v(vout)", "i(vsense)"])
        time = signals["time"]
        lockin.settle_check(time, signals["v(vout)"], options.f0, options.chop_period, options.release)
        start, stop = lockin.last_periods(time, options.chop_period, options.release, 2)
        vout = lockin.phasor(time, signals["v(vout)"], options.f0, start, stop)
        iin = lockin.phasor(time, signals["i(vsense)"], options.f0, start, stop)
        gains.append(lockin.gain(vout, iin))
        note(f"{name}: |G| {abs(gains[-1]):.6g} V/A, phase {math.degrees(math.atan2(gains[-1].imag, gains[-1].real)):.3f} deg")
    figure("gain_shift_pct", abs(gains[1] / gains[0] - 1) * 100)


BENCHES = {
    "function": bench_function,
    "error": bench_error,
    "supply_tone": bench_supply_tone,
    "zero_input": bench_zero_input,
    "startup": bench_startup,
    "dc_leak": bench_dc_leak,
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
    options = parser.parse_args(arguments)

    folder = options.dir
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("measure.post: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
            return 2
        folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        BENCHES[options.bench](folder, options)
    except MeasureError as error:
        print(f"measure.post {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

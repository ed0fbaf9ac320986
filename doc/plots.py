import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import lockin  # noqa: E402

F0 = 1e6
CHOP = 8e-6
RELEASE = 2e-6
HOLD_PERIODS = 16
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}
CORNERS = ("tt", "slow_cold", "fast_hot")


# LOOP ERROR AGAINST F0 (MODEL)

def loop_error(table, out):
    with open(table, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)]
    if not rows:
        raise SystemExit(f"{table}: no rows")
    figure, axis = plt.subplots()
    for corner, colour in zip(CORNERS, ("C0", "C1", "C3")):
        for range_name, mark in (("a", "o-"), ("b", "s--")):
            points = sorted((float(row["f0"]), float(row["error_pct"])) for row in rows
                            if row["corner"] == corner and row["range"].lower() == range_name)
            if not points:
                raise SystemExit(f"{table}: no points for {corner}, range {range_name}")
            frequency, error = zip(*points)
            axis.plot(np.array(frequency) / 1e6, error, mark, color=colour, markersize=3,
                      label=f"{corner}, range {range_name.upper()}")
    axis.axhline(1.0, color="k", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("f0 (MHz)")
    axis.set_ylabel("loop error (%)")
    axis.set_title("Loop error against f0, full scale (model)")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "datasheet_loop_error.png")
    plt.close(figure)


# ACQUISITION (TRANSISTORS)

def acquisition(run, out, corner):
    path = run / "function" / corner / "function.dat"
    signals = lockin.read_waveforms(path, ["v(vout)"])
    time, vout = signals["time"], signals["v(vout)"]
    keep = time <= 66e-6
    time, vout = time[keep], vout[keep]
    starts, phasors = lockin.sliding_phasors(time, vout, F0, CHOP, RELEASE)
    final = phasors[-1]
    deviation = np.abs(phasors - final) / abs(final) * 100

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(time * 1e6, vout, linewidth=0.4)
    upper.set_ylabel("VOUT (V)")
    upper.set_title(f"Acquisition from reset, range A, 1 MHz, {corner} (transistors, extracted core)")
    lower.semilogy((starts + CHOP) * 1e6, deviation, ".", markersize=2)
    lower.axhline(0.1, color="k", linewidth=0.8)
    lower.set_ylabel("phasor deviation (%)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.axvline((RELEASE + HOLD_PERIODS / F0) * 1e6, color="C3", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_acquisition.png")
    plt.close(figure)


# SUPPLY-TONE SPECTRUM (TRANSISTORS)

def supply_tone(run, out, corner, window=40e-6, span=250e3):
    path = run / "supply_tone" / corner / "supply_tone.dat"
    signals = lockin.read_waveforms(path, ["v(vout)", "v(vdd)"])
    time = signals["time"]
    count = round(window / CHOP)
    start, stop = lockin.last_periods(time, CHOP, RELEASE, count)
    spacing = 1 / (stop - start)
    bins = np.arange(math.ceil((F0 - span) / spacing), math.floor((F0 + span) / spacing) + 1) * spacing
    output = np.abs(lockin.tone_phasors(time, signals["v(vout)"], list(bins), start, stop))
    supply = abs(lockin.tone_phasors(time, signals["v(vdd)"], [F0 + 25e3], start, stop)[0])

    figure, axis = plt.subplots()
    axis.plot(bins / 1e6, 20 * np.log10(np.maximum(output, 1e-12) / 1.0), "o-", markersize=3, linewidth=0.6,
              label="VOUT")
    axis.plot([(F0 + 25e3) / 1e6], [20 * math.log10(supply)], "rv", label="VDD tone")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (dBV, peak)")
    axis.set_title(f"Output with a 20 mVpp supply tone at f0 + 25 kHz, range A, {corner} (transistors)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_supply_tone.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--runs", type=Path, required=True, help="spec folder of a sign-off run")
    parser.add_argument("--model", type=Path, required=True, help="model loop-error sweep table (CSV)")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--acquisition-corner", default="tt")
    parser.add_argument("--tone-corner", default="fast_hot", help="the worst corner of supply_tone")
    options = parser.parse_args()
    plt.rcParams.update(STYLE)
    try:
        loop_error(options.model, options.out)
        acquisition(options.runs, options.out, options.acquisition_corner)
        supply_tone(options.runs, options.out, options.tone_corner)
    except (lockin.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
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

def read_sweep(table):
    lines = Path(table).read_text().split("\n")
    header = lines[0].split()
    if header[:6] != ["f0_khz", "range", "corner", "error_pct", "margin_deg", "settle_us"]:
        raise ValueError(f"{table}: not a model sweep table")
    rows = [dict(zip(header, line.split())) for line in lines[1:] if line.strip()]
    if not rows:
        raise ValueError(f"{table}: no rows")
    return rows


def loop_error(table, out):
    rows = read_sweep(table)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C3")):
        for range_name, mark in (("A", "o-"), ("B", "s--")):
            points = sorted((float(row["f0_khz"]) / 1e3, float(row["error_pct"]), float(row["margin_deg"]))
                            for row in rows if row["corner"] == corner and row["range"] == range_name)
            if not points:
                raise ValueError(f"{table}: no points for {corner}, range {range_name}")
            frequency, error, margin = zip(*points)
            label = f"{corner}, range {range_name}"
            upper.plot(frequency, error, mark, color=colour, markersize=3, label=label)
            lower.plot(frequency, margin, mark, color=colour, markersize=3, label=label)
    upper.axhline(1.0, color="k", linewidth=0.8)
    lower.axhline(45.0, color="k", linewidth=0.8)
    upper.set_xscale("log")
    upper.set_xticks([0.2, 0.5, 1.0, 2.0])
    upper.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    upper.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    upper.set_ylabel("loop error (%)")
    lower.set_ylabel("lock-in margin (deg)")
    lower.set_xlabel("f0 (MHz)")
    upper.set_title("Loop error and lock-in margin against f0, full scale (model)")
    upper.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "datasheet_loop_error.png")
    plt.close(figure)


# ACQUISITION (TRANSISTORS)

def acquisition(run, out, corner):
    path = run / "function" / corner / "function.dat"
    signals = lockin.read_waveforms(path, ["v(vout)"])
    time, vout = signals["time"], signals["v(vout)"]
    keep = time <= 90e-6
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
    level = 20 * np.log10(np.maximum(output, 1e-9))
    axis.vlines(bins / 1e6, -140, level, linewidth=1.5, label="VOUT")
    axis.plot([(F0 + 25e3) / 1e6], [20 * math.log10(supply)], "rv", label="VDD tone")
    axis.set_ylim(-130, 0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (dBV, peak)")
    axis.set_title(f"VOUT with 20 mVpp on VDD at f0 + 25 kHz\nrange A, {corner}, 40 us window (transistors, extracted core)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_supply_tone.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--runs", type=Path, required=True, help="spec folder of a sign-off run")
    parser.add_argument("--model", type=Path, required=True, help="model loop-error sweep table (make model_sweep)")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--acquisition-corner", default="tt")
    parser.add_argument("--tone-corner", default="slow_cold", help="the worst corner of supply_tone")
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

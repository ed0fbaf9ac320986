import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import lockin, post
from measure.lockin import MeasureError, NotSettled

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F0 = 1e6
OMEGA = 2 * math.pi * F0
CHOP = 8e-6


def grid(stop, points_per_period=200, seed=0):
    rng = np.random.default_rng(seed)
    nominal = 1 / (F0 * points_per_period)
    steps = nominal * rng.uniform(0.3, 1.7, size=int(2 * stop / nominal) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone(time, phasor, frequency=F0):
    return np.real(phasor * np.exp(2j * math.pi * frequency * time))


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    text = " " + "  ".join(names) + "\n"
    text += "".join(" " + "  ".join(f"{value: .12e}" for value in row) + "\n" for row in data)
    path.write_text(text)


def run_post(arguments, capsys):
    code = post.main(arguments)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured


# PHASORS

@pytest.mark.parametrize("expected", [0.2, 0.2j, -0.2, 0.05 * np.exp(1j * math.radians(-37))])
def test_phasor_known_tone(expected):
    time = grid(16e-6)
    signal = 0.6 + tone(time, expected) + 0.05 * np.cos(3 * OMEGA * time) + 0.02 * np.sin(OMEGA * time + 2 * math.pi * time / CHOP)
    measured = lockin.phasor(time, signal, F0, 8e-6, 16e-6)
    assert abs(measured - expected) < 1e-4 * abs(expected)


def test_phasor_sign_convention():
    time = grid(8e-6)
    cosine = lockin.phasor(time, 0.1 * np.cos(OMEGA * time), F0, 0, 8e-6)
    sine = lockin.phasor(time, 0.1 * np.sin(OMEGA * time), F0, 0, 8e-6)
    assert math.degrees(np.angle(cosine)) == pytest.approx(0, abs=0.05)
    assert math.degrees(np.angle(sine)) == pytest.approx(-90, abs=0.05)
    assert abs(cosine) == pytest.approx(0.1, rel=1e-4)


def test_phasor_window_must_be_whole_and_inside():
    time = grid(8e-6)
    signal = np.cos(OMEGA * time)
    with pytest.raises(MeasureError, match="whole number"):
        lockin.phasor(time, signal, F0, 0, 7.5e-6)
    with pytest.raises(MeasureError, match="does not fit"):
        lockin.phasor(time, signal, F0, 1e-6, 9e-6)
    with pytest.raises(MeasureError, match="do not fit"):
        lockin.last_periods(time, CHOP, 2e-6, 1)


# LOOP ERROR

def loop_error_for(ratio):
    time = grid(16e-6)
    cf = 1.03e-12
    iin = 1.3e-6 * np.exp(1j * 0.4)
    vout = tone(time, ratio * iin / (1j * OMEGA * cf))
    drive = 0.3 + 0.1 * np.sin(OMEGA * time)
    branch = -cf * 0.1 * OMEGA * np.cos(OMEGA * time)
    start, stop = 8e-6, 16e-6
    measured_cf = lockin.capacitance(time, drive, branch, F0, start, stop)
    error, _ = lockin.loop_error(lockin.phasor(time, vout, F0, start, stop),
                                 lockin.phasor(time, tone(time, iin), F0, start, stop), measured_cf, F0)
    return error


def test_loop_error_exact_charge_amplifier():
    assert loop_error_for(1) < 0.01


def test_loop_error_halved_gain():
    assert loop_error_for(0.5) == pytest.approx(50, abs=0.05)


def test_loop_error_swapped_quadrature():
    assert loop_error_for(1j) == pytest.approx(100 * math.sqrt(2), abs=0.1)
    assert loop_error_for(-1j) == pytest.approx(100 * math.sqrt(2), abs=0.1)


def test_loop_error_flipped_sign():
    assert loop_error_for(-1) == pytest.approx(200, abs=0.05)


# SETTLING

def approach(time, tau, release=2e-6):
    envelope = 1 - np.exp(-np.clip(time - release, 0, None) / tau)
    return 0.6 + envelope * 0.2 * np.cos(OMEGA * time + 0.3)


def test_settle_check_passes_and_fails():
    # Drift of the last two periods is 0.018 % for tau = 2.2 us and 0.025 % for 2.3 us
    time = grid(34e-6)
    assert lockin.settle_check(time, approach(time, 2.2e-6), F0, CHOP, 2e-6) == pytest.approx(1.78e-4, rel=0.02)
    with pytest.raises(NotSettled, match="not settled"):
        lockin.settle_check(time, approach(time, 2.3e-6), F0, CHOP, 2e-6)


def test_settle_time_exponential():
    # A window starting x after release deviates by about 0.234 exp(-x / tau), so 0.1 % is reached at x = 10.4 us
    time = grid(50e-6, points_per_period=100)
    settle = lockin.settle_time(time, approach(time, 1.9e-6), F0, CHOP, 2e-6, 1e-3)
    assert settle == pytest.approx(19e-6, abs=1e-9)
    slower = lockin.settle_time(time, approach(time, 3.7e-6), F0, CHOP, 2e-6, 1e-3)
    assert slower == pytest.approx(31e-6, abs=1e-9)


def test_ready_time_on_magnitude():
    time = grid(40e-6, points_per_period=100)
    ready = lockin.settle_time(time, approach(time, 2e-6, release=0), F0, CHOP, 0, 1e-2, magnitude=True)
    assert ready == pytest.approx(15e-6, abs=1e-9)


# WORST OF

def test_worst_in_both_orders():
    assert lockin.worst([0.4, 1.3], "max") == 1.3
    assert lockin.worst([1.3, 0.4], "max") == 1.3
    assert lockin.worst([-31.0, -45.0], "min") == -45.0
    assert lockin.worst([-45.0, -31.0], "min") == -45.0
    with pytest.raises(MeasureError):
        lockin.worst([1.0, float("nan")], "max")


# READING FILES

def test_header_names_and_branch_alias(tmp_path):
    path = tmp_path / "probe.dat"
    path.write_text(" time  v(vout)  vsense#branch\n 0  1  2\n 1e-9  3  4\n")
    signals = lockin.read_waveforms(path, ["v(vout)", "i(vsense)"])
    assert list(signals["i(vsense)"]) == [2, 4]


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "empty"),
    (" time  v(vout)\n 0  1\n 1e-9  abc\n", "not a number"),
    (" time  v(vout)\n 0  1\n 1e-9\n", "expected 2 fields"),
    (" time  v(vdd)\n 0  1\n 1e-9  2\n", "missing column"),
    (" time  v(vout)\n 0  1\n 1e-9  nan\n", "NaN"),
    (" time  v(vout)\n 0  1\n 2e-9  1\n 1e-9  1\n", "backwards"),
    (" time  v(vout)\n 0  1\n", "fewer than two"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        lockin.read_waveforms(path, ["v(vout)"])


# COMMAND LINE

CASE_OPTIONS = ["--f0", "1e6", "--chop-period", "4e-6", "--release", "1e-6", "--restart", "17e-6"]


def test_post_function_on_cases():
    result = subprocess.run([sys.executable, "-m", "measure.post", "function", "--dir", str(CASES / "function"),
                             *CASE_OPTIONS], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            assert "=" not in line
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert set(figures) == {"error_pct", "settle_us", "supply_mw"}
    assert figures["error_pct"] == pytest.approx(1.3244, abs=0.005)
    assert figures["settle_us"] == pytest.approx(9)
    assert figures["supply_mw"] == pytest.approx(1.8, rel=1e-3)


def test_post_garbled_case_fails():
    result = subprocess.run([sys.executable, "-m", "measure.post", "function", "--dir", str(CASES / "garbled"),
                             *CASE_OPTIONS], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert " = " not in result.stdout


def test_post_needs_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["error"]) != 0
    assert "run folder" in capsys.readouterr().err


def test_post_error_unsettled_fails(tmp_path, capsys):
    time = grid(34e-6, points_per_period=60)
    cf = 1e-12
    iin = 1.25e-6
    write_wrdata(tmp_path / "error.dat", {
        "time": time,
        "v(vout)": approach(time, 4e-6),
        "i(vsense)": tone(time, iin),
        "v(cfm)": 0.1 * np.sin(OMEGA * time),
        "i(vcfm)": -cf * 0.1 * OMEGA * np.cos(OMEGA * time),
    })
    code, figures, captured = run_post(["error", "--dir", str(tmp_path)], capsys)
    assert code != 0 and not figures
    assert "not settled" in captured.err


def test_post_supply_tone(tmp_path, capsys):
    time = grid(90e-6, points_per_period=40)
    tone_frequency = 1.025e6
    write_wrdata(tmp_path / "supply_tone.dat", {
        "time": time,
        "v(vout)": 0.6 + tone(time, 0.2) + tone(time, 1e-4j, tone_frequency),
        "v(vdd)": 1.2 + tone(time, 0.01, tone_frequency),
    })
    code, figures, _ = run_post(["supply_tone", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(40, abs=0.02)


def test_post_zero_input(tmp_path, capsys):
    time = grid(40e-6, points_per_period=40)
    write_wrdata(tmp_path / "zero_input.dat", {"time": time, "v(vout)": 0.6 + tone(time, 3e-3j)})
    code, figures, _ = run_post(["zero_input", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures["out_f0_mv"] == pytest.approx(3, rel=2e-3)


def test_post_dc_leak(tmp_path, capsys):
    time = grid(26e-6, points_per_period=60)
    iin = 1.25e-6 * np.exp(0.7j)
    segments = []
    for offset, scale in ((0.0, 1.0), (26e-6, 0.99)):
        segments.append({
            "time": time + offset,
            "v(vout)": 0.6 + tone(time, scale * iin / (1j * OMEGA * 1e-12)),
            "i(vsense)": 20e-9 * (scale != 1) + tone(time, iin),
        })
    write_wrdata(tmp_path / "dc_leak.dat", {name: np.concatenate([part[name] for part in segments])
                                            for name in segments[0]})
    code, figures, _ = run_post(["dc_leak", "--dir", str(tmp_path), "--restart", "26e-6"], capsys)
    assert code == 0
    assert figures["gain_shift_pct"] == pytest.approx(1, abs=0.01)

    code, figures, captured = run_post(["dc_leak", "--dir", str(tmp_path), "--restart", "60e-6"], capsys)
    assert code != 0 and not figures
    assert "outside the run" in captured.err

# DRIFT

def test_detrended_phasor_ignores_a_ramp():
    time = grid(20e-6, points_per_period=80)
    amplitude = 0.2 * np.exp(0.7j)
    values = 0.55 + 625.0 * time + tone(time, amplitude)
    plain = lockin.phasor(time, values, 1e6, 8e-6, 16e-6)
    fitted = lockin.detrended_phasor(time, values, 1e6, 8e-6, 16e-6)
    assert abs(fitted / amplitude - 1) < 1e-9
    assert abs(plain / amplitude - 1) > 5e-4


def test_detrended_phasor_keeps_factor_and_sign():
    time = grid(20e-6, points_per_period=80)
    amplitude = 0.1 * np.exp(-1.2j)
    values = 0.3 - 200.0 * time + tone(time, amplitude)
    assert lockin.detrended_phasor(time, values, 1e6, 4e-6, 12e-6) == pytest.approx(amplitude, abs=1e-9)
    assert lockin.detrended_phasor(time, -values, 1e6, 4e-6, 12e-6) == pytest.approx(-amplitude, abs=1e-9)
    assert lockin.detrended_phasor(time, 2 * values, 1e6, 4e-6, 12e-6) == pytest.approx(2 * amplitude, abs=1e-9)


def test_settle_check_passes_a_settled_tone_on_a_drifting_level():
    time = grid(26e-6, points_per_period=80)
    values = 0.55 + 625.0 * time + tone(time, 0.2)
    assert lockin.settle_check(time, values, 1e6, 8e-6, 2e-6) < 1e-9


# START-UP

def test_post_startup_ready_time(tmp_path, capsys):
    # Envelope time constant 3 us from 2 us: within 1 % after 2 + 3 ln(100) = 15.8 us
    time = grid(64e-6, points_per_period=60)
    write_wrdata(tmp_path / "startup.dat", {"time": time, "v(vout)": approach(time, 3e-6)})
    code, figures, _ = run_post(["startup", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert 15.8 < figures["ready_us"] < 15.8 + 8 + 1


def test_post_startup_still_moving_fails(tmp_path, capsys):
    # A run that ends before the output settles must not read as ready at its end
    time = grid(64e-6, points_per_period=60)
    write_wrdata(tmp_path / "startup.dat", {"time": time, "v(vout)": approach(time, 30e-6)})
    code, figures, captured = run_post(["startup", "--dir", str(tmp_path)], capsys)
    assert code != 0 and not figures
    assert "not settled" in captured.err

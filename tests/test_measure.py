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
    time = grid(34e-6)
    assert lockin.settle_check(time, approach(time, 2.2e-6), F0, CHOP, 2e-6) < 1e-5
    with pytest.raises(NotSettled, match="not settled"):
        lockin.settle_check(time, approach(time, 6e-6), F0, CHOP, 2e-6)


def slow_tail(time, tau=88e-6, left=2e-3):
    # Amplitude still `left` short of its end at the end of the record
    envelope = 1 - left * np.exp(-(time - time[-1]) / tau)
    return 0.6 + envelope * 0.2 * np.cos(OMEGA * time + 0.3)


def test_settle_check_catches_a_slow_tail():
    # tau = 88 us, 0.2 % from its end: the last two chopper periods differ by
    # only 0.018 %, but 0.21 % is still to come
    time = grid(34e-6)
    values = slow_tail(time)
    first = lockin.detrended_phasor(time, values, F0, 18e-6, 26e-6)
    last = lockin.detrended_phasor(time, values, F0, 26e-6, 34e-6)
    assert abs(first - last) / abs(last) < 2e-4
    with pytest.raises(NotSettled, match="left"):
        lockin.settle_check(time, values, F0, CHOP, 2e-6)
    # Averaged over the last window the tail is 0.2 % * (tau / 8 us) (exp(8 us / tau) - 1) short
    assert lockin.settle_check(time, values, F0, CHOP, 2e-6, limit=1e-2, floor=1e-5) == pytest.approx(2.095e-3, rel=0.02)


def test_settle_check_refuses_a_growing_output():
    time = grid(34e-6)
    values = 0.6 + 0.2 * (1 + 0.01 * time / 34e-6) ** 2 * np.cos(OMEGA * time)
    with pytest.raises(NotSettled, match="growing"):
        lockin.settle_check(time, values, F0, CHOP, 2e-6)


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


def test_settle_time_near_the_end_is_refused():
    # Within 0.1 % only 35 us after release in a record that ends 48 us after it
    time = grid(50e-6, points_per_period=100)
    with pytest.raises(NotSettled, match="two chopper periods"):
        lockin.settle_time(time, approach(time, 4.2e-6), F0, CHOP, 2e-6, 1e-3)


# LOCK-IN ROTATION

def acquisition(time, rotation, crossover, start=18e-6):
    rate = 2 * math.pi * crossover * np.exp(-1j * math.radians(rotation))
    error = 0.07 * np.exp(-np.clip(time - start, 0, None) * rate)
    return 0.55 + tone(time, 0.2 * np.exp(0.4j) * (1 - error))


@pytest.mark.parametrize("rotation", [25.0, -25.0, 50.0])
def test_loop_rotation_known_answer(rotation):
    time = grid(82e-6, points_per_period=100)
    theta, crossover = lockin.loop_rotation(time, acquisition(time, rotation, 50e3), F0, CHOP, 2e-6, 18e-6)
    assert theta == pytest.approx(rotation, abs=1.5)
    assert crossover == pytest.approx(50e3, rel=0.05)


def test_loop_rotation_needs_a_decay():
    time = grid(82e-6, points_per_period=100)
    with pytest.raises(MeasureError, match="fewer than three"):
        lockin.loop_rotation(time, 0.55 + tone(time, 0.2), F0, CHOP, 2e-6, 18e-6)


# SUPPLY TONE

def test_weak_tone_on_a_ramp_beside_a_strong_one():
    # 0.16 mV at 1.025 MHz next to 100 mV at f0 while the level drifts 10 mV in 16 us
    time = grid(90e-6, points_per_period=200)
    weak = 1.6e-4 * np.exp(0.4j)
    values = 0.55 + 625.0 * time + tone(time, 0.1) + tone(time, weak, 1.025e6)
    fitted = lockin.tone_phasors(time, values, [1.025e6, F0], 42e-6, 82e-6)
    assert abs(fitted[0] / weak - 1) < 1e-3
    assert abs(fitted[1] / 0.1 - 1) < 1e-6
    plain = lockin.phasor(time, values, 1.025e6, 42e-6, 82e-6)
    assert abs(plain / weak - 1) > 0.1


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

CASE_OPTIONS = ["--f0", "1e6", "--chop-period", "4e-6", "--release", "1e-6", "--restart", "25e-6", "--hold", "0"]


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
    assert set(figures) == {"error_pct", "settle_us", "supply_mw", "lockin_margin_deg", "level_mv"}
    assert figures["error_pct"] == pytest.approx(1.3244, abs=0.005)
    assert figures["settle_us"] == pytest.approx(11)
    assert figures["supply_mw"] == pytest.approx(1.8, rel=1e-3)
    # Rotations of 30 and 20 degrees; the fast envelopes of the case leave a few degrees of bias
    assert figures["lockin_margin_deg"] == pytest.approx(60, abs=4)
    # 3 mV above VOCM in range A and 7 mV below in range B
    assert figures["level_mv"] == pytest.approx(7.0, abs=0.1)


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
        "v(xip.vocm)": np.full_like(time, 0.6),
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


def dc_leak_record(path, shift, tau_after=0.5e-6, leak=26e-6, stop=50e-6):
    """One run: the gain steps by `shift` at `leak` and the output follows with `tau_after`."""
    # The source's corners at the step are breakpoints of the simulator
    time = np.union1d(grid(stop, points_per_period=60), [leak, leak + 1e-9])
    iin = 1.25e-6 * np.exp(0.7j)
    ideal = iin / (1j * OMEGA * 1e-12)
    after = np.clip(time - leak, 0, None)
    scale = 1 + shift * (time > leak) * (1 - np.exp(-after / tau_after))
    write_wrdata(path / "dc_leak.dat", {
        "time": time,
        "v(vout)": 0.6 - 2e-3 * (time > leak) + np.real(scale * ideal * np.exp(1j * OMEGA * time)),
        "i(vsense)": 20e-9 * (time > leak) + tone(time, iin),
        "v(xip.vocm)": np.full_like(time, 0.6),
    })


@pytest.mark.parametrize("shift, expected", [(-0.02, 2.0), (0.01, 1.0), (-0.0099, 0.99)])
def test_post_dc_leak(tmp_path, capsys, shift, expected):
    dc_leak_record(tmp_path, shift)
    code, figures, _ = run_post(["dc_leak", "--dir", str(tmp_path), "--leak", "26e-6"], capsys)
    assert code == 0
    assert figures["gain_shift_pct"] == pytest.approx(expected, abs=0.005)


def test_post_dc_leak_is_taken_after_over_before(tmp_path, capsys):
    # Before over after would read 2.04 %
    dc_leak_record(tmp_path, -0.02)
    _, figures, _ = run_post(["dc_leak", "--dir", str(tmp_path), "--leak", "26e-6"], capsys)
    assert figures["gain_shift_pct"] == pytest.approx(2.0, abs=0.005)
    assert abs(figures["gain_shift_pct"] - 100 * (1 / 0.98 - 1)) > 0.03


def test_post_dc_leak_unsettled_after_the_step_fails(tmp_path, capsys):
    dc_leak_record(tmp_path, -0.02, tau_after=6e-6)
    code, figures, captured = run_post(["dc_leak", "--dir", str(tmp_path), "--leak", "26e-6"], capsys)
    assert code != 0 and not figures
    assert "not settled" in captured.err


@pytest.mark.parametrize("arguments, message", [
    ([], "needs --leak"),
    (["--leak", "66e-6"], "outside the run"),
    (["--leak", "25e-6"], "whole number of chopper periods"),
    (["--leak", "2e-6"], "whole number of chopper periods"),
    (["--restart", "26e-6"], "needs --leak"),
])
def test_post_dc_leak_refuses_bad_steps(tmp_path, capsys, arguments, message):
    dc_leak_record(tmp_path, -0.02)
    code, figures, captured = run_post(["dc_leak", "--dir", str(tmp_path)] + arguments, capsys)
    assert code != 0 and not figures
    assert message in captured.err


def test_post_dc_leak_missing_column_fails(tmp_path, capsys):
    time = grid(50e-6, points_per_period=60)
    write_wrdata(tmp_path / "dc_leak.dat", {"time": time, "v(vout)": 0.6 + tone(time, 0.2)})
    code, figures, _ = run_post(["dc_leak", "--dir", str(tmp_path), "--leak", "26e-6"], capsys)
    assert code != 0 and not figures


def test_post_dc_leak_missing_file_fails(tmp_path, capsys):
    code, figures, _ = run_post(["dc_leak", "--dir", str(tmp_path), "--leak", "26e-6"], capsys)
    assert code != 0 and not figures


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
    write_wrdata(tmp_path / "startup.dat", {"time": time, "v(vout)": approach(time, 3e-6),
                                            "v(xip.vocm)": np.full_like(time, 0.6)})
    code, figures, _ = run_post(["startup", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert 15.8 < figures["ready_us"] < 15.8 + 8 + 1


@pytest.mark.parametrize("level, amplitude", [(0.04, 6.7e-3), (0.6, 0.1), (0.52, 0.2)])
def test_post_startup_railed_output_fails(tmp_path, capsys, level, amplitude):
    # Settled but not working: at a rail, at half gain, or 80 mV off VOCM
    time = grid(64e-6, points_per_period=60)
    write_wrdata(tmp_path / "startup.dat", {"time": time, "v(vout)": level + tone(time, amplitude),
                                            "v(xip.vocm)": np.full_like(time, 0.6)})
    code, figures, captured = run_post(["startup", "--dir", str(tmp_path)], capsys)
    assert code != 0 and not figures
    assert "not working" in captured.err


def test_post_startup_still_moving_fails(tmp_path, capsys):
    # A run that ends before the output settles must not read as ready at its end
    time = grid(64e-6, points_per_period=60)
    write_wrdata(tmp_path / "startup.dat", {"time": time, "v(vout)": approach(time, 30e-6),
                                            "v(xip.vocm)": np.full_like(time, 0.6)})
    code, figures, captured = run_post(["startup", "--dir", str(tmp_path)], capsys)
    assert code != 0 and not figures
    assert "not settled" in captured.err


# RANGE CHANGE

def range_change_file(path, before, after, stop=30e-6):
    time = grid(stop, points_per_period=100)
    level = np.where(time < 15e-6, before, after)
    write_wrdata(path / "range_change.dat", {
        "time": time,
        "v(vout)": 0.55 + level + tone(time, 0.2),
        "v(xip.vocm)": np.full_like(time, 0.55),
    })


@pytest.mark.parametrize("before, after", [(2e-3, -12e-3), (-12e-3, 2e-3)])
def test_post_range_change(tmp_path, capsys, before, after):
    range_change_file(tmp_path, before, after)
    arguments = ["range_change", "--dir", str(tmp_path), "--f0", "2e6", "--chop-period", "4e-6", "--change", "13.5e-6"]
    code, figures, _ = run_post(arguments, capsys)
    assert code == 0
    assert figures["dc_error_mv"] == pytest.approx(abs(after) * 1e3, abs=0.01)
    assert figures["dc_step_mv"] == pytest.approx(14, abs=0.01)


def test_post_range_change_needs_time_after_hold(tmp_path, capsys):
    range_change_file(tmp_path, 0, 0, stop=22e-6)
    code, figures, captured = run_post(["range_change", "--dir", str(tmp_path), "--f0", "2e6", "--chop-period",
                                        "4e-6", "--change", "13.5e-6"], capsys)
    assert code != 0 and not figures
    assert "before hold ends" in captured.err
    code, figures, captured = run_post(["range_change", "--dir", str(tmp_path)], capsys)
    assert code != 0 and "--change" in captured.err


# LOCK-IN SWEEP

def test_spice_numbers():
    assert post.spice_number("2meg") == 2e6
    assert post.spice_number("200k") == 2e5
    assert post.spice_number("2m") == 2e-3
    assert post.spice_number("1.5e6") == 1.5e6
    with pytest.raises(MeasureError):
        post.spice_number("2 MHz")


def test_post_lockin_sweep_takes_f0_and_range_from_the_sweep(tmp_path, capsys, monkeypatch):
    # Range B at 2 MHz, 0.4 % low and turned by 0.2 degree, rotation 30 degrees
    f0, cf = 2e6, 8.1e-12
    omega = 2 * math.pi * f0
    time = grid(58e-6, points_per_period=200)
    iin = 10e-6 * np.exp(0.3j)
    final = 0.996 * np.exp(1j * math.radians(0.2)) * iin / (1j * omega * cf)
    rate = 2 * math.pi * 50e3 * np.exp(-1j * math.radians(30))
    error = 0.07 * np.exp(-np.clip(time - 10e-6, 0, None) * rate)
    write_wrdata(tmp_path / "error.dat", {
        "time": time,
        "v(vout)": 0.55 + np.real(final * (1 - error) * np.exp(1j * omega * time)),
        "i(vsense)": np.real(iin * np.exp(1j * omega * time)),
        "v(cfm)": 0.1 * np.sin(omega * time), "i(vcfm)": -1e-12 * 0.1 * omega * np.cos(omega * time),
        "v(cfmb)": 0.1 * np.sin(omega * time), "i(vcfmb)": -cf * 0.1 * omega * np.cos(omega * time),
        "v(xip.vocm)": np.full_like(time, 0.55),
    })
    monkeypatch.setenv("SIGNOFF_F0", "2meg")
    monkeypatch.setenv("SIGNOFF_RANGE_FIRST", "1")
    code, figures, _ = run_post(["lockin_sweep", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures["error_pct"] == pytest.approx(abs(0.996 * np.exp(1j * math.radians(0.2)) - 1) * 100, abs=0.01)
    assert figures["lockin_margin_deg"] == pytest.approx(60, abs=1.5)

    monkeypatch.setenv("SIGNOFF_RANGE_FIRST", "0")
    code, figures, _ = run_post(["lockin_sweep", "--dir", str(tmp_path)], capsys)
    # The 1 pF bank against a loop that integrates on 8.1 pF
    assert code == 0
    assert figures["error_pct"] == pytest.approx(abs(0.996 * np.exp(1j * math.radians(0.2)) / 8.1 - 1) * 100, abs=0.01)

    monkeypatch.delenv("SIGNOFF_F0")
    code, figures, captured = run_post(["lockin_sweep", "--dir", str(tmp_path)], capsys)
    assert code != 0 and "SIGNOFF_F0" in captured.err


# OPEN PLANT

def plant_file(path, f0, in_phase, quadrature):
    # Demodulated currents with LO ripple at f0 and a settling step in the first periods
    time = grid(2e-6 + 48 / f0, points_per_period=100)
    ripple = 40e-9 * np.sin(2 * math.pi * f0 * time)
    start = np.clip(1 - time * f0 / 10, 0, None)
    write_wrdata(path / "plant.dat", {
        "time": time,
        "i(vdip)": in_phase / 2 * (1 - start) + ripple, "i(vdin)": -in_phase / 2 * (1 - start) + ripple,
        "i(vdqp)": quadrature / 2 * (1 - start) - ripple, "i(vdqn)": -quadrature / 2 * (1 - start) - ripple,
    })


@pytest.mark.parametrize("in_phase, quadrature, rotation", [(130e-9, 75e-9, 30.0), (130e-9, -75e-9, -30.0),
                                                            (75e-9, 130e-9, 60.0)])
def test_post_lockin_plant_known_rotation(tmp_path, capsys, monkeypatch, in_phase, quadrature, rotation):
    monkeypatch.setenv("SIGNOFF_F0", "1meg")
    plant_file(tmp_path, 1e6, in_phase, quadrature)
    code, figures, _ = run_post(["lockin_plant", "--dir", str(tmp_path)], capsys)
    assert code == 0
    assert figures["rotation_deg"] == pytest.approx(rotation, abs=0.1)
    assert figures["lockin_margin_deg"] == pytest.approx(90 - abs(rotation), abs=0.1)


def test_post_lockin_plant_refuses_bad_input(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_F0", "1meg")
    code, _, _ = run_post(["lockin_plant", "--dir", str(tmp_path)], capsys)
    assert code != 0
    plant_file(tmp_path, 1e6, 0.0, 0.0)
    code, _, captured = run_post(["lockin_plant", "--dir", str(tmp_path)], capsys)
    assert code != 0 and "zero" in captured.err
    (tmp_path / "plant.dat").write_text(" time  i(vdip)  i(vdin)\n 0 1 2\n")
    code, _, _ = run_post(["lockin_plant", "--dir", str(tmp_path)], capsys)
    assert code != 0

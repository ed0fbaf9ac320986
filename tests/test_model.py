import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.lockin import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
F0 = 1e6
OMEGA = 2 * math.pi * F0


def close(value, rel=1e-6, abs=0):
    # pytest.approx alone would pass any two values below 1e-12
    return pytest.approx(value, rel=rel, abs=abs)


def rows_of(path):
    return model.parse_rows(Path(path).read_text())


# BLOCK RUNS

def test_amplifier_rows_give_the_logged_figures():
    rows = rows_of(CASES / "amplifier.log")
    sweep = [(volts, 50e-6 * math.tanh(3.9e-4 * volts / 50e-6)) for volts in np.linspace(-0.3, 0.3, 61)]
    parameters = model.amplifier_parameters(rows, F0, sweep)
    assert parameters["cin"] == close(2.513274e-6 / OMEGA, rel=1e-6)
    assert parameters["gm1"] == close(-2.15e-3)
    lag = (complex(-2.15e-3, 2.0e-6) / complex(-1.9e-3, 6.0e-4)).imag
    assert parameters["f2"] == close((20e6 - 1e5) / lag)
    assert parameters["cout"] == close(0.3e-12, rel=1e-5)
    # the servo pin's 5.0e-9 - 2.0e-10j leaves the amplifier's own part
    assert parameters["gsv"] == close(-1.5e-8)
    assert parameters["csv"] == close(4.0e-10 / OMEGA)
    assert parameters["gr"] == close(3.9e-4)
    assert parameters["imax"] == close(50e-6, rel=0.01)
    # 8.829 - 3.05j is 9.34 with one pole at 2.89 MHz
    assert parameters["fsense"] == close(F0 * 8.829 / 3.05, rel=1e-6)
    assert parameters["asense"] == close(abs(complex(8.829, -3.05)) * math.hypot(1, 3.05 / 8.829))


def test_garbled_or_cut_block_run_fails():
    with pytest.raises(MeasureError):
        rows_of(CASES / "garbled.log")
    with pytest.raises(MeasureError):
        model.at_frequency(rows_of(CASES / "amplifier.log"), "input", 2e6)
    with pytest.raises(MeasureError):
        model.table([["input", "1"]], "output")


def test_servo_admittance_adds_to_the_amplifier_and_keeps_its_range():
    rows = model.parse_rows("row servo_0 1000000 3.0e-9 -1.3e-8\nrow servo_1 1000000 2.0e-8 -8.0e-8\n"
                            "row servo_0 2000000 -2.0e-10 -1.5e-9\n")
    assert model.servo_admittance(rows, F0, False) == complex(3.0e-9, -1.3e-8)
    assert model.servo_admittance(rows, F0, True) == complex(2.0e-8, -8.0e-8)
    parameters = model.with_servo({"f0": F0, "gsv": -1.5e-8, "csv": 4.0e-10 / OMEGA},
                                  model.servo_admittance(rows, F0, False))
    assert parameters["gsv"] == close(-1.2e-8)
    assert parameters["csv"] == close((4.0e-10 - 1.3e-8) / OMEGA)
    with pytest.raises(MeasureError):
        model.servo_admittance(rows, 2e6, True)
    with pytest.raises(MeasureError):
        model.parse_rows("row servo_0 1000000 3.0e-9 -1.3e-8j\n")


def test_pole_fit_finds_a_known_pole_and_refuses_a_lead():
    low, high = 1.0 / (1 + 1j * 1e5 / 90e6), 1.0 / (1 + 1j * 20e6 / 90e6)
    assert model.pole_fit(low, high, 1e5, 20e6) == close(90e6, rel=1e-5)
    with pytest.raises(MeasureError):
        model.pole_fit(high, low, 1e5, 20e6)


def test_single_pole_recovers_gain_and_pole_and_refuses_a_lead():
    response = 9.3 / (1 + 1j * F0 / 3e6)
    gain, pole = model.single_pole(response, F0)
    assert gain == close(9.3)
    assert pole == close(3e6)
    with pytest.raises(MeasureError):
        model.single_pole(response.conjugate(), F0)


def test_limit_fit_finds_the_tanh_limit():
    sweep = [(volts, 1e-7 + 30e-6 * math.tanh(4e-4 * volts / 30e-6)) for volts in np.linspace(-0.3, 0.3, 61)]
    assert model.limit_fit(sweep, 4e-4) == close(30e-6, rel=0.01)
    with pytest.raises(MeasureError):
        model.limit_fit([(volts, 0.0) for volts, _ in sweep], 4e-4)


def test_integrator_gain_and_capacitor_from_the_response():
    gain, capacitance, omega = 16000.0, 14.7e-12, 2 * math.pi * 100
    response = -gain / (1 + 1j * omega * gain * 1e6 * capacitance)
    rows = [["offset", "3.2e-6"], ["response", "100", repr(response.real), repr(response.imag)]]
    parameters = model.integrator_parameters(rows)
    assert parameters["a0"] == close(gain, rel=1e-9)
    assert parameters["cint"] == close(capacitance, rel=1e-6)
    assert parameters["vos"] == close(3.2e-6 / gain)
    # a non-inverting response is a sign slip in the bench
    rows[1] = ["response", "100", repr(-response.real), repr(-response.imag)]
    with pytest.raises(MeasureError):
        model.integrator_parameters(rows)


def test_demodulator_branches():
    rows = [["minus", str(0.02 / 785e3)], ["centre", str(0.02 / 555e3)], ["plus", str(0.02 / 785e3)]]
    parameters = model.demodulator_parameters(rows)
    assert parameters["g1"] == close(1 / 785e3)
    assert parameters["gc"] == close(1 / 555e3)
    rows[2] = ["plus", str(0.02 / 392e3)]
    with pytest.raises(MeasureError):
        model.demodulator_parameters(rows)


def test_bank_takes_the_range_it_is_asked_for():
    # range A 1.0025 pF, range B 8.03 pF, unit 0.4998 pF
    a, b, unit = 1.0025e-12, 8.03e-12, 0.4998e-12
    out = [F0, 1e-12, OMEGA * a, 0, -OMEGA * (a + 0.45e-12), 2e-7, OMEGA * b, 0, -OMEGA * (b + 0.23e-12),
           0, OMEGA * unit]
    into = [F0, 0, -OMEGA * (a + 0.15e-12), 0, -OMEGA * (b + 0.6e-12)]
    rows = [["drive_out", *map(str, out)], ["drive_in", *map(str, into)]]
    range_a = model.bank_parameters(rows, F0, False)
    range_b = model.bank_parameters(rows, F0, True)
    assert range_a["cf"] == close(a) and range_b["cf"] == close(b)
    assert range_a["cbo"] == close(0.45e-12) and range_b["cbo"] == close(0.23e-12)
    assert range_a["cbi"] == close(0.15e-12) and range_b["cbi"] == close(0.6e-12)
    assert range_a["cref"] == close(2 * unit) and range_b["cref"] == close(16 * unit)
    assert range_b["gf"] == close(2e-7)


def test_dut_at_full_scale():
    resistive = model.dut_parameters({"f0": F0}, False, False)
    assert resistive["rdut"] == close(79.577e3, rel=1e-4)
    assert resistive["idut"] == close(1.2566e-6, rel=1e-4)
    capacitive = model.dut_parameters({"f0": 2e6}, True, True)
    assert capacitive["cdut"] == close(16e-12)
    assert capacitive["rdut"] == 0.0


# MODEL OUTPUT

def test_model_output_parsing():
    text = "\n".join(f"{name} = 1.5" for name in model.MODEL_FIGURES)
    assert model.parse_model_output(text)["model_error_pct"] == 1.5
    with pytest.raises(MeasureError):
        model.parse_model_output(text.replace("model_error_pct = 1.5", ""))
    with pytest.raises(MeasureError):
        model.parse_model_output(text.replace("model_error_pct = 1.5", "model_error_pct = 1.5.2"))


def test_parameter_file_round_trip_and_garble(tmp_path):
    parameters = {name: index + 0.5 for index, name in enumerate(model.PARAMETER_ORDER)}
    model.write_parameters(tmp_path / "p.txt", parameters)
    assert model.read_parameters(tmp_path / "p.txt") == parameters
    (tmp_path / "bad.txt").write_text("cf=1e-12\ngm1 -2e-3\n")
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "bad.txt")
    del parameters["cf"]
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "p.txt", parameters)


def test_worst_case_in_both_orders():
    results = [("range a", {"model_error_pct": 0.3}), ("range b", {"model_error_pct": 0.7})]
    assert model.worst_case(results) == ("range b", 0.7)
    assert model.worst_case(results[::-1]) == ("range b", 0.7)


def test_deviation_is_taken_on_the_complex_gain():
    transistors = -1j / (OMEGA * 1e-12)
    assert model.deviation_pct(transistors * 1.01, transistors) == close(1.0)
    # a 1 deg turn is 1.745 %, where the magnitudes agree
    assert model.deviation_pct(transistors * cmath.exp(1j * math.radians(1)), transistors) == close(
        1.7452, rel=1e-4)
    with pytest.raises(MeasureError):
        model.deviation_pct(transistors, 0)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_open_loop_matches_the_hand_solution(tmp_path):
    executable = model.compile_model(tmp_path)
    parameters = {"f0": F0, "cf": 1e-12, "cref": 1e-12, "gm1": -2e-3, "rdut": 79.58e3, "idut": 1.2566e-6}
    figures = model.run_model(executable, parameters, ["+loop=0", "+steps=1024"])
    # two node equations with the defaults of the model for everything else
    cin_total = 0.4e-12 + 10e-12 + 0.07e-12 + 1e-12
    cout_total = 0.3e-12 + 0.4e-12 + 2e-12 + 1e-12
    gm = -2e-3 / (1 + 1j * F0 / 150e6)
    matrix = np.array([[1j * OMEGA * cin_total + 1 / 79.58e3, -1j * OMEGA * 1e-12],
                       [-1j * OMEGA * 1e-12 - gm, 1j * OMEGA * cout_total + 1e-7]])
    vin, vout = np.linalg.solve(matrix, [1, 0])
    gain = vout / (-1 + vin / 79.58e3)
    hand = abs(gain * 1j * OMEGA * 1e-12 - 1) * 100
    assert figures["model_error_pct"] == close(hand, abs=0.05)
    closed = model.run_model(executable, parameters)
    assert closed["model_error_pct"] < hand / 20


# TRANSISTOR RECORD

def write_record(path, gain, cf, stop=58e-6, settled=True):
    rng = np.random.default_rng(3)
    steps = 1 / (F0 * 200) * rng.uniform(0.3, 1.7, size=int(2 * stop * F0 * 200))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    iin = 1.25e-6 * np.exp(1j * 0.4)
    envelope = 1 if settled else 1 - 0.5 * np.exp(-time / 20e-6)
    columns = {
        "time": time,
        "v(vout)": 0.55 + np.real(gain * iin * envelope * np.exp(1j * OMEGA * time)) + 0.011 * np.sin(3 * OMEGA * time),
        "i(vsense)": np.real(iin * np.exp(1j * OMEGA * time)),
        "v(cfm)": 0.1 * np.sin(OMEGA * time),
        "i(vcfm)": -cf * 0.1 * OMEGA * np.cos(OMEGA * time),
        "v(xip.vocm)": np.full_like(time, 0.55),
    }
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    path.write_text(" " + "  ".join(names) + "\n" + "".join(
        " " + "  ".join(f"{value: .12e}" for value in row) + "\n" for row in data))


def test_transistor_gain_from_a_known_record(tmp_path):
    ideal = 1 / (1j * OMEGA * 1e-12)
    write_record(tmp_path / "loop.dat", ideal * 1.004, 1e-12)
    gain, error, cf, _ = model.transistor_gain(tmp_path / "loop.dat")
    # the 3 f0 tone leaks slightly through the linear interpolation
    assert gain == close(ideal * 1.004, rel=2e-4)
    assert error == close(0.4, abs=1e-2)
    assert cf.real == close(1e-12, rel=1e-6)
    assert model.third_harmonic_mv(tmp_path / "loop.dat") == close(11.0, rel=1e-3)


def test_transistor_record_missing_unsettled_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.transistor_gain(tmp_path / "loop.dat")
    write_record(tmp_path / "loop.dat", 1 / (1j * OMEGA * 1e-12), 1e-12, settled=False)
    with pytest.raises(MeasureError):
        model.transistor_gain(tmp_path / "loop.dat")
    (tmp_path / "loop.dat").write_text(" time v(vout)\n 0 0.5\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        model.transistor_gain(tmp_path / "loop.dat")


# DECK RUNNER

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_runner_reads_rows_and_fails_on_errors(tmp_path):
    good = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet x = v(b)\necho \"row level $&x\"\necho \"row done\"\n.endc\n.end\n"
    assert model.table(model.run_deck(tmp_path, "good", good), "level")[0][0] == close(0.75)
    with pytest.raises(MeasureError):
        model.run_deck(tmp_path, "cut", good.replace('echo "row done"\n', ""))
    with pytest.raises(MeasureError):
        model.run_deck(tmp_path, "broken", good.replace("r2 b 0 3k", "r2 b 0 3k\nx1 b 0 nosuchcell"))


def test_derived_figures():
    unity, conversion = model.derived({"g1": 1 / 785e3, "gc": 1 / 555e3, "cint": 14.7e-12})
    assert unity == close((2 / 785e3 + 1 / 555e3) / (2 * math.pi * 14.7e-12))
    # the three branches of a weight-1 resistor give 2 sqrt2 (4/pi) g1 for equal weights
    assert conversion == close(4 / math.pi * 2 * math.sqrt(2) / 785e3, rel=2e-3)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_testbench_passes(tmp_path):
    executable = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "atalockin_tb", "-o", str(executable),
                    str(ROOT / "model" / "atalockin.sv"), str(ROOT / "model" / "atalockin_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, check=True).stdout
    assert "FAIL" not in output
    assert "failures = 0" in output.splitlines()


# SWEEP TABLES

def test_gather_sorts_every_corner_and_refuses_a_bad_table(tmp_path, capsys):
    for corner, rows in (("tt", ["2000000,A,tt,0.5375,84.34,31.0", "200000,A,tt,0.6812,50.27,95.0"]),
                         ("fast_hot", ["200000,B,fast_hot,1.0942,48.32,95.0"])):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "sweep.csv").write_text(model.SWEEP_HEADER + "\n" + "\n".join(rows) + "\n")
    model.gather(tmp_path)
    lines = (tmp_path / "loop_error.txt").read_text().splitlines()
    assert lines[1].split() == ["200", "A", "tt", "0.6812", "50.27", "95.0"]
    assert lines[2].split()[0] == "2000"
    assert lines[3].split()[:3] == ["200", "B", "fast_hot"]
    (tmp_path / "tt" / "sweep.csv").write_text("f0,range\n1,A\n")
    with pytest.raises(MeasureError):
        model.gather(tmp_path)
    with pytest.raises(MeasureError):
        model.gather(tmp_path / "tt" / "nothing")


def test_noise_estimate_by_hand():
    rows = [["sense_noise", "1000000", "12e-9"], ["vref_noise", "1000000", "2e-9"]]
    runs = {True: (rows, [])}
    parameters = {"f0": 1e6, "asense": 9.0, "fsense": 3e6, "g1": 1 / 785e3,
                  "cf": 8e-12, "csrc": 10e-12, "cin": 0.25e-12, "cbi": 0.6e-12}
    current, parts = model.noise_estimate(runs, parameters, 27.0)
    resistor = math.sqrt(4 * 1.380649e-23 * 300.15 * 785e3) / (9 / math.hypot(1, 1 / 3))
    assert parts["resistors_nv"] == close(resistor * 1e9)
    assert current == close(2 * math.pi * 1e6 * 18.85e-12 * math.hypot(12e-9, resistor))
    with pytest.raises(MeasureError):
        model.noise_estimate(runs, dict(parameters, f0=2e6), 27.0)

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import lockin
from measure.lockin import MeasureError
from measure.post import figure, note, run_in_folder

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""
HIGH_FREQUENCY = 20e6     # output pole fit
REMODULATOR_SPAN = 0.3    # differential volts of the limit sweep
SOURCE_CAPACITANCE = 10e-12
LOAD_CAPACITANCE = 2e-12
FULL_SCALE = 0.1          # volts behind the DUT
INTEGRATOR_RESISTANCE = 1e6


# DECKS

def echo_row(kind, expressions, indent="  ", label="$f"):
    """ngspice lines that print the real and imaginary parts of each expression on one row."""
    lines, words = [], []
    for number, expression in enumerate(expressions):
        lines.append(f"{indent}let re{number} = real({expression})")
        lines.append(f"{indent}let im{number} = imag({expression})")
        words.append(f"$&re{number} $&im{number}")
    lines.append(f'{indent}echo "row {kind} {label} ' + " ".join(words) + '"')
    return "\n".join(lines)


def preamble(title, environment, charge_amp=False):
    lines = [title, f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]
    if charge_amp:
        lines.append(f".include {ROOT}/circuits/charge_amp.spice")
    return "\n".join(lines) + "\n"


def amplifier_deck(environment, frequencies, range_b, sweep_file="limit.dat"):
    """Charge amplifier with every block on IIN and the folding nodes, IIN and VOUT held by sources.

    The lock-in blocks sit as in operation with their switches static: the
    demodulators into 0.3 V virtual grounds, the remodulators with LO high
    and their inputs driven, the servo with 1 Gohm across its integrator so
    that its operating point exists. The servo's iin pin reaches IIN through
    a source of its own, so that its share of the VOUT-to-IIN current can be
    told from the amplifier's.
    """
    sweep = " ".join(f"{value:.9g}" for value in frequencies)
    rng, rngb = ("{vdd}", "0") if range_b else ("0", "{vdd}")
    return preamble("atalockin model parameters, amplifier, sense amplifier, remodulator and servo", environment, True) + f"""
vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
xbias ibias ib_ca ib_sa ib_ii ib_iq ib_ri ib_rq ib_sv vref03 vpark vcm vocm vdd 0 bias
vhi hi 0 {{vdd}}
vrng rng 0 {rng}
vrngb rngb 0 {rngb}

vii iin 0 dc 0.3 ac 0
bvo vob 0 v=v(vocm)
vvo vout vob dc 0 ac 0
xca iin vout vref03 fold1 fold2 ib_ca vdd 0 charge_amp

xsa iin vref03 sap san ib_sa vdd 0 sense_amp
vvg virtual 0 0.3
xdi sap san virtual virtual 0 hi 0 hi 0 hi 0 demodulator
xdq sap san virtual virtual 0 hi 0 hi 0 hi 0 demodulator

vcmr cmr 0 0.3
vdiff dif 0 dc 0 ac 0
eop oip cmr dif 0 0.5
eon oin cmr dif 0 -0.5
xri oip oin fold2 fold1 hi 0 ib_ri vdd 0 remodulator
xrq cmr cmr fold2 fold1 hi 0 ib_rq vdd 0 remodulator

vsvi iin servo_iin 0
xsv servo_iin vout vocm rng rngb 0 hi 0 hi 0 hi hi 0 ib_sv vdd 0 dc_servo
ehold xsv.h 0 vob 0 1
ereference xsv.hr 0 vocm 0 1
rhelp xsv.vg xsv.vi 1g

cw1 iin 0 20f
cw2 vout 0 20f
cw3 fold1 0 10f
cw4 fold2 0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1
op
foreach f {sweep}
  alter vii acmag = 1
  alter vvo acmag = 0
  alter vdiff acmag = 0
  ac lin 1 $f $f
{echo_row("input", ["i(vii)", "i(vvo)", "v(sap) - v(san)"])}
  alter vii acmag = 0
  alter vvo acmag = 1
  ac lin 1 $f $f
{echo_row("output", ["i(vii)", "i(vvo)", "i(vsvi)"])}
  alter vvo acmag = 0
  alter vdiff acmag = 1
  ac lin 1 $f $f
{echo_row("remodulator", ["i(vvo)"])}
  alter vdiff acmag = 0
  noise v(sap, san) vii lin 1 $f $f
  let en = inoise_spectrum
  echo "row sense_noise $f $&en"
  noise v(vref03) vii lin 1 $f $f
  let er = onoise_spectrum
  echo "row vref_noise $f $&er"
end
alter vdiff acmag = 0
dc vdiff -{REMODULATOR_SPAN} {REMODULATOR_SPAN} 0.01
set wr_singlescale
wrdata {sweep_file} i(vvo)
echo "row done"
.endc
.end
"""


def integrator_deck(environment):
    """Chopper integrator fed through ideal 1 Mohm resistors, chopper static, hold low."""
    return preamble("atalockin model parameters, chopper integrator", environment) + f"""
vdd vdd 0 {{vdd}}
vcm vcm 0 0.3
iib vdd ib 10u
vch ch 0 {{vdd}}
vchb chb 0 0
vhold hold 0 0
vholdb holdb 0 {{vdd}}
vicm icm 0 0.3
vid id 0 dc 0 ac 1
eip sp icm id 0 0.5
ein sn icm id 0 -0.5
rip sp inp {INTEGRATOR_RESISTANCE:g}
rin sn inn {INTEGRATOR_RESISTANCE:g}
xi inp inn outp outn ch chb hold holdb vcm ib vdd 0 chopper_integrator
clp outp 0 20f
cln outn 0 20f
* The control node takes the output common mode through 1 Gohm.
bctl ctldc 0 v=(v(outp)+v(outn))/2
rctl ctldc xi.ctl 1e9

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let offset = v(outp) - v(outn)
echo "row offset $&offset"
ac lin 1 100 100
""" + echo_row("response", ["v(outp) - v(outn)"], "", "100") + """
echo "row done"
.endc
.end
"""


def demodulator_deck(environment):
    """One demodulator with ideal virtual grounds, one branch closed at a time."""
    return preamble("atalockin model parameters, demodulator branches", environment) + """
vdd vdd 0 {vdd}
vinp inp 0 0.31
vinn inn 0 0.29
voutp outp 0 0.3
voutn outn 0 0.3
vam am 0 0
vamb amb 0 0
vac ac 0 0
vacb acb 0 0
vap ap 0 0
vapb apb 0 0
xd inp inn outp outn am amb ac acb ap apb 0 demodulator

.control
set num_threads=1
op
let high = v(vdd)
set supply = "$&high"
alter vam dc = $supply
op
let current = i(voutp) - i(voutn)
echo "row minus $&current"
alter vam dc = 0
alter vac dc = $supply
op
let current = i(voutp) - i(voutn)
echo "row centre $&current"
alter vac dc = 0
alter vap dc = $supply
op
let current = i(voutp) - i(voutn)
echo "row plus $&current"
echo "row done"
.endc
.end
"""


def bank_deck(environment, frequencies):
    """Both ranges of the bank as two-ports, IIN and VOUT each held by a source, and a lone unit."""
    sweep = " ".join(f"{value:.9g}" for value in frequencies)
    return preamble("atalockin model parameters, feedback bank", environment) + f"""
vdd vdd 0 {{vdd}}
vpark vpark 0 0.3
vrng_a rng_a 0 0
vrngb_a rngb_a 0 {{vdd}}
vsi_a iin_a 0 dc 0.3 ac 0
vso_a out_a 0 dc 0.55 ac 0
xa iin_a out_a vpark rng_a rngb_a 0 cf_bank
vrng_b rng_b 0 {{vdd}}
vrngb_b rngb_b 0 0
vsi_b iin_b 0 dc 0.3 ac 0
vso_b out_b 0 dc 0.55 ac 0
xb iin_b out_b vpark rng_b rngb_b 0 cf_bank
vsi_u iin_u 0 dc 0.3
vso_u out_u 0 dc 0.55 ac 0
xu iin_u out_u cap_cmim w=18.2u l=18.2u

.control
set num_threads=1
foreach f {sweep}
  alter vso_a acmag = 1
  alter vso_b acmag = 1
  alter vso_u acmag = 1
  alter vsi_a acmag = 0
  alter vsi_b acmag = 0
  ac lin 1 $f $f
{echo_row("drive_out", ["i(vsi_a)", "i(vso_a)", "i(vsi_b)", "i(vso_b)", "i(vsi_u)"])}
  alter vso_a acmag = 0
  alter vso_b acmag = 0
  alter vso_u acmag = 0
  alter vsi_a acmag = 1
  alter vsi_b acmag = 1
  ac lin 1 $f $f
{echo_row("drive_in", ["i(vsi_a)", "i(vsi_b)"])}
end
echo "row done"
.endc
.end
"""


def servo_deck(environment, frequencies):
    """The servo_feedthrough bench's circuit: the servo's transadmittance from its vout pin into IIN, both ranges."""
    text = (ROOT / "benches" / "servo_feedthrough.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.split(".control", 1)[0].replace("$ROOT", str(ROOT))
    sweep = " ".join(f"{value:.9g}" for value in frequencies)
    return preamble(title, environment) + body + f"""
.control
set num_threads=1
foreach range 0 1
  alterparam range_b = $range
  reset
  op
  alter vdrive acmag = 1
  foreach f {sweep}
    ac lin 1 $f $f
{echo_row("servo_$range", ["i(vground) / v(servo_vout)"], "    ")}
  end
end
echo "row done"
.endc
.end
"""


def loop_deck(environment, bench):
    """The transistor loop of a whole-loop bench, with the same frame and stimulus."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.split(".control", 1)[0].replace("$ROOT", str(ROOT))
    return preamble(title, environment) + body + f"""
.control
set num_threads=1
set linked = `ln -sf {ROOT}/build/clockgen/clockgen.vvp clockgen.vvp && test -f clockgen.vvp && echo 1 || echo 0`
if $linked eq 0
  echo "build/clockgen/clockgen.vvp is missing"
  quit 1
end
save v(vout) i(vsense) v(cfm) i(vcfm) v(xip.vocm)
set xtrtol=7
tran 5n 58u
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(vout) i(vsense) v(cfm) i(vcfm) v(xip.vocm)
echo "row done"
.endc
.end
"""


# RUNNING

def environment_of(folder):
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise MeasureError("missing in the environment: " + ", ".join(missing))
    for name in needed[:2]:
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ["PDK_ROOT"]))
    return dict(os.environ)


def run_deck(folder, name, text):
    """Run one deck in the folder and return its 'row' lines; any failure raises."""
    (folder / f"{name}.sp").write_text(text)
    # Notes go to stderr, apart, so that they never split a row on stdout.
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        # The frame and the levels above the leaves include $ROOT, which ngspice takes from the environment.
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes,
                                env=dict(os.environ, ROOT=str(ROOT)))
    output = (folder / f"{name}.log").read_text(errors="replace")
    messages = (folder / f"{name}.err").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice {name} exited with {result.returncode}, see {folder / (name + '.log')}")
    # A failed gmin step is followed by source stepping, and is no failure by itself.
    for line in (output + "\n" + messages).splitlines():
        if re.search(r"^Error|fatal|failed|Timestep too small", line, re.IGNORECASE) and "gmin stepping failed" not in line:
            raise MeasureError(f"ngspice {name}: {line.strip()}")
    rows = parse_rows(output)
    if not rows or rows[-1] != ["done"]:
        raise MeasureError(f"ngspice {name} stopped before its last line")
    return rows[:-1]


def parse_rows(output):
    rows = []
    for line in output.splitlines():
        if line.startswith("row "):
            words = line.split()[1:]
            for word in words[1:]:
                try:
                    float(word)
                except ValueError:
                    raise MeasureError(f"unreadable row: {line}") from None
            rows.append(words)
    return rows


def table(rows, kind):
    """Rows of one kind as lists of floats."""
    found = [[float(word) for word in row[1:]] for row in rows if row[0] == kind]
    if not found:
        raise MeasureError(f"no '{kind}' rows")
    return found


# PARAMETERS

def at_frequency(rows, kind, frequency):
    for row in table(rows, kind):
        if abs(row[0] / frequency - 1) < 1e-6:
            values = row[1:]
            return [complex(values[i], values[i + 1]) for i in range(0, len(values) - 1, 2)]
    raise MeasureError(f"no '{kind}' row at {frequency:g} Hz")


def pole_fit(low, high, low_frequency, high_frequency):
    """Corner frequency of a first-order low-pass from its values at a low and a high frequency."""
    ratio = high / low
    if ratio == 0:
        raise MeasureError("zero response at the pole-fit frequency")
    lag = (1 / ratio).imag
    if lag <= 0:
        raise MeasureError(f"no lag at {high_frequency:g} Hz to fit a pole to")
    return (high_frequency - low_frequency) / lag


def single_pole(response, frequency):
    """DC gain and pole of a first-order response from its value at one frequency."""
    phase = -cmath.phase(response)
    if not 0 < phase < math.pi / 2:
        raise MeasureError(f"phase {math.degrees(-phase):.2f} deg is not that of one pole")
    pole = frequency / math.tan(phase)
    return abs(response) * math.hypot(1, frequency / pole), pole


def limit_fit(sweep, transconductance):
    """Current limit of I = imax tanh(gr v / imax) that fits the swept remodulator best."""
    if transconductance == 0:
        raise MeasureError("remodulator transconductance is zero")
    middle = min(sweep, key=lambda row: abs(row[0]))[1]
    points = [(volts, current - middle) for volts, current in sweep]
    biggest = max(abs(current) for _, current in points)
    if biggest == 0:
        raise MeasureError("the remodulator sweep carries no current")
    best, best_cost = None, None
    for step in range(1, 400):
        candidate = biggest * (1 + step * 0.01)
        cost = sum((candidate * math.tanh(transconductance * volts / candidate) - current) ** 2
                   for volts, current in points)
        if best_cost is None or cost < best_cost:
            best, best_cost = candidate, cost
    return best


def read_sweep(path):
    """Two columns of a wrdata file with its header, the swept source and a current."""
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing")
    points = []
    for line in Path(path).read_text().splitlines()[1:]:
        words = line.split()
        try:
            points.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable line '{line}'") from None
    if len(points) < 5:
        raise MeasureError(f"{path} holds {len(points)} points")
    return points


def amplifier_parameters(rows, f0, sweep):
    omega = 2 * math.pi * f0
    input_f0 = at_frequency(rows, "input", f0)
    output_f0 = at_frequency(rows, "output", f0)
    low = at_frequency(rows, "input", f0 / 10)
    high = at_frequency(rows, "input", HIGH_FREQUENCY)
    remodulator_low = at_frequency(rows, "remodulator", f0 / 10)[0]
    into_iin, into_vout, sense = input_f0
    # i(vsvi) flows into the servo's iin pin, so the sum is the amplifier's own
    # current into IIN per VOUT volt.
    total, output, servo_pin = output_f0
    own = total + servo_pin
    gain, pole = single_pole(sense, f0)
    transconductance = remodulator_low.real
    return {
        "cin": -into_iin.imag / omega,
        "gin": -into_iin.real,
        "gm1": low[1].real,
        "f2": pole_fit(low[1], high[1], f0 / 10, HIGH_FREQUENCY),
        "cout": -output.imag / omega,
        "go": -output.real,
        "gsv": own.real,
        "csv": own.imag / omega,
        "asense": gain,
        "fsense": pole,
        "gr": transconductance,
        "imax": limit_fit(sweep, transconductance),
    }


def integrator_parameters(rows):
    offset = table(rows, "offset")[0][0]
    _, real, imaginary = table(rows, "response")[0]
    inverse = 1 / complex(real, imaginary)
    if inverse.real >= 0 or inverse.imag >= 0:
        raise MeasureError(f"integrator response {real:g}{imaginary:+g}j is not that of an inverting integrator")
    gain = -1 / inverse.real
    return {"a0": gain, "cint": -inverse.imag / (2 * math.pi * 100 * INTEGRATOR_RESISTANCE), "vos": offset / gain}


def demodulator_parameters(rows):
    minus, centre, plus = (table(rows, kind)[0][0] / 0.02 for kind in ("minus", "centre", "plus"))
    if min(minus, centre, plus) <= 0:
        raise MeasureError("a demodulator branch conducts no current")
    if abs(minus / plus - 1) > 0.01:
        raise MeasureError(f"the weight-1 branches differ: {minus:g} and {plus:g} S")
    return {"g1": (minus + plus) / 2, "gc": centre}


def bank_parameters(rows, f0, range_b):
    omega = 2 * math.pi * f0
    out = at_frequency(rows, "drive_out", f0)
    into = at_frequency(rows, "drive_in", f0)
    feedback, vout_side = (out[2], out[3]) if range_b else (out[0], out[1])
    iin_side = into[1] if range_b else into[0]
    unit = out[4].imag / omega
    cf = feedback.imag / omega
    return {
        "cf": cf,
        "gf": feedback.real,
        "cbo": -vout_side.imag / omega - cf,
        "cbi": -iin_side.imag / omega - cf,
        "cref": unit * (16 if range_b else 2),
    }


def servo_admittance(rows, f0, range_b):
    """The servo's current into IIN per volt at its vout pin, at f0, from the servo_feedthrough circuit."""
    return at_frequency(rows, f"servo_{1 if range_b else 0}", f0)[0]


def block_runs(folder, environment, frequencies, ranges=(False, True)):
    """Every block run of one corner, each deck once for all the frequencies."""
    points = sorted({HIGH_FREQUENCY, *frequencies, *(f / 10 for f in frequencies)})
    runs = {"integrator": run_deck(folder, "integrator", integrator_deck(environment)),
            "demodulator": run_deck(folder, "demodulator", demodulator_deck(environment)),
            "bank": run_deck(folder, "bank", bank_deck(environment, sorted(set(frequencies)))),
            "servo": run_deck(folder, "servo", servo_deck(environment, sorted(set(frequencies))))}
    for range_b in ranges:
        name = "amplifier_" + ("b" if range_b else "a")
        rows = run_deck(folder, name, amplifier_deck(environment, points, range_b, f"{name}_limit.dat"))
        runs[range_b] = (rows, read_sweep(folder / f"{name}_limit.dat"))
    return runs


def parameters_at(runs, f0, range_b):
    """The model's parameters at f0 in one range, from one corner's block runs."""
    rows, sweep = runs[range_b]
    parameters = {"f0": f0, "csrc": SOURCE_CAPACITANCE, "cload": LOAD_CAPACITANCE}
    parameters.update(amplifier_parameters(rows, f0, sweep))
    parameters.update(integrator_parameters(runs["integrator"]))
    parameters.update(demodulator_parameters(runs["demodulator"]))
    parameters.update(bank_parameters(runs["bank"], f0, range_b))
    return with_servo(parameters, servo_admittance(runs["servo"], f0, range_b))


def with_servo(parameters, servo):
    """gsv and csv: the amplifier's own VOUT-to-IIN admittance plus the servo's."""
    omega = 2 * math.pi * parameters["f0"]
    return dict(parameters, gsv=parameters["gsv"] + servo.real, csv=parameters["csv"] + servo.imag / omega)


def dut_parameters(parameters, range_b, capacitive):
    """The DUT at full scale, 0.2 V at VOUT from 0.1 V behind a resistor or a capacitor."""
    omega = 2 * math.pi * parameters["f0"]
    current = 2 * FULL_SCALE * omega * (8e-12 if range_b else 1e-12)
    dut = dict(parameters)
    if capacitive:
        dut.update(rdut=0.0, cdut=current / (omega * FULL_SCALE))
    else:
        dut.update(rdut=FULL_SCALE / current, cdut=0.0)
    dut["idut"] = current
    return dut


# MODEL

MODEL_FIGURES = ["model_gain_re", "model_gain_im", "model_error_pct", "model_phase_deg", "model_settle_us",
                 "model_settle_left_pct"]
SETTLE_LIMIT_PCT = 0.02   # as the transistor benches' settle check
PARAMETER_ORDER = ["f0", "cf", "gf", "cref", "cbi", "cbo", "csrc", "cin", "gin", "cout", "cload", "go", "gm1", "f2",
                   "gsv", "csv", "asense", "fsense", "g1", "gc", "cint", "a0", "vos", "gr", "imax",
                   "idut", "rdut", "cdut"]


def compile_model(folder):
    target = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "atalockin_run", "-o", str(target),
                             str(ROOT / "model" / "atalockin.sv")], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasureError("iverilog could not build the model: " + (result.stderr or result.stdout).strip())
    return target


def write_parameters(path, parameters):
    missing = [name for name in PARAMETER_ORDER if name not in parameters]
    if missing:
        raise MeasureError("model parameters missing: " + ", ".join(missing))
    lines = [f"{name}={parameters[name]:.9g}" for name in PARAMETER_ORDER]
    path.write_text("\n".join(lines) + "\n")
    return lines


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasureError(f"{path}:{number}: not name=value")
        try:
            parameters[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{value}' is not a number") from None
    return parameters


def run_model(executable, parameters, extra=()):
    arguments = [f"+{name}={parameters[name]:.12g}" for name in PARAMETER_ORDER if name in parameters]
    # The first of two equal plusargs wins, so the extras go first.
    result = subprocess.run(["vvp", "-n", str(executable), *extra, *arguments], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() and "fatal" in result.stdout:
        raise MeasureError("model run failed: " + (result.stdout + result.stderr).strip()[-400:])
    return parse_model_output(result.stdout)


def parse_model_output(text):
    figures = {}
    for line in text.splitlines():
        if line.startswith("model_"):
            name, equals, value = line.partition(" = ")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable model line: {line}") from None
        elif "fatal" in line.lower():
            raise MeasureError("model: " + line.strip())
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise MeasureError("model printed no " + ", ".join(missing))
    if any(not math.isfinite(value) for value in figures.values()):
        raise MeasureError("model printed a value that is not finite")
    return figures


def run_periods(f0):
    """f0 periods of a model run: hold, 32 us of acquisition in whole chopper periods, three more, at least 56."""
    return max(56, 16 + 8 * math.ceil(32e-6 * f0 / 8 - 1e-9) + 24)


def check_settled(figures, label):
    if figures["model_settle_left_pct"] > SETTLE_LIMIT_PCT:
        raise MeasureError(f"model not settled in {label}: {figures['model_settle_left_pct']:.4f} % "
                           f"between the last two chopper periods")
    return figures


def model_gain(figures):
    return complex(figures["model_gain_re"], figures["model_gain_im"])


# TRANSISTORS

def transistor_gain(path, f0=1e6, chop_period=8e-6, release=2e-6):
    """Complex gain, loop error and standalone Cf of a whole-loop record, as measure.post takes them."""
    signals = lockin.read_waveforms(path, ["v(vout)", "i(vsense)", "v(cfm)", "i(vcfm)"])
    time = signals["time"]
    remaining = lockin.settle_check(time, signals["v(vout)"], f0, chop_period, release)
    start, stop = lockin.last_periods(time, chop_period, release, 2)
    vout = lockin.detrended_phasor(time, signals["v(vout)"], f0, start, stop)
    iin = lockin.detrended_phasor(time, signals["i(vsense)"], f0, start, stop)
    cf = lockin.capacitance(time, signals["v(cfm)"], signals["i(vcfm)"], f0, start, stop)
    error, _ = lockin.loop_error(vout, iin, cf, f0)
    return lockin.gain(vout, iin), error, cf, remaining


def third_harmonic_mv(path, f0=1e6, chop_period=8e-6, release=2e-6):
    """VOUT at 3 f0 over the same window, the square-wave remodulator current's mark."""
    signals = lockin.read_waveforms(path, ["v(vout)"])
    start, stop = lockin.last_periods(signals["time"], chop_period, release, 2)
    return abs(lockin.phasor(signals["time"], signals["v(vout)"], 3 * f0, start, stop)) * 1e3


def deviation_pct(model, transistors):
    if transistors == 0:
        raise MeasureError("transistor gain is zero")
    return abs(model / transistors - 1) * 100


# COMMANDS

def print_parameters(label, lines):
    for line in lines:
        note(f"{label} {line}")


def derived(parameters):
    """Integrator unity-gain frequency over all three branches, and the mixers' conversion of an f0 tone."""
    unity = (2 * parameters["g1"] + parameters["gc"]) / (2 * math.pi * parameters["cint"])
    conversion = 4 / math.pi * (math.sqrt(2) * parameters["g1"] + parameters["gc"])
    return unity, conversion


def agreement(folder):
    environment = environment_of(folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        loop = pool.submit(run_deck, folder, "loop", loop_deck(environment, "error_a_res"))
        runs = block_runs(folder, environment, [1e6], ranges=(False,))
        parameters = dut_parameters(parameters_at(runs, 1e6, False), False, False)
        lines = write_parameters(folder / "model_parameters.txt", parameters)
        print_parameters("parameter", lines)
        unity, conversion = derived(parameters)
        note(f"integrator unity-gain frequency {unity * 1e-3:.4g} kHz, I and Q conversion {conversion * 1e6:.4g} uS at f0")
        figures = check_settled(run_model(compile_model(folder), parameters), "the agreement case")
        loop.result()
    gain, error, cf, remaining = transistor_gain(folder / "loop.dat")
    model = model_gain(figures)
    note(f"transistors: |G| {abs(gain):.6g} V/A, phase {math.degrees(cmath.phase(gain)):.4f} deg, "
         f"standalone Cf {cf.real * 1e12:.6g} pF, settle check {remaining * 100:.5f} % left")
    note(f"model: |G| {abs(model):.6g} V/A, phase {math.degrees(cmath.phase(model)):.4f} deg, "
         f"settled {figures['model_settle_us']:.1f} us after reset")
    note(f"VOUT at 3 f0: transistors {third_harmonic_mv(folder / 'loop.dat'):.4g} mV, "
         f"model {figures.get('model_third_mv', float('nan')):.4g} mV")
    figure("transistor_error_pct", error)
    figure("model_error_pct", figures["model_error_pct"])
    figure("gain_dev_pct", deviation_pct(model, gain))


CASES = [(range_b, capacitive) for range_b in (False, True) for capacitive in (False, True)]


def case_label(range_b, capacitive):
    return f"range {'b' if range_b else 'a'}, {'capacitive' if capacitive else 'resistive'}"


def corner_errors(folder, runs, f0, executable):
    """Model loop error of every range and DUT at one f0, with this corner's blocks."""
    results = []
    for range_b in (False, True):
        parameters = parameters_at(runs, f0, range_b)
        lines = write_parameters(folder / f"model_parameters_{f0 / 1e6:g}mhz_{'b' if range_b else 'a'}.txt",
                                 dut_parameters(parameters, range_b, False))
        print_parameters(f"{f0 / 1e6:g} MHz range {'b' if range_b else 'a'}", lines)
        for capacitive in (False, True):
            label = case_label(range_b, capacitive)
            figures = run_model(executable, dut_parameters(parameters, range_b, capacitive), [f"+periods={run_periods(f0)}"])
            results.append((label, check_settled(figures, label)))
    return results


def worst_case(results):
    """Label and loop error of the worst case."""
    error = lockin.worst([figures["model_error_pct"] for _, figures in results], "max")
    return next(label for label, figures in results if figures["model_error_pct"] == error), error


def model_2mhz(folder):
    environment = environment_of(folder)
    results = corner_errors(folder, block_runs(folder, environment, [2e6]), 2e6, compile_model(folder))
    for label, figures in results:
        note(f"{label}: error {figures['model_error_pct']:.4f} %, phase {figures['model_phase_deg']:.4f} deg, "
             f"settled {figures['model_settle_us']:.1f} us after reset")
    label, error = worst_case(results)
    note(f"worst: {label}")
    for part, figures in results:
        figure("error_" + part.replace("range ", "").replace(", ", "_")[:5] + "_pct", figures["model_error_pct"])
    figure("error_pct", error)


BOLTZMANN = 1.380649e-23


def noise_estimate(runs, parameters, temperature):
    """In-band input noise in A/rtHz: sensing path and demodulator resistors, as a voltage on IIN's capacitance.

    The lock-in loop holds IIN at the sensing path's reference in its band,
    so IIN carries that path's noise: the sense amplifier with VREF03 as it
    sees them, and each weight-1 resistor's thermal noise divided by the
    sense gain at f0.
    """
    f0 = parameters["f0"]
    rows, _ = runs[True] if True in runs else runs[False]
    sense = next((row[1] for row in table(rows, "sense_noise") if abs(row[0] / f0 - 1) < 1e-6), None)
    reference = next((row[1] for row in table(rows, "vref_noise") if abs(row[0] / f0 - 1) < 1e-6), None)
    if sense is None or reference is None:
        raise MeasureError(f"no noise rows at {f0:g} Hz")
    gain = parameters["asense"] / abs(1 + 1j * f0 / parameters["fsense"])
    resistor = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) / parameters["g1"]) / gain
    capacitance = parameters["cf"] + parameters["csrc"] + parameters["cin"] + parameters["cbi"]
    omega = 2 * math.pi * f0
    parts = {"sense_nv": sense * 1e9, "vref03_nv": reference * 1e9, "resistors_nv": resistor * 1e9,
             "iin_pf": capacitance * 1e12}
    total = omega * capacitance * math.hypot(sense, resistor)
    return total, parts


SWEEP_FREQUENCIES = [200e3, 500e3, 1e6, 2e6]
SWEEP_HEADER = "f0_hz,range,corner,error_pct,margin_deg,settle_us"


def sweep(folder):
    """Loop error, lock-in margin and acquisition over f0 in both ranges, and the in-band noise estimate."""
    environment = environment_of(folder)
    corner = environment.get("SIGNOFF_CORNER", "")
    temperature = float(environment.get("SIGNOFF_TEMP", "27"))
    runs = block_runs(folder, environment, SWEEP_FREQUENCIES)
    executable = compile_model(folder)
    lines = [SWEEP_HEADER]
    for f0 in SWEEP_FREQUENCIES:
        for range_b in (False, True):
            parameters = parameters_at(runs, f0, range_b)
            length = [f"+periods={run_periods(f0)}"]
            label = f"{f0 * 1e-3:g} kHz, range {'b' if range_b else 'a'}"
            resistive = check_settled(run_model(executable, dut_parameters(parameters, range_b, False), length), label)
            capacitive = check_settled(run_model(executable, dut_parameters(parameters, range_b, True), length), label)
            plant = run_model(executable, dut_parameters(parameters, range_b, False), ["+plant=1"])
            if "model_rotation_deg" not in plant:
                raise MeasureError("the plant run printed no rotation")
            error = max(resistive["model_error_pct"], capacitive["model_error_pct"])
            margin = 90 - abs(plant["model_rotation_deg"])
            settle = max(resistive["model_settle_us"], capacitive["model_settle_us"])
            lines.append(f"{f0:.0f},{'B' if range_b else 'A'},{corner},{error:.4f},{margin:.2f},{settle:.1f}")
            note(lines[-1])
    (folder / "sweep.csv").write_text("\n".join(lines) + "\n")
    for range_b in (False, True):
        write_parameters(folder / f"model_parameters_1mhz_{'b' if range_b else 'a'}.txt",
                         dut_parameters(parameters_at(runs, 1e6, range_b), range_b, False))
    current, parts = noise_estimate(runs, parameters_at(runs, 1e6, True), temperature)
    (folder / "noise.csv").write_text("corner,in_pa_rthz,sense_nv,vref03_nv,resistors_nv,iin_pf\n" + f"{corner},{current * 1e12:.3f}," + ",".join(f"{parts[name]:.3f}" for name in ("sense_nv", "vref03_nv", "resistors_nv", "iin_pf")) + "\n")
    note("in-band noise estimate, 1 MHz, range B: " + ", ".join(f"{name} {value:.3f}" for name, value in parts.items()))
    figure("noise_estimate_pa_rthz", current * 1e12)
    figure("worst_error_pct", max(float(line.split(",")[3]) for line in lines[1:]))
    figure("worst_margin_deg", min(float(line.split(",")[4]) for line in lines[1:]))


def gather(folder):
    """One plain table of every corner's sweep under a run folder, and the noise estimates."""
    tables = sorted(Path(folder).rglob("sweep.csv"))
    if not tables:
        raise MeasureError(f"no sweep.csv under {folder}")
    rows = []
    for path in tables:
        lines = path.read_text().splitlines()
        if not lines or lines[0] != SWEEP_HEADER:
            raise MeasureError(f"{path} has no sweep header")
        rows.extend(line.split(",") for line in lines[1:])
    rows.sort(key=lambda row: (row[1], row[2], float(row[0])))
    text = "f0_khz  range  corner     error_pct  margin_deg  settle_us\n" + "".join(
        f"{float(row[0]) / 1e3:6.0f}  {row[1]:5}  {row[2]:9}  {float(row[3]):9.4f}  {float(row[4]):10.2f}  {float(row[5]):9.1f}\n"
        for row in rows)
    (Path(folder) / "loop_error.txt").write_text(text)
    print(text, end="")
    for path in sorted(Path(folder).rglob("noise.csv")):
        print(path.read_text().splitlines()[-1])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("command", choices=["agreement", "model_2mhz", "sweep", "gather"])
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    commands = {"agreement": agreement, "model_2mhz": model_2mhz, "sweep": sweep, "gather": gather}
    return run_in_folder("measure.model", options.command, options.dir, commands[options.command])


if __name__ == "__main__":
    sys.exit(main())

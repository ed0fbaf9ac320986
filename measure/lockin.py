import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    pass


# READING WAVEFORMS

def _column_key(name):
    key = name.strip().lower()
    if key.endswith("#branch"):
        return "i(" + key[: -len("#branch")] + ")"
    if "(" not in key and key != "time":
        return "v(" + key + ")"
    return key


def read_waveforms(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    # Leading comment lines are skipped for the generated test cases. ngspice writes none.
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0][1].split()
    keys = [_column_key(name) for name in header]
    if not keys or keys[0] != "time":
        raise MeasureError(f"{path}: header line does not start with 'time'")
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}: repeated column in header (is wr_singlescale set?)")
    wanted = ["time"] + [_column_key(name) for name in columns]
    missing = [name for name, key in zip(["time"] + list(columns), wanted) if key not in keys]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")

    rows, numbers = [], []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(keys):
            raise MeasureError(f"{path}:{number}: expected {len(keys)} fields, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
            numbers.append(number)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = numbers[int(np.argmax(~np.all(np.isfinite(data), axis=1)))]
        raise MeasureError(f"{path}:{bad}: NaN or infinite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        bad = numbers[int(np.argmax(np.diff(time) < 0)) + 1]
        raise MeasureError(f"{path}:{bad}: time goes backwards")

    return {name: data[:, keys.index(key)] for name, key in zip(["time"] + list(columns), wanted)}


# PIECEWISE-LINEAR INTEGRATION

def _kernels(theta):
    # Integrals of exp(-j theta s) and s exp(-j theta s) over s in [0, 1]. The
    # closed forms cancel badly for short steps, so a series is used there.
    theta = np.asarray(theta, dtype=float)
    small = np.abs(theta) < 0.1
    a = np.empty(theta.shape, dtype=complex)
    b = np.empty(theta.shape, dtype=complex)

    z = -1j * theta[small]
    term = np.ones_like(z)
    a_small = np.zeros_like(z)
    b_small = np.zeros_like(z)
    for n in range(9):
        if n:
            term = term * z / n
        a_small += term / (n + 1)
        b_small += term / (n + 2)
    a[small] = a_small
    b[small] = b_small

    z = -1j * theta[~small]
    ez = np.exp(z)
    a[~small] = (ez - 1) / z
    b[~small] = (ez * (z - 1) + 1) / z**2
    return a, b


def _segments(t0, t1, x0, x1, frequency):
    step = t1 - t0
    omega = 2 * math.pi * frequency
    a, b = _kernels(omega * step)
    return np.exp(-1j * omega * t0) * step * (x0 * (a - b) + x1 * b)


class Integral:
    """Integrals of samples times exp(-j 2 pi f t), the samples linear between time points."""

    def __init__(self, time, values, frequency):
        self.time = np.asarray(time, dtype=float)
        self.values = np.asarray(values, dtype=float)
        self.frequency = frequency
        self.slack = 1e-6 / frequency if frequency else 1e-12
        self.running = self._running(self.values)

    def _running(self, samples):
        pieces = _segments(self.time[:-1], self.time[1:], samples[:-1], samples[1:], self.frequency)
        return np.concatenate([[0j], np.cumsum(pieces)])

    def _at(self, samples, running, instants):
        first, last = self.time[0], self.time[-1]
        if np.any(instants < first - self.slack) or np.any(instants > last + self.slack):
            raise MeasureError(
                f"window [{instants.min() * 1e6:.4f}, {instants.max() * 1e6:.4f}] us "
                f"does not fit in the data [{first * 1e6:.4f}, {last * 1e6:.4f}] us")
        instants = np.clip(instants, first, last)
        index = np.clip(np.searchsorted(self.time, instants, side="right") - 1, 0, len(self.time) - 2)
        start = self.time[index]
        span = self.time[index + 1] - start
        fraction = np.divide(instants - start, span, out=np.zeros_like(span), where=span > 0)
        x0 = samples[index]
        inside = x0 + fraction * (samples[index + 1] - x0)
        return running[index] + _segments(start, instants, x0, inside, self.frequency)

    def integral(self, start, stop, samples=None):
        """Integral over [start, stop], of the values or of other samples on the same time points."""
        if samples is None:
            samples, running = self.values, self.running
        else:
            samples = np.asarray(samples, dtype=float)
            running = self._running(samples)
        start = np.atleast_1d(np.asarray(start, dtype=float))
        stop = np.atleast_1d(np.asarray(stop, dtype=float))
        return self._at(samples, running, stop) - self._at(samples, running, start)

    def raw(self, start, stop, samples=None):
        start = np.atleast_1d(np.asarray(start, dtype=float))
        stop = np.atleast_1d(np.asarray(stop, dtype=float))
        cycles = (stop - start) * self.frequency
        if np.any(np.abs(cycles - np.round(cycles)) > 1e-6) or np.any(np.round(cycles) < 1):
            raise MeasureError(f"window is not a whole number of periods at {self.frequency:g} Hz")
        return 2 * self.integral(start, stop, samples) / (stop - start)

    def phasor(self, start, stop):
        # Linear interpolation between samples loses about (w h)^2 / 12 of a tone,
        # which is more than the settle limit at 50 points a period. Run a unit
        # cosine and sine on the same samples and solve for the amplitude that
        # reproduces the raw result, so a pure tone is exact on any grid.
        angle = 2 * math.pi * self.frequency * self.time
        raw = self.raw(start, stop)
        cosine = self.raw(start, stop, np.cos(angle))
        sine = self.raw(start, stop, np.sin(angle))
        determinant = sine.real * cosine.imag - cosine.real * sine.imag
        real = (sine.real * raw.imag - sine.imag * raw.real) / determinant
        imaginary = (cosine.real * raw.imag - cosine.imag * raw.real) / determinant
        return real + 1j * imaginary

    def detrended_phasor(self, start, stop):
        # A drifting DC level leaks into the tone: a ramp of slope a over whole
        # periods reads as 2 a / w. Fit the tone and a ramp about the window
        # centre together. The equations are the raw result and the first
        # moment of the samples about the centre, each matched against the same
        # quantities of a unit cosine, sine and ramp on the same samples.
        start = np.atleast_1d(np.asarray(start, dtype=float))
        stop = np.atleast_1d(np.asarray(stop, dtype=float))
        centre = (start + stop) / 2
        angle = 2 * math.pi * self.frequency * self.time
        bases = [np.cos(angle), np.sin(angle), self.time]
        flat = Integral(self.time, self.values, 0.0)

        def equations(samples):
            raw = self.raw(start, stop, samples)
            moment = (flat.integral(start, stop, samples * self.time)
                      - centre * flat.integral(start, stop, samples)).real
            return np.stack([raw.real, raw.imag, moment], axis=-1)

        matrix = np.stack([equations(base) for base in bases], axis=-1)
        right = equations(self.values)
        scale = np.array([1.0, 1.0, 1.0 / max(np.max(stop - start) ** 2, 1e-30)])
        coefficients = np.linalg.solve(matrix * scale[:, None], (right * scale)[..., None])[..., 0]
        return coefficients[..., 0] - 1j * coefficients[..., 1]


def phasor(time, values, frequency, start, stop):
    """Peak complex amplitude X of x(t) = Re(X exp(j 2 pi f t)) over [start, stop]."""
    return complex(Integral(time, values, frequency).phasor(start, stop)[0])


def detrended_phasor(time, values, frequency, start, stop):
    """As phasor, fitted together with a DC ramp so that a drifting level does not leak in."""
    return complex(Integral(time, values, frequency).detrended_phasor(start, stop)[0])


def tone_phasors(time, values, frequencies, start, stop):
    """Phasors of several tones fitted together over one window, with a DC level and a ramp.

    A strong tone leaks into a weak one through the interpolation between
    samples, and a drifting level leaks into every tone, so every tone that
    matters is listed and all are solved for jointly with the DC and ramp terms.
    The equations are the raw integral at each frequency, the mean and the
    first moment about the window centre.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    centre = (start + stop) / 2
    bases = []
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * time
        bases += [np.cos(angle), -np.sin(angle)]
    bases += [np.ones_like(time), time - centre]

    integrals = [Integral(time, values, frequency) for frequency in frequencies]
    flat = Integral(time, values, 0.0)
    span = stop - start

    def equations(samples):
        rows = []
        for integral in integrals:
            raw = integral.raw(start, stop, samples)[0]
            rows += [raw.real, raw.imag]
        rows.append(flat.integral(start, stop, samples)[0].real / span)
        rows.append(flat.integral(start, stop, samples * (time - centre))[0].real / span**2)
        return rows

    matrix = np.array([equations(base) for base in bases]).T
    solution = np.linalg.solve(matrix, np.array(equations(values)))
    return [complex(solution[2 * k], solution[2 * k + 1]) for k in range(len(frequencies))]


def mean(time, values, start, stop):
    integral = Integral(time, values, 0.0)
    return float(integral.integral(start, stop)[0].real / (stop - start))


# CHOPPER WINDOWS

def chopper_windows(time, chop_period, origin, count):
    """The last `count` whole chopper periods on the grid origin + k * chop_period."""
    periods = math.floor((time[-1] - origin) / chop_period + 1e-6)
    if periods < count or origin < time[0] - 1e-6 * chop_period:
        raise MeasureError(
            f"{count} whole chopper period(s) of {chop_period * 1e6:g} us after {origin * 1e6:g} us "
            f"do not fit in data ending at {time[-1] * 1e6:.4f} us")
    ends = origin + chop_period * np.arange(periods - count + 1, periods + 1)
    return [(end - chop_period, end) for end in ends]


def last_periods(time, chop_period, origin, count):
    windows = chopper_windows(time, chop_period, origin, count)
    return windows[0][0], windows[-1][1]


def settle_check(time, values, f0, chop_period, origin, limit=2e-4, floor=None):
    """Fail unless the error left after the last chopper period, extrapolated from the last three, is within `limit`.

    The phasor steps d1 and d2 between the last three chopper periods are taken
    as a geometric tail of ratio r = |d2| / |d1|, whose remainder after the last
    period is at most |d2| r / (1 - r). Steps below `floor` (default limit / 10)
    are the ripple floor of a settled run and need no ratio. Returns the
    remaining error relative to the last phasor.
    """
    floor = limit / 10 if floor is None else floor
    integral = Integral(time, values, f0)
    windows = chopper_windows(time, chop_period, origin, 3)
    phasors = [complex(integral.detrended_phasor(start, stop)[0]) for start, stop in windows]
    last = phasors[-1]
    if last == 0:
        raise NotSettled("phasor of the last chopper period is zero")
    step1 = abs(phasors[1] - phasors[0]) / abs(last)
    step2 = abs(phasors[2] - phasors[1]) / abs(last)
    if max(step1, step2) <= floor:
        remaining = step2
    elif step2 >= step1:
        remaining = math.inf
    else:
        ratio = step2 / step1
        remaining = step2 * ratio / (1 - ratio)
    if remaining > limit:
        told = "still growing" if math.isinf(remaining) else f"{remaining * 100:.4f} % left"
        raise NotSettled(
            f"not settled: last three chopper periods step by {step1 * 100:.4f} % and {step2 * 100:.4f} %, "
            f"{told} (limit {limit * 100:g} %)")
    return remaining


def sliding_phasors(time, values, f0, chop_period, origin):
    """Phasors of one-chopper-period windows stepping by one f0 period from origin, and their start times."""
    integral = Integral(time, values, f0)
    final_start, _ = chopper_windows(time, chop_period, origin, 1)[0]
    steps = round((final_start - origin) * f0)
    starts = origin + np.arange(steps + 1) / f0
    return starts, integral.detrended_phasor(starts, starts + chop_period)


def settle_time(time, values, f0, chop_period, origin, tolerance, magnitude=False):
    """Time from origin to the end of the first sliding window after which every window stays within tolerance.

    Windows are one chopper period long and step by one f0 period. The final
    value comes from the last whole chopper period on the grid from origin. A
    time within two chopper periods of the end of the record is refused,
    because the record cannot show that the output stays there.
    """
    starts, phasors = sliding_phasors(time, values, f0, chop_period, origin)
    final = phasors[-1]
    if final == 0:
        raise MeasureError("final phasor is zero")
    if magnitude:
        deviation = np.abs(np.abs(phasors) - abs(final)) / abs(final)
    else:
        deviation = np.abs(phasors - final) / abs(final)
    outside = np.nonzero(deviation > tolerance)[0]
    first_good = outside[-1] + 1 if len(outside) else 0
    settled = float(starts[first_good] + chop_period)
    end = starts[-1] + chop_period
    if settled > end - 2 * chop_period + 1e-6 / f0:
        raise NotSettled(
            f"not settled: within {tolerance * 100:g} % only {(settled - origin) * 1e6:.3f} us after the origin, "
            f"less than two chopper periods before the end of the record")
    return settled - origin


def loop_rotation(time, values, f0, chop_period, origin, start, upper=5e-2, lower=2e-3):
    """Rotation and crossover of a first-order complex loop from its acquisition transient.

    Sliding phasors after `start` approach the final one as exp(-s t), with
    s = w_c exp(-j theta) for a loop gain w_c exp(-j theta) / s, so a plant
    that lags gives a positive theta. The windows
    whose deviation lies between `lower` and `upper` are fitted with a straight
    line in log magnitude and in unwrapped phase. Returns (theta in degrees,
    crossover in Hz).
    """
    starts, phasors = sliding_phasors(time, values, f0, chop_period, origin)
    final = phasors[-1]
    if final == 0:
        raise MeasureError("final phasor is zero")
    error = (phasors - final) / final
    size = np.abs(error)
    keep = (starts >= start - 1e-6 / f0) & (size < upper) & (size > lower)
    if keep.sum() < 3:
        raise MeasureError(
            f"fewer than three windows after {start * 1e6:g} us lie between {lower * 100:g} % "
            f"and {upper * 100:g} % of the final phasor")
    picked = np.nonzero(keep)[0]
    if np.any(np.diff(picked) != 1):
        raise MeasureError("the deviation leaves and re-enters the fitted band, so the tail is no single exponential")
    t = starts[picked]
    decay = -np.polyfit(t, np.log(size[picked]), 1)[0]
    turn = -np.polyfit(t, np.unwrap(np.angle(error[picked])), 1)[0]
    if decay <= 0:
        raise MeasureError("the deviation does not decay")
    theta = -math.degrees(math.atan2(turn, decay))
    return theta, math.hypot(decay, turn) / (2 * math.pi)


def plant_rotation(in_phase, quadrature):
    """Rotation in degrees of the open lock-in plant, from the demodulated currents for an I drive alone.

    Positive means the plant lags, the sign that loop_rotation gives the
    closed loop's acquisition.
    """
    if in_phase == 0 and quadrature == 0:
        raise MeasureError("both demodulated currents are zero")
    return math.degrees(math.atan2(quadrature, in_phase))


# FIGURES

def capacitance(time, drive, branch, f0, start, stop):
    """Capacitance from the sine source voltage and its ngspice branch current."""
    voltage = phasor(time, drive, f0, start, stop)
    current = -phasor(time, branch, f0, start, stop)
    if voltage == 0:
        raise MeasureError("capacitor drive phasor is zero")
    return current / (2j * math.pi * f0 * voltage)


def loop_error(vout, iin, cf, f0):
    """Percent deviation of Vout from the ideal charge amplifier Iin / (j w Cf)."""
    if iin == 0:
        raise MeasureError("input current phasor is zero")
    ratio = vout * 2j * math.pi * f0 * cf / iin
    return abs(ratio - 1) * 100, ratio


def gain(vout, iin):
    if iin == 0:
        raise MeasureError("input current phasor is zero")
    return vout / iin


def rejection_db(supply, output):
    if output == 0:
        raise MeasureError("output tone is zero")
    return 20 * math.log10(abs(supply) / abs(output))


def worst(values, direction):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("non-finite value among candidates")
    if direction == "max":
        return max(values)
    if direction == "min":
        return min(values)
    raise MeasureError(f"unknown direction '{direction}'")

"""Settling and noise of the sample phase, from block figures measured at one corner.

The 2 V step is followed from the clock edge to the load capacitor: the DAC charge reaches X
through the bus pole, A1 slews Y (harder once X passes As1's trip voltage), and A2 turns Y into
output current within its clamped swing and the supply. The 500 ohm and 50 pF sit inside the loop,
so around the end level the model is the second-order loop of the architecture.
"""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator, RectBivariateSpline
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CODES = 1024
MID_CODE = 512
BAND = 20e-3
LOAD_RESISTANCE = 500.0
LOAD_CAPACITANCE = 50e-12
TRIP_FACTOR = 0.1                     # static boost factor at which As1 counts as fired
TRIP_WIDTH = 5e-3


def ideal_output(code, vrt, vrb, vcom):
    return vcom + (MID_CODE - code) * (vrt - vrb) / CODES


def dac_level(code, vrt, vrb):
    """Vdac = VRB + code LSB, the level whose charge on Cdac the code puts on X."""
    return vrb + code * (vrt - vrb) / CODES


# measured curves

def _require_number(name, value, allow_zero=False):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ValueError(f"{name} is missing or not a number: {value!r}")
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} must be positive and finite, not {value}")


def _checked_array(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 4 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} needs at least 4 finite values")
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} values for {length} points")
    return array


class Curve:
    """Measured y(x), smooth inside its range and continued along its end slopes outside."""

    def __init__(self, name, x, y):
        self.name = name
        self.x = _checked_array(f"{name} abscissa", x)
        self.y = _checked_array(f"{name} values", y, self.x.size)
        if np.any(np.diff(self.x) <= 0):
            raise ValueError(f"{name} abscissa must rise")
        self._inside = PchipInterpolator(self.x, self.y, extrapolate=False)
        self._slope = self._inside.derivative()
        self._end_slopes = (float(self._slope(self.x[0])), float(self._slope(self.x[-1])))

    def __call__(self, value):
        if value < self.x[0]:
            return float(self.y[0] + self._end_slopes[0] * (value - self.x[0]))
        if value > self.x[-1]:
            return float(self.y[-1] + self._end_slopes[1] * (value - self.x[-1]))
        return float(self._inside(value))

    def slope(self, value):
        return float(self._slope(min(max(value, self.x[0]), self.x[-1])))


class Surface:
    """Measured current over a grid of Y level and OUT voltage, held at its edges outside it."""

    def __init__(self, name, levels, outputs, values):
        self.name = name
        self.levels = _checked_array(f"{name} Y levels", levels)
        self.outputs = _checked_array(f"{name} OUT levels", outputs)
        self.values = np.asarray(values, dtype=float)
        if self.values.shape != (self.levels.size, self.outputs.size) or not np.all(np.isfinite(self.values)):
            raise ValueError(f"{name} needs a finite {self.levels.size} x {self.outputs.size} table")
        if np.any(np.diff(self.levels) <= 0) or np.any(np.diff(self.outputs) <= 0):
            raise ValueError(f"{name} grid must rise")
        self._spline = RectBivariateSpline(self.levels, self.outputs, self.values)

    def _inside(self, level, output):
        return (min(max(level, self.levels[0]), self.levels[-1]),
                min(max(output, self.outputs[0]), self.outputs[-1]))

    def __call__(self, level, output):
        return float(self._spline(*self._inside(level, output), grid=False))

    def slopes(self, level, output):
        """Partial derivatives by the Y level and by OUT."""
        at = self._inside(level, output)
        return float(self._spline(*at, dx=1, grid=False)), float(self._spline(*at, dy=1, grid=False))


@dataclass(frozen=True)
class FrontEnd:
    """Charge onto X after the clock edge: nothing until delay, then the bus pole tau."""

    delay: float
    tau: float

    def __post_init__(self):
        _require_number("front-end delay", self.delay, allow_zero=True)
        _require_number("bus time constant", self.tau)


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner. Currents flow into the named node, voltages are absolute."""

    # pins and the capacitors around X
    vrt: float
    vrb: float
    vcom: float
    c_dac: float
    c_fb: float
    c_x: float
    c_out: float

    # DAC charge, by direction of the output step
    rise: FrontEnd
    fall: FrontEnd

    # A1 into a held Y against X - R (DC, so with the boost on where it fires), A1 alone at full swing
    a1: Curve
    a1_saturation: float

    # As1, from its trip to the start of the boost, and from there to the full boost
    boost_delay: float
    boost_ramp: float

    # Y's clamp current with X at R, Y's capacitance, and the capacitance from Y to OUT through A2
    clamp: Curve
    c_y: float
    c_miller: float

    # A2's two currents against the Y level and OUT with ideal level-shift caps, and how much of
    # Y's and of OUT's swing each gate really sees
    a2_source: Surface
    a2_sink: Surface
    shift_p: float
    shift_n: float
    miller_p: float
    miller_n: float

    # second pole, as a lag from Y to A2's gates
    tau_second: float

    r_load: float = LOAD_RESISTANCE
    c_load: float = LOAD_CAPACITANCE

    def __post_init__(self):
        for name in ("vrt", "vcom", "c_dac", "c_fb", "c_out", "a1_saturation", "boost_ramp", "c_y",
                     "shift_p", "shift_n", "tau_second", "r_load", "c_load"):
            _require_number(name, getattr(self, name))
        for name in ("vrb", "c_x", "boost_delay", "c_miller", "miller_p", "miller_n"):
            _require_number(name, getattr(self, name), allow_zero=True)
        if self.vrt <= self.vrb:
            raise ValueError("VRT must sit above VRB")
        for name, kind in (("rise", FrontEnd), ("fall", FrontEnd), ("a1", Curve), ("clamp", Curve),
                           ("a2_source", Surface), ("a2_sink", Surface)):
            if not isinstance(getattr(self, name), kind):
                raise ValueError(f"{name} must be a {kind.__name__}")

    def replace(self, **changes):
        values = {item.name: getattr(self, item.name) for item in fields(self)}
        values.update(changes)
        return Parameters(**values)

    @property
    def gm1(self):
        return self.a1.slope(0.0)

    @property
    def feedback(self):
        """beta = Cfb / (Cfb + Cdac + Cx), with the bus at AC ground."""
        return self.c_fb / (self.c_fb + self.c_dac + self.c_x)

    @property
    def load_zero(self):
        return 1 / (2 * math.pi * self.r_load * self.c_load)


# A1 and As1

def a1_unboosted(p, vx):
    """tanh from gm1 at the origin to A1's own saturation current."""
    return p.a1_saturation * math.tanh(p.gm1 * vx / p.a1_saturation)


def boost_factor(p, vx):
    """Static boost, as the factor by which A1's current exceeds its unboosted value.

    The DC curve holds the boost already, so the factor is the ratio of the two curves. Near the
    origin the ratio is undefined and the boost is off anyway, so it is taken as zero there.
    """
    base = a1_unboosted(p, vx)
    if abs(base) < 0.05 * p.a1_saturation:
        return 0.0
    return max(p.a1(vx) / base - 1.0, 0.0)


def trip_voltage(p, limit=0.5):
    """|X - R| at which the static boost factor passes TRIP_FACTOR, the later of the two sides.

    A boost that does not fire within limit gives infinity.
    """
    levels = np.linspace(0.0, limit, 501)
    trips = []
    for sign in (1.0, -1.0):
        fired = [level for level in levels if boost_factor(p, sign * level) > TRIP_FACTOR]
        trips.append(fired[0] if fired else math.inf)
    return max(trips)


def boost_drive_rate(p, vx, drive, trip):
    """As1's output as a drive from 0 (off) to 1 (full), ramping at one rate either way.

    The boost devices conduct only over the last boost_ramp of the drive's travel, which gives the
    dead time of boost_delay after the trip. The trip and the ends of travel are rounded over
    TRIP_WIDTH and 1 % of the travel, because hard edges there stall the solver.
    """
    rate = 1.0 / (p.boost_delay + p.boost_ramp)
    target = min(max((abs(vx) - trip) / TRIP_WIDTH + 0.5, 0.0), 1.0)
    return rate * min(max((target - drive) / 0.01, -1.0), 1.0)


def boost_share(p, drive):
    threshold = p.boost_delay / (p.boost_delay + p.boost_ramp)
    return min(max((drive - threshold) / (1.0 - threshold), 0.0), 1.0)


def a1_current(p, vx, drive):
    return (1.0 + boost_share(p, drive) * boost_factor(p, vx)) * a1_unboosted(p, vx)


# A2

def gate_levels(p, gate, out):
    """Where A2's two gates sit in the tables, which were taken with ideal level-shift caps.

    Since the reset each gate has moved by its share of Y's excursion from R (at VCOM) and by its
    share of OUT's excursion from VCOM, which reaches it through the output device's own Cgd.
    """
    reset = p.vcom
    return (reset + p.shift_p * (gate - reset) + p.miller_p * (out - reset),
            reset + p.shift_n * (gate - reset) + p.miller_n * (out - reset))


def a2_current(p, gate, out):
    """Current sourced into OUT: the PMOS less the NMOS.

    The tables run from 0 V to the corner's supply, so the output device that leaves saturation
    near a rail clips OUT there.
    """
    level_p, level_n = gate_levels(p, gate, out)
    return p.a2_source(level_p, out) - p.a2_sink(level_n, out)


def a2_slopes(p, level_p, level_n, out):
    """dI/dY and dI/dOUT of A2's current with its gates at the given table levels."""
    source_y, source_out = p.a2_source.slopes(level_p, out)
    sink_y, sink_out = p.a2_sink.slopes(level_n, out)
    return (p.shift_p * source_y - p.shift_n * sink_y,
            source_out + p.miller_p * source_y - sink_out - p.miller_n * sink_y)


# step response

@dataclass(frozen=True)
class Step:
    start_code: int
    stop_code: int

    @property
    def rising(self):
        return self.stop_code < self.start_code


@dataclass
class Response:
    time: np.ndarray
    vc: np.ndarray
    out: np.ndarray
    current: np.ndarray


def rest_state(p, level, gates_on_bench_paths=False):
    """Y and X - R at rest with OUT at level.

    In the channel the gates keep their charge from the reset, so OUT's distance from VCOM has
    moved them through Cgd. The loop bench instead sets them by DC paths at exactly the shift from
    Y, which gates_on_bench_paths selects.
    """
    def current(y):
        if gates_on_bench_paths:
            return p.a2_source(y, level) - p.a2_sink(y, level)
        return a2_current(p, y, level)

    low, high = p.vcom - 1.0, p.vcom + 1.0
    if current(low) * current(high) > 0:
        raise ValueError(f"A2 has no balance point within 1 V of R at OUT {level:.3f} V")
    y = brentq(current, low, high, xtol=1e-7)
    span = 3 * p.a1_saturation / p.gm1
    vx = brentq(lambda v: a1_unboosted(p, v) + p.clamp(y), -span, span, xtol=1e-9)
    return y, vx


def simulate(p, step, duration=300e-9, points=3001):
    """VC, OUT and A2's current over one step, with the clock edge at t = 0.

    The states are q = Cdac (Vbus - X), the charge that the bus has put on Cdac, then OUT, VC, Y,
    A2's gate drive and As1's drive. X follows from the charge held on it,
    Cdac (X - Vbus) + Cfb (X - OUT) + Cx X = Q, so X = (Q + q + Cfb OUT) / (Cfb + Cx).
    """
    front = p.rise if step.rising else p.fall
    start_level = ideal_output(step.start_code, p.vrt, p.vrb, p.vcom)
    start_tap = dac_level(step.start_code, p.vrt, p.vrb)
    stop_tap = dac_level(step.stop_code, p.vrt, p.vrb)
    trip = trip_voltage(p)

    y0, vx0 = rest_state(p, start_level)
    x0 = p.vcom + vx0
    q0 = p.c_dac * (start_tap - x0)
    held = -q0 + p.c_fb * (x0 - start_level) + p.c_x * x0
    c_x_node = p.c_fb + p.c_x
    c_out_node = p.c_out + p.c_fb - p.c_fb ** 2 / c_x_node
    # Y and OUT are coupled through c_miller
    coupling = np.linalg.inv([[p.c_y + p.c_miller, -p.c_miller], [-p.c_miller, c_out_node + p.c_miller]])

    def equations(tap):
        def rates(_time, state):
            q, out, vc, y, gate, drive = state
            x = (held + q + p.c_fb * out) / c_x_node
            vx = x - p.vcom

            # bus pole
            dq = (p.c_dac * (tap - x) - q) / front.tau

            # A1 and As1 into Y and its clamp, then the second pole
            into_y = a1_current(p, vx, drive) + p.clamp(y)
            ddrive = boost_drive_rate(p, vx, drive, trip)
            dgate = (y - gate) / p.tau_second

            # OUT takes A2's current less the load's, and Cfb's share of the charge arriving on X
            load = (out - vc) / p.r_load
            into_out = a2_current(p, gate, out) - load + p.c_fb / c_x_node * dq
            dy, dout = coupling @ (into_y, into_out)
            dvc = load / p.c_load
            return [dq, dout, dvc, dy, dgate, ddrive]
        return rates

    # The run is split where the taps move, so that the solver meets the edge exactly.
    state = [q0, start_level, start_level, y0, y0, 0.0]
    grid = np.linspace(0.0, duration, points)
    pieces = []
    for tap, begin, end in ((start_tap, 0.0, front.delay), (stop_tap, front.delay, duration)):
        if end <= begin:
            continue
        times = np.unique(np.concatenate(([begin], grid[(grid > begin) & (grid < end)], [end])))
        run = solve_ivp(equations(tap), (begin, end), state, t_eval=times, method="LSODA", rtol=1e-7,
                        atol=[1e-17, 1e-7, 1e-7, 1e-7, 1e-7, 1e-6], max_step=0.2e-9)
        if not run.success:
            raise RuntimeError(f"the step did not integrate: {run.message}")
        pieces.append(run)
        state = run.y[:, -1]

    time = np.concatenate([run.t for run in pieces])
    values = np.concatenate([run.y for run in pieces], axis=1)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[:, keep]
    current = np.array([a2_current(p, gate, out) for gate, out in zip(values[4], values[1])])
    return Response(time, values[2], values[1], current)


def settling_time(time, values, target, band=BAND):
    """Time after which values stay within band of target. Ending outside the band is an error."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise ValueError("settling needs matching time and value arrays")
    outside = np.abs(values - target) > band
    if outside[-1]:
        raise ValueError(f"the response ends {values[-1] - target:+.4f} V from its target, outside the band")
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    e0, e1 = abs(values[last] - target), abs(values[last + 1] - target)
    return float(time[last] + (time[last + 1] - time[last]) * (e0 - band) / (e0 - e1))


def step_settling(p, step, duration=300e-9):
    """Settling time of a step to BAND of its ideal level, with the step's response."""
    response = simulate(p, step, duration)
    target = ideal_output(step.stop_code, p.vrt, p.vrb, p.vcom)
    return settling_time(response.time, response.vc, target), response


# small-signal loop, broken at A1's input as the loop bench breaks it

def loop_gain(p, level, frequencies, gates_on_bench_paths=True):
    """T(f) = -X / Vinput with the taps held and A2 at rest at OUT = level, as the loop bench runs it."""
    y0, vx0 = rest_state(p, level, gates_on_bench_paths)
    clamp = p.clamp.slope(y0)
    levels = (y0, y0) if gates_on_bench_paths else gate_levels(p, y0, level)
    gm2, output = a2_slopes(p, *levels, level)
    gain = []
    for frequency in np.atleast_1d(frequencies):
        s = 2j * math.pi * frequency
        # unknowns y, gate, out, vc, x, q
        matrix = np.zeros((6, 6), dtype=complex)
        drive = np.zeros(6, dtype=complex)
        matrix[0, 0] = s * (p.c_y + p.c_miller) - clamp
        matrix[0, 2] = -s * p.c_miller
        drive[0] = p.a1.slope(vx0)
        matrix[1, 1], matrix[1, 0] = 1 + s * p.tau_second, -1
        matrix[2, 2] = s * (p.c_out + p.c_fb + p.c_miller) + 1 / p.r_load - output
        matrix[2, 0] = -s * p.c_miller
        matrix[2, 4] = -s * p.c_fb
        matrix[2, 3] = -1 / p.r_load
        matrix[2, 1] = -gm2
        matrix[3, 3] = s * p.c_load + 1 / p.r_load
        matrix[3, 2] = -1 / p.r_load
        matrix[4, 4] = p.c_fb + p.c_x
        matrix[4, 5] = -1
        matrix[4, 2] = -p.c_fb
        matrix[5, 5] = 1 + s * p.rise.tau
        matrix[5, 4] = p.c_dac
        gain.append(-np.linalg.solve(matrix, drive)[4])
    return np.array(gain)


def crossover(frequencies, gain):
    """First frequency where |T| falls through one, interpolated on log scales."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop gain does not fall through one in the range")
    index = below[0]
    log_f = np.log(frequencies[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    return float(np.exp(np.interp(0.0, log_m[::-1], log_f[::-1])))


# fits to block runs

def fit_loop(p, measured, span=3.0):
    """C_Y and the second pole that best match the measured loop gains around their crossovers.

    measured maps OUT levels to (frequencies, complex T); all levels share one C_Y and one second
    pole. Returns the fitted parameters and the largest misfit in dB and in degrees.
    """
    bands = []
    for level, (frequencies, gain) in measured.items():
        fc = crossover(frequencies, gain)
        inside = (frequencies >= fc / span) & (frequencies <= fc * span)
        if inside.sum() < 4:
            raise ValueError("too few loop-gain points around the crossover")
        bands.append((level, frequencies[inside], gain[inside]))

    def trial(values):
        return p.replace(c_y=math.exp(values[0]), tau_second=math.exp(values[1]))

    def ratios(values):
        candidate = trial(values)
        return np.concatenate([loop_gain(candidate, level, frequencies) / gain
                               for level, frequencies, gain in bands])

    def residuals(values):
        ratio = ratios(values)
        return np.concatenate((np.log(np.abs(ratio)), np.angle(ratio)))

    fit = least_squares(residuals, [math.log(p.c_y), math.log(p.tau_second)])
    if not fit.success:
        raise RuntimeError(f"the loop fit failed: {fit.message}")
    ratio = ratios(fit.x)
    misfit = {"db": float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
              "deg": float(np.max(np.abs(np.degrees(np.angle(ratio)))))}
    return trial(fit.x), misfit


def fit_boost(p, runs):
    """boost_delay and boost_ramp that best match A1's current into a held Y after steps of X.

    runs holds (time, X - R, current) from rest, one run for each direction of the step. Returns
    the fitted parameters and the RMS misfit in amperes.
    """
    prepared = []
    for time, vx, current in runs:
        time, vx, current = (np.asarray(values, dtype=float) for values in (time, vx, current))
        if not (time.size == vx.size == current.size) or time.size < 10:
            raise ValueError("a boost run needs matching time, X and current arrays")
        factors = np.array([boost_factor(p, value) for value in vx])
        unboosted = np.array([a1_unboosted(p, value) for value in vx])
        prepared.append((time, vx, current, factors, unboosted))
    trip = trip_voltage(p)

    def trial(values):
        return p.replace(boost_delay=math.exp(values[0]), boost_ramp=math.exp(values[1]))

    def model(candidate, time, vx, factors, unboosted):
        drive, shares = 0.0, np.zeros(time.size)
        for index in range(1, time.size):
            rate = boost_drive_rate(candidate, vx[index - 1], drive, trip)
            drive = min(max(drive + rate * (time[index] - time[index - 1]), 0.0), 1.0)
            shares[index] = boost_share(candidate, drive)
        return (1.0 + shares * factors) * unboosted

    def residuals(values):
        candidate = trial(values)
        return np.concatenate([(model(candidate, time, vx, factors, unboosted) - current) / p.a1_saturation
                               for time, vx, current, factors, unboosted in prepared])

    fit = least_squares(residuals, [math.log(p.boost_delay), math.log(p.boost_ramp)], diff_step=0.02)
    if not fit.success:
        raise RuntimeError(f"the boost fit failed: {fit.message}")
    return trial(fit.x), float(np.sqrt(np.mean(fit.fun ** 2)) * p.a1_saturation)


def fit_front_end(time, charge, start, window=60e-9, low=0.3, high=0.97):
    """Delay and bus time constant of a charge step whose clock edge is at start.

    charge runs from 0 before the edge to 1 at the end. Between low and high it is taken as
    q = 1 - exp(-(t - start - delay) / tau), a straight line in ln(1 - q); below low the bus wiring
    charges faster than the pole. Returns the front end and the largest misfit over the window.
    """
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    inside = (time >= start) & (time <= start + window)
    t, q = time[inside] - start, charge[inside]
    used = (q > low) & (q < high)
    if used.sum() < 5:
        raise ValueError("too few points on the charge step to fit the bus pole")
    slope, intercept = np.polyfit(t[used], np.log(1 - q[used]), 1)
    if not slope < 0:
        raise ValueError("the charge step does not approach its end")
    tau = -1 / slope
    delay = max(intercept * tau, 0.0)
    shape = np.where(t > delay, 1 - np.exp(-(t - delay) / tau), 0.0)
    return FrontEnd(float(delay), float(tau)), float(np.max(np.abs(shape - q)))


# the worse of the two edges

def worse(rise, fall):
    """The larger of two settling times, with its edge."""
    return (rise, "rise") if rise >= fall else (fall, "fall")


def error_pct(model, transistor):
    if not transistor > 0:
        raise ValueError(f"the transistor settling time must be positive, not {transistor}")
    return 100.0 * abs(model - transistor) / transistor


def worst_error_pct(model_rise, model_fall, transistor_rise, transistor_fall):
    """The larger of the two edges' relative differences, in percent."""
    return max(error_pct(model_rise, transistor_rise), error_pct(model_fall, transistor_fall))


# noise
# This is an estimate: kT/C from the capacitor values, the rest from ngspice's .noise.

def ktc_output_noise(c_x_total, c_fb, c_az, c_dac, temperature):
    """RMS output error frozen at the end of the reset by kT/C on X and on R.

    X keeps a charge noise of sqrt(kT Cx), which reaches the output through Cfb. R keeps
    sqrt(kT / Caz), which the loop shows at the output times its noise gain (Cdac + Cfb) / Cfb.
    """
    for name, value in (("Cx", c_x_total), ("Cfb", c_fb), ("Caz", c_az), ("Cdac", c_dac),
                        ("temperature", temperature)):
        _require_number(name, value)
    kt = BOLTZMANN * temperature
    from_x = math.sqrt(kt * c_x_total) / c_fb
    from_r = math.sqrt(kt / c_az) * (c_dac + c_fb) / c_fb
    return math.hypot(from_x, from_r)


def integrated_noise(frequencies, density, low, high):
    """RMS over low to high of a density in V per root hertz, interpolated on log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 2 or frequencies.size != density.size or not np.all(np.isfinite(density)):
        raise ValueError("noise needs matching finite frequency and density arrays")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("noise frequencies must be positive and rise")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise ValueError(f"the band {low:g} Hz to {high:g} Hz is not inside the run")
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    power = np.interp(np.log(grid), np.log(frequencies), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))

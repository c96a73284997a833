# ============================================================================
# integral.py    Behavioural ring fit and the integral path's agreement
# ============================================================================

import numpy as np

from . import loop

SMOOTH_CYCLES   = 16
FINAL_CYCLES    = 64
ALIGN_PASSES    = 3
SLOPE_MIN_MOVE  = 0.5
FIT_MAX_RESIDUE = 0.05


class IntegralError(Exception):
    pass


# ----------------------------------------------------------------------------
# Behavioural ring
# ----------------------------------------------------------------------------

class Curve:
    """A quadratic about a middle point, continued on its end slopes outside
    the fitted span so that it never turns over."""

    def __init__(self, middle, low, high, coefficients):
        self.middle = float(middle)
        self.low = float(low)
        self.high = float(high)
        self.value, self.slope, self.curvature = (float(value) for value in coefficients)

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        inside = np.clip(x, self.low, self.high)
        offset = inside - self.middle
        end_slope = self.slope + 2 * self.curvature * offset
        return self.value + self.slope * offset + self.curvature * offset ** 2 + end_slope * (x - inside)

    def derivative(self, x):
        inside = np.clip(np.asarray(x, dtype=float), self.low, self.high)
        return self.slope + 2 * self.curvature * (inside - self.middle)


def fit_curve(x, y, middle, name):
    """Least-squares quadratic of y about middle (a straight line from two
    points), which must rise over the fitted span and pass within
    FIT_MAX_RESIDUE of the span of y at every point."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise IntegralError(f"{name}: {len(x)} points, at least two are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise IntegralError(f"{name}: a point is not finite")
    if len(np.unique(x)) != len(x):
        raise IntegralError(f"{name}: two points share one abscissa")
    degree = min(2, len(x) - 1)
    scale = np.ptp(x)
    fit = np.polyfit((x - middle) / scale, y, degree)[::-1] / scale ** np.arange(degree + 1)
    coefficients = list(fit) + [0.0] * (3 - len(fit))
    curve = Curve(middle, x.min(), x.max(), coefficients)
    if not np.all(curve.derivative(np.linspace(x.min(), x.max(), 9)) > 0):
        raise IntegralError(f"{name}: the fit does not rise over its span")
    residue = np.max(np.abs(curve(x) - y)) / np.ptp(y)
    if residue > FIT_MAX_RESIDUE:
        raise IntegralError(f"{name}: the fit misses a point by {100 * residue:.1f}% of the span")
    return curve


class RingFit:
    """The ring as its tail sees it: its current against the tail voltage,
    and its frequency against that current, from runs at one band.

    The current is a line, regressed as voltage against current, because a
    short run's mean tail voltage scatters by about half a millivolt while
    the current comes from an operating point. The frequency is a quadratic
    in the current."""

    def __init__(self, tail_v, tail_a, frequency_hz, middle=None):
        tail_v = np.asarray(tail_v, dtype=float)
        tail_a = np.asarray(tail_a, dtype=float)
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if not len(tail_v) == len(tail_a) == len(frequency_hz) >= 2:
            raise IntegralError(f"{len(tail_v)} ring runs, at least two are needed")
        if not (np.all(np.isfinite(tail_v)) and np.all(np.isfinite(tail_a))):
            raise IntegralError("a ring run's tail is not finite")
        if np.ptp(tail_a) <= 0:
            raise IntegralError("the ring runs share one tail current")
        resistance = np.polyfit(tail_a, tail_v, 1)[0]
        if not resistance > 0:
            raise IntegralError("the ring's current does not rise with the tail voltage")
        middle = float(np.mean(tail_v)) if middle is None else float(middle)
        current = float(np.mean(tail_a) + (middle - np.mean(tail_v)) / resistance)
        self.load = Curve(middle, tail_v.min(), tail_v.max(), (current, 1 / resistance, 0.0))
        self.tuning = fit_curve(tail_a, frequency_hz, current, "ring frequency")

    def current(self, tail_v):
        return self.load(tail_v)

    def frequency(self, tail_v):
        return self.tuning(self.load(tail_v))

    def capacitance(self):
        """Half the ring's switched capacitance I / (f V) at the middle point,
        the share of its nodes that sit high through on PMOS devices and so
        follow tail."""
        current = self.load.value
        return current / (2 * self.tuning(current) * self.load.middle)

    def deck_parameters(self):
        """Instance parameters of settle_oscillator."""
        return {
            "vmid": self.load.middle, "vlow": self.load.low, "vhigh": self.load.high,
            "imid": self.load.value, "ione": self.load.slope, "itwo": self.load.curvature,
            "ilow": self.tuning.low, "ihigh": self.tuning.high,
            "fmid": self.tuning(self.tuning.middle), "fone": self.tuning.slope, "ftwo": self.tuning.curvature,
            "ctail": self.capacitance(),
        }


def tuning_slope(fit, tail_v):
    """Frequency gain of the fitted ring, in Hz/A, at a tail voltage."""
    return float(fit.tuning.derivative(fit.load(tail_v)))


# ----------------------------------------------------------------------------
# Code trajectory
# ----------------------------------------------------------------------------

def first_move_updates(start_code, gear, early):
    """Updates of the integral path, from a zero fraction, until a run of
    equal decisions first moves the DAC code."""
    path = loop.IntegralPath(start_code)
    for count in range(1, 2 ** 9):
        if path.update(early, gear) != start_code:
            return count
    raise IntegralError(f"gear {gear} never moves code {start_code}")


def read_latency(codes, start_code, first_gear):
    """Reference cycles from a decision to the DAC code, read from the
    code's first move. The first move needs several updates of a run of
    equal decisions, which the integral path's own arithmetic gives."""
    codes = np.asarray(codes, dtype=int)
    if codes[0] != start_code:
        raise IntegralError(f"the run starts at code {codes[0]}, not at the preset {start_code}")
    moved = np.nonzero(codes != start_code)[0]
    if len(moved) == 0:
        raise IntegralError("the DAC code never moves")
    first = int(moved[0])
    updates = first_move_updates(start_code, first_gear, bool(codes[first] < start_code))
    return first - updates + 1


def gear_slopes(codes, early, gears, latency):
    """DAC LSB per decision in each gear, from a least-squares line of the
    code against the running sum of the decisions that reached it. gears
    holds the gear of the update that each cycle's code shows. Only gears
    whose decisions sum to a span of at least SLOPE_MIN_MOVE LSB at their
    nominal step are read, because the delta-sigma's dither hides less. In
    a settling run from 8 LSB off that leaves gears 2 and 4, since gears 5
    and 6 last only a few limit cycles."""
    codes = np.asarray(codes, dtype=float)
    gears = np.asarray(gears, dtype=int)
    steps = np.where(np.asarray(early, dtype=bool), -1.0, 1.0)
    slopes = {}
    for gear in sorted(set(gears[latency:].tolist())):
        cycles = np.nonzero(gears == gear)[0]
        cycles = cycles[cycles >= latency]
        if len(cycles) < 3:
            continue
        # the first stretch of cycles in this gear
        breaks = np.nonzero(np.diff(cycles) != 1)[0]
        if len(breaks):
            cycles = cycles[:breaks[0] + 1]
        reached = np.cumsum(steps[cycles - latency])
        if np.ptp(reached) * 2.0 ** -gear < SLOPE_MIN_MOVE:
            continue
        slopes[gear] = float(np.polyfit(reached, codes[cycles], 1)[0])
    return slopes


def smooth(codes, cycles=SMOOTH_CYCLES):
    kernel = np.ones(cycles) / cycles
    return np.convolve(np.asarray(codes, dtype=float), kernel, mode="valid")


def agreement_pct(measured, model, stop, final, cycles=SMOOTH_CYCLES):
    """100 times the rms difference of the measured and model codes over
    the first stop cycles, over the rms of the measured code's excursion
    from its final level. Both are first averaged over cycles cycles, which
    removes the delta-sigma's dither and the phase of the bang-bang limit
    cycle, neither of which the integral gain or the latency sets."""
    if stop < 2 * cycles:
        raise IntegralError(f"{stop} cycles of settling, fewer than twice the {cycles}-cycle average")
    if len(measured) < stop or len(model) < stop:
        raise IntegralError(f"a trajectory is shorter than the {stop} cycles compared")
    measured = smooth(measured[:stop], cycles)
    model = smooth(model[:stop], cycles)
    excursion = np.sqrt(np.mean((measured - final) ** 2))
    if not excursion > 0:
        raise IntegralError("the measured code has no excursion to compare")
    return float(100 * np.sqrt(np.mean((measured - model) ** 2)) / excursion)


def compare(params, measured, start_code, lock_code, first_error_s, schedule, model_schedule=None):
    """The integral agreement of a measured run against the model from the
    same start.

    measured holds per-cycle arrays codes, early and gears (the gear of the
    update that each code shows) over the whole run. The settling is the
    run up to its first cycle in the last gear of the schedule, and the
    final level is the mean code over the last FINAL_CYCLES cycles. The
    model's lock code is moved until its own final level matches, so that
    the figure compares the path's dynamics and not the fitted ring's
    absolute frequency. The model runs schedule unless model_schedule is
    given.
    """
    model_schedule = list(schedule if model_schedule is None else model_schedule)
    codes = np.asarray(measured["codes"], dtype=int)
    gears = np.asarray(measured["gears"], dtype=int)
    cycles = len(codes)
    if cycles < FINAL_CYCLES + 2 * SMOOTH_CYCLES:
        raise IntegralError(f"a run of {cycles} cycles is too short to compare")
    reached = np.nonzero(gears == schedule[-1])[0]
    if len(reached) == 0:
        raise IntegralError(f"the run never reached gear {schedule[-1]}")
    stop = int(reached[0])
    if stop > cycles - FINAL_CYCLES:
        raise IntegralError(f"the run reached gear {schedule[-1]} at cycle {stop}, "
                            f"fewer than {FINAL_CYCLES} cycles before its end")
    final = float(np.mean(codes[-FINAL_CYCLES:]))

    latency = read_latency(codes, start_code, schedule[0])
    slopes = gear_slopes(codes, measured["early"], gears, latency)

    model_lock = float(lock_code)
    for _ in range(ALIGN_PASSES):
        run = loop.simulate(params, first_error_s, cycles, model_schedule, start_code=start_code,
                            start_code_fraction=start_code - model_lock)
        model_lock += final - float(np.mean(run["codes"][-FINAL_CYCLES:]))
        model_lock = float(np.clip(model_lock, 0, loop.CODE_MAX))
    run = loop.simulate(params, first_error_s, cycles, model_schedule, start_code=start_code,
                        start_code_fraction=start_code - model_lock)
    return {
        "agreement_pct": agreement_pct(codes, run["codes"], stop, final),
        "settle_cycles": stop,
        "final_code": final,
        "latency_cycles": latency,
        "slopes": slopes,
        "model_lock_code": model_lock,
        "model_codes": run["codes"],
    }

# ============================================================================
# loop.py    Sampled z-domain model of the Ovesta loop
# ============================================================================

import cmath
import math

import control
import numpy as np
from scipy import optimize

PARAMETER_KEYS = (
    "f_ref_hz", "ratio", "f_out_hz", "alpha", "tail_a", "kvco_hz_per_a",
    "icp_up_a", "icp_dn_a", "beta_up", "beta_dn", "beta_up_near", "beta_dn_near",
    "excess_up_s", "excess_dn_s", "dac_lsb_a", "dac_lsb_hz",
    "gear_k", "latency_cycles", "sampler_offset_s", "reset_delay_s",
)

FRACTION_BITS       = 8
CODE_MAX            = 1023
FULL_SCALE          = CODE_MAX << FRACTION_BITS
GEAR_SCHEDULE       = (2, 4, 5, 6)
REVERSALS_PER_GEAR  = 4
LOCK_WINDOW         = 128
LOCK_REVERSALS      = 4
PRESET_ERROR        = 1e-9
PRESET_CODE_ERROR   = 1
LOCK_CODE           = 512.5
SEARCH_STEP_LSB     = 16
CODE_WINDOW_CYCLES  = 1024
PULL_IN_CYCLES      = 32
LOCK_RUN_CYCLES     = 2048
LOCK_OFFSET_STEPS   = 5
LOCK_OFFSET_LSB     = 0.1
NOISELESS_CYCLES    = 1536
NOISELESS_FRACTIONS = 16


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def check_parameters(params):
    """The parameter dict, every key present and finite, with the values
    that the model divides by or counts with in range."""
    if not isinstance(params, dict):
        raise ModelError("the loop parameters are not a dict")
    missing = [key for key in PARAMETER_KEYS if key not in params]
    if missing:
        raise ModelError(f"loop parameters missing: {' '.join(missing)}")
    for key in PARAMETER_KEYS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not math.isfinite(value):
            raise ModelError(f"loop parameter {key} is not a finite number: {value!r}")
    for key in ("f_ref_hz", "f_out_hz", "kvco_hz_per_a", "dac_lsb_hz", "tail_a"):
        if params[key] <= 0:
            raise ModelError(f"loop parameter {key} must be positive, not {params[key]}")
    for key in ("beta_up", "beta_dn", "beta_up_near", "beta_dn_near", "icp_up_a", "icp_dn_a",
                "reset_delay_s"):
        if params[key] < 0:
            raise ModelError(f"loop parameter {key} must not be negative, not {params[key]}")
    if params["beta_dn"] >= 1:
        raise ModelError(f"beta_dn of {params['beta_dn']} would reverse the phase error every cycle")

    # Near lock a gain between 1 and 2 overshoots each cycle but still
    # settles, and a pump that strong must reach the bandwidth row.
    if params["beta_dn_near"] >= 2:
        raise ModelError(f"beta_dn_near of {params['beta_dn_near']} makes the proportional path unstable")
    if params["ratio"] not in (6, 7, 8):
        raise ModelError(f"ratio {params['ratio']} is not 6, 7 or 8")
    if params["latency_cycles"] != int(params["latency_cycles"]) or params["latency_cycles"] < 1:
        raise ModelError(f"latency of {params['latency_cycles']} cycles is not a whole number from 1")
    if params["gear_k"] != int(params["gear_k"]) or not 2 <= params["gear_k"] <= 8:
        raise ModelError(f"gear {params['gear_k']} is not a whole number from 2 to 8")
    return params


def bang_bang_gain(sigma_s):
    """Slope of the mean decision (+1 or -1) against timing error for a
    Gaussian spread of sigma_s, in 1/s."""
    if not sigma_s > 0:
        raise ModelError(f"rms timing error {sigma_s} must be positive")
    return 2 / math.sqrt(2 * math.pi * sigma_s ** 2)


# ----------------------------------------------------------------------------
# Integral path as in the RTL
# ----------------------------------------------------------------------------

class IntegralPath:
    """Saturating accumulator in 1/256 LSB, first-order delta-sigma and the
    DAC code register, updated once a reference cycle."""

    def __init__(self, code):
        if not 0 <= code <= CODE_MAX:
            raise ModelError(f"DAC code {code} is out of range")
        self.accumulator = int(code) << FRACTION_BITS
        self.error = 0
        self.code = int(code)

    def update(self, early, gear):
        step = 1 << (FRACTION_BITS - gear)
        if early:
            self.accumulator = max(self.accumulator - step, 0)
        else:
            self.accumulator = min(self.accumulator + step, FULL_SCALE)

        total = self.error + (self.accumulator & 0xFF)
        self.error = total & 0xFF
        self.code = min((self.accumulator >> FRACTION_BITS) + (total >> FRACTION_BITS), CODE_MAX)
        return self.code

    @property
    def saturated(self):
        return self.accumulator in (0, FULL_SCALE)


# ----------------------------------------------------------------------------
# Cycle-by-cycle loop
# ----------------------------------------------------------------------------

def sampler_early(params, error):
    """The sampler's decision: early when div rose within its high time before
    the reference edge, threshold moved by the offset. Past that window the
    sign wraps, as the real sampler's does."""
    period = 1 / params["f_ref_hz"]
    high = (params["ratio"] // 2) / params["ratio"] * period
    shifted = (error - params["sampler_offset_s"]) % period
    return shifted >= period - high


def pump_edge(params, free_error):
    """Phase error at the detector and the pump's pull on the next cycle.

    A lagging div turns UP on at the reference edge, and the faster ring pulls
    the div edge that ends the pulse in, so the edge lands at e / (1 + beta_up)
    in this same cycle. A leading div starts DN at its own edge, and the pulse
    ends on the fixed reference edge, so it slows the next cycle.

    The pump's net charge for an error e is beta_near e near lock and
    beta (e + excess) far from it, whichever is smaller. Only the DC part,
    beta e, flows before the div edge. The rest comes in the reset, whose
    lagging pulse shortens as the error grows, so it pulls the next cycle.
    The error is counted from the PFD's zero, where the net charge is zero
    with the reset pulses in.
    """
    period = 1 / params["f_ref_hz"]
    if free_error > 0:
        width = min(free_error / (1 + params["beta_up"]), period - params["reset_delay_s"])
        error = free_error - params["beta_up"] * width
        excess = min((params["beta_up_near"] - params["beta_up"]) * error,
                     params["beta_up"] * params["excess_up_s"])
        return error, -excess
    width = min(-free_error, period - params["reset_delay_s"])
    pull = min(params["beta_dn_near"] * width, params["beta_dn"] * (width + params["excess_dn_s"]))
    return free_error, pull


def simulate(params, initial_error_s, cycles, gears, start_code=512, start_code_fraction=0.0,
             pull_in_cycles=0):
    """Run the loop for a number of reference cycles.

    gears is a fixed gear or a schedule (a list whose last entry is kept).
    The accumulator is held at start_code for the first pull_in_cycles
    cycles, as after calibration closes the loop.
    The exact lock code lies start_code_fraction LSB below start_code, so a
    positive fraction starts the ring fast. Returns per-cycle arrays of the
    phase error at the detector (positive when div lags), the decision, the
    DAC code, the gear and the accumulator's saturation.
    """
    check_parameters(params)
    if cycles < 1:
        raise ModelError("the run needs at least one cycle")
    if pull_in_cycles != int(pull_in_cycles) or pull_in_cycles < 0:
        raise ModelError(f"a pull-in of {pull_in_cycles} cycles is not a whole number from 0")
    schedule = list(gears) if isinstance(gears, (list, tuple)) else [int(gears)]
    period = 1 / params["f_ref_hz"]
    delay = int(params["latency_cycles"])
    lock_code = start_code - start_code_fraction
    if not 0 <= lock_code <= CODE_MAX:
        raise ModelError(f"lock code {lock_code:.1f} is outside the DAC")
    frequency_step = period * params["dac_lsb_hz"] / params["f_out_hz"]

    integral = IntegralPath(start_code)
    stage = 0
    reversals = 0
    errors = np.zeros(cycles)
    decisions = np.zeros(cycles, dtype=bool)
    codes = np.zeros(cycles, dtype=int)
    gear_log = np.zeros(cycles, dtype=int)
    saturated = np.zeros(cycles, dtype=bool)

    # the measured first error already holds this cycle's UP pull-in
    free = initial_error_s * (1 + params["beta_up"]) if initial_error_s > 0 else initial_error_s
    for cycle in range(cycles):
        # Register update with the decision of D edges ago. Its reversal is
        # counted on the same edge, so a new gear starts with the next update.
        gear = schedule[stage]
        if cycle >= max(delay, pull_in_cycles):
            source = cycle - delay
            integral.update(decisions[source], gear)
            if source >= max(1, pull_in_cycles) and decisions[source] != decisions[source - 1]:
                reversals += 1
                if reversals >= REVERSALS_PER_GEAR and stage < len(schedule) - 1:
                    stage += 1
                    reversals = 0

        # detector at this edge
        error, pull = pump_edge(params, free)
        decisions[cycle] = sampler_early(params, error)
        errors[cycle] = error
        codes[cycle] = integral.code
        gear_log[cycle] = gear
        saturated[cycle] = integral.saturated

        # free-running error at the next edge
        free = error + pull - frequency_step * (integral.code - lock_code)

    return {"errors": errors, "early": decisions, "codes": codes, "gears": gear_log,
            "saturated": saturated}


def step_response(params, initial_error_s, cycles, gear_k=5, start_code_fraction=0.0):
    """Per-cycle phase error after a phase step, in a fixed gear, from a
    preset code start_code_fraction LSB above the exact lock code."""
    return simulate(params, initial_error_s, cycles, gear_k,
                    start_code_fraction=start_code_fraction)["errors"]


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------

def locked_flags(params, run, locked_gear):
    """The lock detector's flag each cycle: the count over the last window
    within one of its nominal value, at least four reversals of early in the
    window, the accumulator not saturated, and the schedule at its end."""
    period = 1 / params["f_ref_hz"]
    errors = run["errors"]
    flips = np.concatenate([[0], (run["early"][1:] != run["early"][:-1]).astype(int)])
    flags = np.zeros(len(errors), dtype=bool)
    for cycle in range(LOCK_WINDOW, len(errors)):
        # the count over the window moves by one when the phase slips a period
        count_ok = abs(errors[cycle] - errors[cycle - LOCK_WINDOW]) < period
        reversed_enough = flips[cycle - LOCK_WINDOW + 1:cycle + 1].sum() >= LOCK_REVERSALS
        flags[cycle] = (count_ok and reversed_enough and not run["saturated"][cycle]
                        and run["gears"][cycle] == locked_gear)
    return flags


def lock_cycle(params, run, locked_gear):
    """First cycle from which the flag holds to the end of the run, or None."""
    flags = locked_flags(params, run, locked_gear)
    if not flags[-1]:
        return None
    unlocked = np.nonzero(~flags)[0]
    return int(unlocked[-1]) + 1


def calibration_residual_lsb(params, window_cycles=CODE_WINDOW_CYCLES):
    """Calibration's worst residual in DAC LSB: half the step of the last
    search bit, because the loop closes at the middle of that step, plus
    one count of the DAC stage's window, by which a trial can be misjudged."""
    check_parameters(params)
    if not window_cycles >= 1:
        raise ModelError(f"a count window of {window_cycles} cycles is too short")
    count_hz = params["f_out_hz"] / window_cycles
    return SEARCH_STEP_LSB / 2 + count_hz / params["dac_lsb_hz"]


def lock_cases(params, lock_code=LOCK_CODE, preset_error_s=PRESET_ERROR,
               preset_code_error=PRESET_CODE_ERROR, window_cycles=CODE_WINDOW_CYCLES,
               pull_in_cycles=PULL_IN_CYCLES, cycles=LOCK_RUN_CYCLES):
    """Lock time in seconds, or None when the run never locks, of each start:
    the code nearest the lock code moved by preset_code_error LSB either way
    with a phase step of either sign, and calibration's worst residual of
    either sign. Every case runs the whole gear schedule into the locked
    gear, and the calibration starts hold the integral path for the pull-in
    first, as the logic does after closing.

    The lock code's fraction sets the delta-sigma's pattern, and a noiseless
    loop at an exact integer code can hold early for longer than the lock
    window allows, so the measured lock code is passed in.
    """
    check_parameters(params)
    period = 1 / params["f_ref_hz"]
    locked_gear = int(params["gear_k"])
    schedule = list(GEAR_SCHEDULE) + [locked_gear]
    residual = calibration_residual_lsb(params, window_cycles)
    nearest = int(round(lock_code))

    # The preset starts enter tracking directly, as the loop bench does.
    starts = {}
    for error_sign, error_tag in ((1, "lag"), (-1, "lead")):
        for code_sign, code_tag in ((1, "fast"), (-1, "slow")):
            starts[f"preset_{error_tag}_{code_tag}"] = (error_sign * preset_error_s,
                                                        nearest + code_sign * int(preset_code_error), 0)
    starts["calibration_fast"] = (0.0, int(round(lock_code + residual)), pull_in_cycles)
    starts["calibration_slow"] = (0.0, int(round(lock_code - residual)), pull_in_cycles)

    times = {}
    for name, (error, code, hold) in starts.items():
        if not 0 <= code <= CODE_MAX:
            times[name] = None
            continue
        run = simulate(params, error, cycles, schedule, start_code=code,
                       start_code_fraction=code - lock_code, pull_in_cycles=hold)
        cycle = lock_cycle(params, run, locked_gear)
        times[name] = None if cycle is None else cycle * period
    return times


def lock_offsets(steps=LOCK_OFFSET_STEPS, step_lsb=LOCK_OFFSET_LSB):
    """Offsets of the lock code in LSB, from -steps to +steps steps."""
    return [round(step * step_lsb, 6) for step in range(-steps, steps + 1)]


def lock_scan(params, lock_code=LOCK_CODE, offsets=None, **settings):
    """The lock cases at each offset of the lock code, as {offset: cases}.

    The block runs place the lock code's fraction to about 0.2 LSB only, and
    the noiseless lock time swings with that fraction, so every start is run
    with the lock code moved over the whole LSB around the measured one.
    """
    if offsets is None:
        offsets = lock_offsets()
    if not offsets:
        raise ModelError("the lock scan needs at least one offset")
    return {offset: lock_cases(params, lock_code=lock_code + offset, **settings) for offset in offsets}


def worst_lock(scan, group):
    """The worst lock time over the offsets of the starts named group_*, as
    (seconds, offset, start), or None when one of them never locks."""
    worst = None
    found = False
    for offset, cases in scan.items():
        for name, value in cases.items():
            if not name.startswith(group + "_"):
                continue
            found = True
            if value is None:
                return None
            if worst is None or value > worst[0]:
                worst = (value, offset, name)
    if not found:
        raise ModelError(f"the lock scan has no {group} start")
    return worst


def lock_time_s(params, group="preset", **settings):
    """The worst lock time of one group of starts over the lock code's
    offsets, or None when one of its runs never locks."""
    worst = worst_lock(lock_scan(params, **settings), group)
    return None if worst is None else worst[0]


# ----------------------------------------------------------------------------
# Noiseless limit cycle
# ----------------------------------------------------------------------------

def noiseless_sigma_s(params, fractions=NOISELESS_FRACTIONS, cycles=NOISELESS_CYCLES):
    """The smallest rms timing error of the noiseless locked loop over lock
    codes spread across one LSB. The smallest gives the highest bang-bang
    gain, which is the worst case for phase margin."""
    check_parameters(params)
    sigmas = []
    for index in range(fractions):
        run = simulate(params, 0.0, cycles, int(params["gear_k"]),
                       start_code_fraction=(index + 0.5) / fractions - 0.5)
        settled = run["errors"][cycles // 2:]
        sigmas.append(float(np.std(settled)))
    sigma = min(sigmas)
    if not sigma > 0:
        raise ModelError("the noiseless loop settled with no timing error at all")
    return sigma


# ----------------------------------------------------------------------------
# Linearised sampled loop
# ----------------------------------------------------------------------------

def proportional_gains(params):
    """Per-cycle proportional gain of each sign near lock: beta_dn_near when
    div leads, and beta_up_near / (1 + beta_up) when it lags."""
    return {"lag": params["beta_up_near"] / (1 + params["beta_up"]), "lead": params["beta_dn_near"]}


def integral_gain(params, sigma_s, gear=None):
    """Per-cycle integral gain: the bang-bang gain times 2^-k LSB, in phase
    error per reference cycle."""
    gear = int(params["gear_k"]) if gear is None else gear
    period = 1 / params["f_ref_hz"]
    return bang_bang_gain(sigma_s) * 2.0 ** -gear * params["dac_lsb_hz"] * period / params["f_out_hz"]


def loop_gain(params, proportional, integral):
    """Open-loop gain L(z) = (Kp + Ki z^-D / (1 - z^-1)) / (z - 1)."""
    period = 1 / params["f_ref_hz"]
    delay = int(params["latency_cycles"])
    z = control.tf([1, 0], [1], period)
    controller = proportional + integral * z ** -delay * z / (z - 1)
    return controller / (z - 1)


def _response(system, frequency_hz):
    period = system.dt
    return complex(system(np.exp(2j * math.pi * frequency_hz * period)))


def _loops(params, sigma_s):
    integral = integral_gain(params, sigma_s)
    return {sign: loop_gain(params, gain, integral)
            for sign, gain in proportional_gains(params).items()}


def phase_margin_deg(params, sigma_s=None):
    """Phase margin of the linearised loop, the smaller of the two signs, at
    the bang-bang gain of the noiseless rms timing error unless sigma_s is
    given. The noiseless error is the smallest, so its gain is the highest
    and the margin the lowest that the loop's own noise can give."""
    check_parameters(params)
    sigma_s = noiseless_sigma_s(params) if sigma_s is None else sigma_s
    margins = []
    for loop in _loops(params, sigma_s).values():
        _, margin, _, _, crossover, _ = control.stability_margins(loop)
        if not math.isfinite(margin) or not math.isfinite(crossover):
            raise ModelError("the loop gain has no unity crossing below half the reference")
        margins.append(float(margin))
    return min(margins)


def bandwidth_hz(params, sigma_s=None):
    """Closed-loop -3 dB frequency of the linearised sampled loop, the larger
    of the two signs, at the bang-bang gain of the noiseless rms timing error
    unless sigma_s is given. It is the highest frequency below half the
    reference at which |T| is still above 1/sqrt(2), so peaking is counted
    in."""
    check_parameters(params)
    sigma_s = noiseless_sigma_s(params) if sigma_s is None else sigma_s
    nyquist = params["f_ref_hz"] / 2
    grid = np.linspace(nyquist * 1e-4, nyquist, 4000)
    widths = []
    for loop in _loops(params, sigma_s).values():
        closed = control.feedback(loop, 1)

        def excess(frequency, closed=closed):
            return abs(_response(closed, frequency)) - 1 / math.sqrt(2)

        values = np.array([excess(frequency) for frequency in grid])
        above = np.nonzero(values >= 0)[0]
        if len(above) == 0:
            raise ModelError("the closed loop is below -3 dB everywhere")
        last = above[-1]
        if last == len(grid) - 1:
            widths.append(nyquist)
            continue
        widths.append(optimize.brentq(excess, grid[last], grid[last + 1], xtol=1.0))
    return max(widths)


# ----------------------------------------------------------------------------
# Noise transfers
# ----------------------------------------------------------------------------

def noise_transfers(params, sigma_s=None):
    """Power transfer of each injection point to the output's timing (s),
    worst sign, as a function of offset frequency f in Hz, at the bang-bang
    gain of sigma_s (the noiseless rms timing error unless given).

    vco        free-running ring timing to output timing (high pass)
    tail       tail current (A) to output timing, in s^2/A^2
    detector   timing error at the detector inputs to output timing
    reference  reference timing to output timing (low pass, equal to detector)
    decision   the sampler's quantization, per unit of its +1/-1 output
    dac        DAC code, per LSB
    """
    check_parameters(params)
    sigma_s = noiseless_sigma_s(params) if sigma_s is None else sigma_s
    period = 1 / params["f_ref_hz"]
    delay = int(params["latency_cycles"])
    step = 2.0 ** -int(params["gear_k"])
    lsb_phase = period * params["dac_lsb_hz"] / params["f_out_hz"]
    integral = integral_gain(params, sigma_s)
    proportional = list(proportional_gains(params).values())

    # L(z) of loop_gain, written out, because the grid of the jitter estimate
    # calls this thousands of times and a transfer-function object is slow
    def transfers(frequency_hz):
        frequency_hz = float(frequency_hz)
        if not 0 < frequency_hz < params["f_ref_hz"] / 2:
            raise ModelError(f"{frequency_hz} Hz is outside 0 to half the reference")
        z = cmath.exp(2j * math.pi * frequency_hz * period)
        accumulate = z ** -delay * z / (z - 1)
        to_phase = lsb_phase / (z - 1)
        ring = params["kvco_hz_per_a"] / (params["f_out_hz"] * 2 * math.pi * frequency_hz)
        worst = {}
        for gain in proportional:
            loop = (gain + integral * accumulate) / (z - 1)
            sensitivity = 1 / (1 + loop)
            complementary = loop / (1 + loop)
            values = {
                "vco": abs(sensitivity) ** 2,
                "tail": (ring * abs(sensitivity)) ** 2,
                "detector": abs(complementary) ** 2,
                "reference": abs(complementary) ** 2,
                "decision": abs(step * accumulate * to_phase * sensitivity) ** 2,
                "dac": abs(to_phase * sensitivity) ** 2,
            }
            for key, value in values.items():
                if not math.isfinite(value):
                    raise ModelError(f"the {key} transfer at {frequency_hz:.4g} Hz is not finite")
                worst[key] = max(worst.get(key, 0.0), float(value))
        return worst

    return transfers

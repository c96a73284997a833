# ============================================================================
# waveform.py    Edge, phase-error, lock and power measurements
# ============================================================================

import numpy as np


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, keyed by the given vector names.

    wrdata writes a time column before every vector, so a file of k vectors
    has 2k columns. Every row must parse and time must not run backwards.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasurementError(
                    f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable number")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise MeasurementError(f"{path}: a value is not finite")
    return columns


# ----------------------------------------------------------------------------
# Edges and phase error
# ----------------------------------------------------------------------------

def rising_edges(time, voltage, threshold):
    """Times at which voltage rises through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    index = np.nonzero(below & above)[0]
    v0 = voltage[index]
    v1 = voltage[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, div_edges, period):
    """Per-cycle phase error: each divided edge minus the nearest reference edge.

    Positive means the divided clock lags. A divided edge further than half a
    period from every reference edge cannot be paired and is an error.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasurementError("no edges to pair")
    times = []
    errors = []
    for edge in div_edges:
        nearest = ref_edges[np.argmin(np.abs(ref_edges - edge))]
        error = edge - nearest
        if abs(error) >= period / 2:
            if edge < ref_edges[0] or edge > ref_edges[-1]:
                continue
            raise MeasurementError(f"divided edge at {edge:.4e} s has no reference edge")
        times.append(nearest)
        errors.append(error)
    return np.array(times), np.array(errors)


# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------

def lock_verdict(errors, window=32, max_deviation=10e-12, max_mean=25e-12):
    """Lock over the last window cycles: deviation from the window's own mean
    at most max_deviation and that mean within max_mean.

    Returns (locked, mean, deviation), with deviation the largest departure
    from the mean.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < window:
        raise MeasurementError(f"{len(errors)} cycles, fewer than the window of {window}")
    last = errors[-window:]
    mean = float(np.mean(last))
    deviation = float(np.max(np.abs(last - mean)))
    locked = deviation <= max_deviation and abs(mean) <= max_mean
    return locked, mean, deviation


def first_lock_cycle(errors, window=32, max_deviation=10e-12, max_mean=25e-12):
    """Index of the first cycle from which every later window of cycles meets
    the lock rule, or None."""
    errors = np.asarray(errors, dtype=float)
    first = None
    for end in range(len(errors), window - 1, -1):
        locked, _, _ = lock_verdict(errors[:end], window, max_deviation, max_mean)
        if not locked:
            break
        first = end - window
    return first


def samples(time, voltage, instants, threshold):
    """Logic level (0 or 1) of a waveform at each instant."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("a sampling instant is outside the run")
    return (np.interp(instants, time, np.asarray(voltage, dtype=float)) > threshold).astype(int)


def reversals(levels):
    levels = np.asarray(levels, dtype=int)
    return int(np.count_nonzero(np.diff(levels)))


def loop_lock(errors, early, codes, window=32, max_deviation=10e-12, max_mean=25e-12,
              max_code_move=1):
    """Lock of the closed loop over the last window cycles: the phase rule of
    lock_verdict, early seen at both levels, and the DAC code's net move
    (last cycle minus first) within max_code_move.

    early and codes hold one sample per cycle, aligned with errors.
    """
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early, dtype=int)
    codes = np.asarray(codes, dtype=int)
    if not len(errors) == len(early) == len(codes):
        raise MeasurementError(f"{len(errors)} errors, {len(early)} early samples and "
                               f"{len(codes)} codes do not line up")
    phase_locked, mean, deviation = lock_verdict(errors, window, max_deviation, max_mean)
    last_early = early[-window:]
    last_codes = codes[-window:]
    code_move = int(last_codes[-1] - last_codes[0])
    both = bool(np.any(last_early == 1) and np.any(last_early == 0))
    return {
        "locked": phase_locked and both and abs(code_move) <= max_code_move,
        "mean": mean,
        "deviation": deviation,
        "code_move": code_move,
        "reversals": reversals(last_early),
    }


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def average_power(time, current, supply, start, stop):
    """Mean power drawn from a supply over [start, stop].

    current is the supply source's branch current as ngspice gives it
    (negative while the source delivers power).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.3e} to {stop:.3e} s is outside the run")
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[inside], time[inside])
    return -supply * charge / (time[inside][-1] - time[inside][0])


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def frequency(edges, skip=0):
    """Mean frequency from rising edges, dropping the first skip edges."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} edges, too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


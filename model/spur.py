# ============================================================================
# spur.py    Reference spur from output edge times
# ============================================================================

import numpy as np


class SpurError(Exception):
    pass


def edge_phase(edges, count):
    """Phase deviation in radians of the first count of count + 1 edges from
    a clock whose period spans them exactly."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) != count + 1:
        raise SpurError(f"{len(edges)} edges, expected {count + 1}")
    if not np.all(np.isfinite(edges)):
        raise SpurError("an edge time is not finite")
    intervals = np.diff(edges)
    period = (edges[-1] - edges[0]) / count
    if period <= 0 or np.any(np.abs(intervals - period) > 0.25 * period):
        raise SpurError("the edges are not one clock: an interval is more than 25% off the mean")
    deviation = edges[:-1] - edges[0] - period * np.arange(count)
    return 2 * np.pi * deviation / period


def spur_levels(edges, ratio, cycles=32):
    """Sideband level in dBc at each harmonic of the reference below half the
    output frequency, from the last cycles * ratio + 1 rising output edges.

    The phase is sampled once an output cycle, so a record of whole reference
    cycles puts every harmonic in its own bin. Small-angle modulation is
    assumed, so a sideband is half the phase amplitude.
    """
    if ratio < 3 or cycles < 2:
        raise SpurError(f"ratio {ratio} and {cycles} cycles leave no reference harmonic")
    count = cycles * ratio
    edges = np.asarray(edges, dtype=float)
    if len(edges) < count + 1:
        raise SpurError(f"{len(edges)} edges, fewer than the {count + 1} of {cycles} reference cycles")
    phase = edge_phase(edges[-(count + 1):], count)
    spectrum = np.fft.rfft(phase - np.mean(phase)) / count
    levels = {}
    for harmonic in range(1, (ratio + 1) // 2):
        amplitude = 2 * abs(spectrum[harmonic * cycles])
        levels[harmonic] = 20 * np.log10(max(amplitude / 2, 1e-30))
    return levels


def spur_dbc(edges, ratio, cycles=32):
    """Worst reference spur in dBc and the harmonic that sets it."""
    levels = spur_levels(edges, ratio, cycles)
    harmonic = max(levels, key=levels.get)
    return levels[harmonic], harmonic

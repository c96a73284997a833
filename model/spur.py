# ============================================================================
# spur.py    Reference spur and tones from output edge times
# ============================================================================

import numpy as np


class SpurError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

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


def record_phase(edges, ratio, cycles):
    """Phase of the last cycles * ratio + 1 edges, with its mean removed."""
    count = cycles * ratio
    edges = np.asarray(edges, dtype=float)
    if len(edges) < count + 1:
        raise SpurError(f"{len(edges)} edges, fewer than the {count + 1} of {cycles} reference cycles")
    phase = edge_phase(edges[-(count + 1):], count)
    return phase - np.mean(phase)


def spur_levels(edges, ratio, cycles=32):
    """Sideband level in dBc at each harmonic of the reference below half the
    output frequency, from the last cycles * ratio + 1 rising output edges.

    The phase is sampled once an output cycle, so a record of whole reference
    cycles puts every harmonic in its own bin. Small-angle modulation is
    assumed, so a sideband is half the phase amplitude.
    """
    if ratio < 3 or cycles < 2:
        raise SpurError(f"ratio {ratio} and {cycles} cycles leave no reference harmonic")
    phase = record_phase(edges, ratio, cycles)
    spectrum = np.fft.rfft(phase) / len(phase)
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


# ----------------------------------------------------------------------------
# Tones below the reference
# ----------------------------------------------------------------------------

def fitted_amplitude(phase, frequency, ratio):
    """Amplitude of the sinusoid at frequency (cycles per output edge) that
    best fits the phase. An offset, a slope and every reference harmonic are
    fitted with it, so that a reference spur does not leak into the tone."""
    index = np.arange(len(phase))
    columns = [np.ones(len(phase)), index / len(phase)]
    for harmonic in range(1, ratio // 2 + 1):
        angle = 2 * np.pi * harmonic * index / ratio
        columns += [np.cos(angle), np.sin(angle)]
    angle = 2 * np.pi * frequency * index
    columns += [np.cos(angle), np.sin(angle)]
    weights, _, _, _ = np.linalg.lstsq(np.column_stack(columns), phase, rcond=None)
    return np.hypot(weights[-2], weights[-1])


def tone_level(edges, ratio, fraction, cycles=32, search=0):
    """Sideband level in dBc at fraction times the reference frequency, folded
    into the first half of the reference band, from the same edges as
    spur_levels.

    The tone is fitted at its own frequency, so it need not fall on a bin.
    With search, the highest level within that many bins is taken, for a tone
    whose frequency is known only to within a bin. A tone slower than one bin
    is a ramp over the record, which the end-point period already removes, so
    no slower frequency is searched.
    """
    if not np.isfinite(fraction):
        raise SpurError(f"tone fraction {fraction} is not a number")
    folded = fraction % 1
    folded = min(folded, 1 - folded)
    centre = folded * cycles
    lowest = max(1.0, centre - search)
    highest = min(cycles / 2, centre + search)
    if lowest > highest:
        raise SpurError(f"a tone at {folded:.4f} of the reference lies within one bin of the carrier")
    phase = record_phase(edges, ratio, cycles)
    bins = np.linspace(lowest, highest, int(round(16 * (highest - lowest))) + 1)
    amplitude = max(fitted_amplitude(phase, position / (cycles * ratio), ratio) for position in bins)
    return 20 * np.log10(max(amplitude / 2, 1e-30))


def dsm_fraction(codes):
    """Fractional part of the mean DAC code. A first-order delta-sigma's
    output averages its input, so over n codes this is the accumulator's
    fraction to within 1 / n."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) == 0 or not np.all(np.isfinite(codes)):
        raise SpurError("no readable DAC codes for the delta-sigma's fraction")
    mean = np.mean(codes)
    return mean - np.floor(mean)

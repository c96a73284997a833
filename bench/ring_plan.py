# ============================================================================
# ring_plan.py    Frequency plan figures from ring runs
# ============================================================================

import math

REFERENCE_HZ = 125e6
RATIOS       = (6, 7, 8)
BANDS        = 32
RANGES       = 4
CODE_LOW     = 0
CODE_MID     = 512
CODE_HIGH    = 1023
MIDDLE_BAND  = 16
COUNT_CYCLES = 128

# The full sweep puts the plan's ends here at every corner, and its least
# overlap at one of these pairs (band, band + 1), where a carry moves to a
# bit of the bank whose weight is above the sum of the bits below it. The
# tests hold the committed sweeps to both.
SLOWEST       = (0, BANDS - 1, CODE_LOW)
FASTEST       = (RANGES - 1, 0, CODE_HIGH)
OVERLAP_PAIRS = (3, 7, 19)


class PlanError(Exception):
    pass


# ----------------------------------------------------------------------------
# Table access
# ----------------------------------------------------------------------------

def lookup(table, range_code, band, code):
    """Frequency of one run; a run that the plan needs and lacks is an error."""
    key = (range_code, band, code)
    if key not in table:
        raise PlanError(f"no run at range {range_code}, band {band}, code {code}")
    value = table[key]
    if not (math.isfinite(value) and value > 0):
        raise PlanError(f"run at range {range_code}, band {band}, code {code} gave {value}")
    return value


def midscale_fraction(table, range_code):
    """Where code 512 sits between codes 0 and 1023 in log frequency, from the
    middle band of the range. The DAC is linear in current and the ring is
    not, so this is not 0.5."""
    low = lookup(table, range_code, MIDDLE_BAND, CODE_LOW)
    mid = lookup(table, range_code, MIDDLE_BAND, CODE_MID)
    high = lookup(table, range_code, MIDDLE_BAND, CODE_HIGH)
    if not low < mid < high:
        raise PlanError(f"range {range_code}: middle band is not monotonic in the DAC code")
    return math.log(mid / low) / math.log(high / low)


def midscale(table, range_code, band):
    if (range_code, band, CODE_MID) in table:
        return lookup(table, range_code, band, CODE_MID)
    fraction = midscale_fraction(table, range_code)
    low = lookup(table, range_code, band, CODE_LOW)
    high = lookup(table, range_code, band, CODE_HIGH)
    return low * (high / low) ** fraction


# ----------------------------------------------------------------------------
# Calibration, as the control logic runs it
# ----------------------------------------------------------------------------

def pick_range(table, target):
    """The range whose middle band at mid-scale is nearest the target, in ratio."""
    return min(range(RANGES),
               key=lambda code: abs(math.log(lookup(table, code, MIDDLE_BAND, CODE_MID) / target)))


def pick_band(measure, target):
    """Bisect the bank at mid-scale (a larger band is slower), then take the
    nearer of the last band and its slower neighbour."""
    band = 0
    for bit in range(4, -1, -1):
        trial = band | (1 << bit)
        if measure(trial) >= target:
            band = trial
    candidates = [band] + ([band + 1] if band + 1 < BANDS else [])
    return min(candidates, key=lambda candidate: abs(measure(candidate) - target))


def calibrate(table, ratio):
    """Range and band that calibration picks for N, from mid-scale runs."""
    target = ratio * REFERENCE_HZ
    range_code = pick_range(table, target)
    band = pick_band(lambda trial: midscale(table, range_code, trial), target)
    return {
        "ratio": ratio,
        "target": target,
        "range": range_code,
        "band": band,
        "edge_distance": min(band, BANDS - 1 - band),
    }


def bracketed(table, pick):
    """Codes 0 and 1023 of the chosen band bracket the target with one count
    in 128 to spare, which calibration checks before it hands over."""
    low = lookup(table, pick["range"], pick["band"], CODE_LOW)
    high = lookup(table, pick["range"], pick["band"], CODE_HIGH)
    spare = 1 / COUNT_CYCLES
    return low * (1 + spare) <= pick["target"] <= high * (1 - spare)


# ----------------------------------------------------------------------------
# Range, span and overlap
# ----------------------------------------------------------------------------

def span_pct(low, high):
    """Span of a band over the DAC, relative to its geometric centre."""
    return 100 * (high - low) / math.sqrt(low * high)


def overlap_pct(faster_low, slower_high):
    """Overlap of a band's code 0 with its slower neighbour's code 1023; a
    gap between them is a negative overlap."""
    if slower_high > faster_low:
        return span_pct(faster_low, slower_high)
    return -span_pct(slower_high, faster_low)


def pair_overlaps(table, range_code, bands):
    """Overlap of each adjacent pair (band, band + 1) in bands, keyed by the
    faster band of the pair."""
    overlaps = {}
    for band in bands:
        if band + 1 >= BANDS:
            raise PlanError(f"band {band} has no slower neighbour")
        low = lookup(table, range_code, band, CODE_LOW)
        slower_high = lookup(table, range_code, band + 1, CODE_HIGH)
        overlaps[band] = overlap_pct(low, slower_high)
    return overlaps


def band_figures(table, range_code):
    """Least span and least overlap of adjacent bands over the whole bank."""
    spans = []
    for band in range(BANDS):
        low = lookup(table, range_code, band, CODE_LOW)
        high = lookup(table, range_code, band, CODE_HIGH)
        if high <= low:
            raise PlanError(f"range {range_code}, band {band}: code 1023 is not faster than code 0")
        spans.append(span_pct(low, high))
        if band + 1 < BANDS and lookup(table, range_code, band + 1, CODE_LOW) >= low:
            raise PlanError(f"range {range_code}: band {band + 1} is not slower than band {band}")
    overlaps = pair_overlaps(table, range_code, range(BANDS - 1))
    return min(spans), min(overlaps.values())


def coverage(table):
    values = list(table.values())
    if not values:
        raise PlanError("no runs")
    return min(values), max(values)


def interpolate_at(target, low_frequency, high_frequency, low_value, high_value):
    """A quantity measured at codes 0 and 1023, at the code that gives target,
    linear in log frequency."""
    if not low_frequency <= target <= high_frequency:
        raise PlanError(f"{target / 1e6:.1f} MHz is outside {low_frequency / 1e6:.1f} "
                        f"to {high_frequency / 1e6:.1f} MHz")
    weight = math.log(target / low_frequency) / math.log(high_frequency / low_frequency)
    return low_value + weight * (high_value - low_value)

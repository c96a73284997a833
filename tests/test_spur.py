# ============================================================================
# test_spur.py    Tests of the spur and tone measurements
# ============================================================================

import os
import sys
import unittest

import numpy as np
from scipy.special import erf

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model.spur import SpurError, dsm_fraction, spur_dbc, spur_levels, tone_level  # noqa: E402
from model.waveform import rising_edges  # noqa: E402

PERIOD = 1e-9
RATIO  = 8
CYCLES = 32


def edges(deviation, cycles=CYCLES + 4):
    """Rising edges of a 1 GHz clock whose edge k is moved by deviation(t_k)."""
    ideal = 3e-9 + PERIOD * np.arange(cycles * RATIO + 1)
    return ideal + deviation(ideal)


def tone(peak, harmonic=1, phase=0.3):
    frequency = harmonic / (RATIO * PERIOD)
    return lambda time: peak * np.sin(2 * np.pi * frequency * time + phase)


def level(peak):
    return 20 * np.log10(np.pi * peak / PERIOD)


class Sine(unittest.TestCase):

    def test_known_depth_gives_known_level(self):
        # A 2 ps peak at 1 GHz is 12.6 mrad, so each sideband is at -44.03 dBc.
        level, harmonic = spur_dbc(edges(tone(2e-12)), RATIO, CYCLES)
        self.assertEqual(harmonic, 1)
        self.assertAlmostEqual(level, 20 * np.log10(np.pi * 2e-12 / PERIOD), delta=0.05)

    def test_twice_the_depth_is_six_db_up(self):
        small, _ = spur_dbc(edges(tone(1e-12)), RATIO, CYCLES)
        large, _ = spur_dbc(edges(tone(2e-12)), RATIO, CYCLES)
        self.assertAlmostEqual(large - small, 6.02, delta=0.05)

    def test_sign_and_frequency_offset_do_not_matter(self):
        level, _ = spur_dbc(edges(tone(-2e-12)) * 1.003, RATIO, CYCLES)
        self.assertAlmostEqual(level, 20 * np.log10(np.pi * 2e-12 / PERIOD), delta=0.05)


class Sawtooth(unittest.TestCase):

    def test_sawtooth_gives_its_sampled_fundamental(self):
        # Edge deviations step by height / RATIO within each reference cycle.
        # The fundamental of that sampled ramp is height / (RATIO sin(pi / RATIO)).
        height = 5.5e-12
        ramp = lambda time: height * (np.round(time / PERIOD) % RATIO) / RATIO
        level, harmonic = spur_dbc(edges(ramp), RATIO, CYCLES)
        fundamental = height / (RATIO * np.sin(np.pi / RATIO))
        self.assertEqual(harmonic, 1)
        self.assertAlmostEqual(level, 20 * np.log10(np.pi * fundamental / PERIOD), delta=0.05)
        self.assertAlmostEqual(level, -45.0, delta=0.5)

    def test_sawtooth_harmonics_fall_off(self):
        ramp = lambda time: 5.5e-12 * (np.round(time / PERIOD) % RATIO) / RATIO
        levels = spur_levels(edges(ramp), RATIO, CYCLES)
        self.assertEqual(sorted(levels), [1, 2, 3])
        self.assertGreater(levels[1], levels[2])
        self.assertGreater(levels[2], levels[3])


class Worst(unittest.TestCase):

    def test_worst_harmonic_in_either_order(self):
        for first, second, expected in ((3e-12, 1e-12, 1), (1e-12, 3e-12, 2)):
            both = lambda time: tone(first)(time) + tone(second, harmonic=2)(time)
            level, harmonic = spur_dbc(edges(both), RATIO, CYCLES)
            self.assertEqual(harmonic, expected)
            self.assertAlmostEqual(level, 20 * np.log10(np.pi * 3e-12 / PERIOD), delta=0.05)

    def test_clean_clock_is_far_down(self):
        level, _ = spur_dbc(edges(lambda time: 0 * time), RATIO, CYCLES)
        self.assertLess(level, -150)


# ----------------------------------------------------------------------------
# Edges read from a waveform on a fixed grid
# ----------------------------------------------------------------------------

FIRST_EDGE = 250e-12


def clock_wave(time, rise):
    """A 1 GHz clock with Gaussian-filtered edges, rise being the 10-90% time.
    Rising edges sit at FIRST_EDGE plus whole periods."""
    scale = 2 * 0.906194 / rise
    within = np.mod(time, PERIOD)
    return 0.5 * (erf(scale * (within - FIRST_EDGE)) - erf(scale * (within - FIRST_EDGE - PERIOD / 2)))


def grid_edges(rise, steps):
    """Rising edges interpolated from the clock sampled at steps points a
    reference cycle, the grid restarting at every reference edge."""
    cycle = np.arange(steps) * (RATIO * PERIOD / steps)
    time = np.concatenate([start + cycle for start in RATIO * PERIOD * np.arange(CYCLES + 2)])
    return rising_edges(time, clock_wave(time, rise), 0.5)


def grid_answer(rise, steps):
    """The same interpolation on one edge at each of the eight grid phases of
    a reference cycle, and the level of the first harmonic of those errors."""
    step = RATIO * PERIOD / steps
    errors = []
    for edge in range(RATIO):
        ideal = FIRST_EDGE + edge * PERIOD
        before = np.floor(ideal / step) * step
        after = before + step
        low, high = clock_wave(np.array([before, after]), rise)
        errors.append(before + (0.5 - low) * step / (high - low) - ideal)
    fundamental = 2 * abs(np.fft.fft(errors)[1]) / RATIO
    return level(fundamental)


class Grid(unittest.TestCase):

    def test_uneven_grid_reads_its_known_answer(self):
        # 401 steps a cycle (19.95 ps) meet the eight edges of a cycle at
        # eight different grid phases. The interpolation error repeats every
        # reference cycle, so it lands exactly in the reference spur's bin.
        for rise, expected in ((60e-12, -62.8), (25e-12, -48.3)):
            answer = grid_answer(rise, 401)
            self.assertAlmostEqual(answer, expected, delta=0.1)
            reading, harmonic = spur_dbc(grid_edges(rise, 401), RATIO, CYCLES)
            self.assertEqual(harmonic, 1)
            self.assertAlmostEqual(reading, answer, delta=0.01)

    def test_faster_edges_read_higher(self):
        slow, _ = spur_dbc(grid_edges(60e-12, 401), RATIO, CYCLES)
        fast, _ = spur_dbc(grid_edges(25e-12, 401), RATIO, CYCLES)
        self.assertGreater(fast - slow, 12)

    def test_grid_that_divides_the_period_is_far_down(self):
        # With exactly 20 ps every edge meets the grid at the same phase, so
        # every edge carries the same error and no tone is left.
        for rise in (60e-12, 25e-12):
            reading, _ = spur_dbc(grid_edges(rise, 400), RATIO, CYCLES)
            self.assertLess(reading, -120)

    def test_perfect_clock_is_far_down(self):
        edges = FIRST_EDGE + PERIOD * np.arange((CYCLES + 1) * RATIO + 1)
        reading, _ = spur_dbc(edges, RATIO, CYCLES)
        self.assertLess(reading, -150)


# ----------------------------------------------------------------------------
# Tones at half the reference and at the delta-sigma's fraction
# ----------------------------------------------------------------------------

def slow_tone(peak, fraction, phase=0.7):
    frequency = fraction / (RATIO * PERIOD)
    return lambda time: peak * np.sin(2 * np.pi * frequency * time + phase)


class Tones(unittest.TestCase):

    def test_half_reference_tone_reads_its_depth(self):
        reading = tone_level(edges(slow_tone(1.5e-12, 0.5)), RATIO, 0.5, CYCLES)
        self.assertAlmostEqual(reading, level(1.5e-12), delta=0.05)

    def test_half_reference_tone_stays_out_of_the_spur(self):
        record = edges(slow_tone(1.5e-12, 0.5))
        self.assertLess(max(spur_levels(record, RATIO, CYCLES).values()), -150)
        self.assertLess(tone_level(edges(tone(2e-12)), RATIO, 0.5, CYCLES), -150)

    def test_fraction_on_a_bin_reads_its_depth(self):
        reading = tone_level(edges(slow_tone(1e-12, 0.25)), RATIO, 0.25, CYCLES)
        self.assertAlmostEqual(reading, level(1e-12), delta=0.05)

    def test_fraction_between_bins_reads_its_depth(self):
        # 0.3 of the reference is 9.6 bins of a 32-cycle record.
        record = edges(slow_tone(1e-12, 0.3))
        self.assertAlmostEqual(tone_level(record, RATIO, 0.3, CYCLES), level(1e-12), delta=0.05)
        self.assertAlmostEqual(tone_level(record, RATIO, 0.3, CYCLES, search=1), level(1e-12), delta=0.1)

    def test_fraction_known_to_a_bin_is_found(self):
        record = edges(slow_tone(1e-12, 0.3))
        reading = tone_level(record, RATIO, 0.3 + 0.8 / CYCLES, CYCLES, search=1)
        self.assertAlmostEqual(reading, level(1e-12), delta=0.1)

    def test_fraction_folds_about_half(self):
        record = edges(slow_tone(1e-12, 0.3))
        self.assertAlmostEqual(tone_level(record, RATIO, 0.7, CYCLES), level(1e-12), delta=0.05)

    def test_fraction_tone_absent_reads_far_down(self):
        self.assertLess(tone_level(edges(tone(2e-12)), RATIO, 0.3, CYCLES, search=1), -100)

    def test_tone_at_the_carrier_fails(self):
        with self.assertRaises(SpurError):
            tone_level(edges(tone(2e-12)), RATIO, 0.01, CYCLES)


def delta_sigma(value, count):
    """Codes of a first-order delta-sigma with an 8-bit fraction."""
    whole, fraction = divmod(int(round(value * 256)), 256)
    error, codes = 0, []
    for _ in range(count):
        error += fraction
        codes.append(whole + error // 256)
        error %= 256
    return codes


class Fraction(unittest.TestCase):

    def test_fraction_within_one_code_in_the_window(self):
        for value in (501 + 77 / 256, 502 + 250 / 256, 640 + 3 / 256):
            fraction = dsm_fraction(delta_sigma(value, CYCLES))
            self.assertLessEqual(abs(fraction - value % 1), 1 / CYCLES)

    def test_whole_code_has_no_fraction(self):
        self.assertEqual(dsm_fraction([502] * CYCLES), 0)

    def test_no_codes_fail(self):
        with self.assertRaises(SpurError):
            dsm_fraction([])
        with self.assertRaises(SpurError):
            dsm_fraction([502, np.nan])


class BadInput(unittest.TestCase):

    def test_too_few_edges_fail(self):
        with self.assertRaises(SpurError):
            spur_dbc(edges(tone(2e-12))[:CYCLES * RATIO], RATIO, CYCLES)

    def test_missing_edge_fails(self):
        record = np.delete(edges(tone(2e-12)), 200)
        with self.assertRaises(SpurError):
            spur_dbc(record, RATIO, CYCLES)

    def test_unreadable_edge_fails(self):
        record = edges(tone(2e-12))
        record[-5] = np.nan
        with self.assertRaises(SpurError):
            spur_dbc(record, RATIO, CYCLES)

    def test_no_edges_fail(self):
        with self.assertRaises(SpurError):
            spur_dbc([], RATIO, CYCLES)


if __name__ == "__main__":
    unittest.main()

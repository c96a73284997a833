# ============================================================================
# test_spur.py    Tests of the reference spur measurement
# ============================================================================

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model.spur import SpurError, spur_dbc, spur_levels  # noqa: E402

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

# ============================================================================
# test_loop_preset.py    Tests of the loop bench's preset arithmetic
# ============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

from loop import BenchError, choose_band, control_levels, interpolate_code  # noqa: E402


def ring(band, code):
    """A bank whose bands step down by 3% and whose DAC adds 25% over its span."""
    return 1400e6 * 0.97 ** band * (1 + 0.25 * code / 1023)


class Band(unittest.TestCase):

    def test_bisection_finds_the_nearest_band(self):
        for target in (780e6, 1000e6, 1300e6):
            chosen = choose_band(ring, target)
            best = min(range(32), key=lambda band: abs(ring(band, 512) - target))
            self.assertEqual(chosen, best, f"target {target / 1e6} MHz")

    def test_neighbour_wins_when_nearer(self):
        below = ring(10, 512)
        above = ring(11, 512)
        self.assertEqual(choose_band(ring, below - 0.2 * (below - above)), 10)
        self.assertEqual(choose_band(ring, below - 0.8 * (below - above)), 11)

    def test_out_of_range_ends_at_the_edge(self):
        self.assertEqual(choose_band(ring, 3000e6), 0)
        self.assertEqual(choose_band(ring, 100e6), 31)


class Code(unittest.TestCase):

    def test_interpolation_hits_a_known_code(self):
        codes = (256, 512, 768)
        for expected in (300, 512, 700):
            target = ring(7, expected)
            found = interpolate_code(codes, [ring(7, code) for code in codes], target)
            self.assertLessEqual(abs(found - expected), 1)

    def test_target_outside_the_runs_fails(self):
        codes = (256, 512, 768)
        frequencies = [ring(7, code) for code in codes]
        with self.assertRaises(BenchError):
            interpolate_code(codes, frequencies, ring(7, 900))

    def test_falling_runs_fail(self):
        with self.assertRaises(BenchError):
            interpolate_code((256, 512, 768), [1.1e9, 1.0e9, 0.9e9], 1.0e9)


class Lines(unittest.TestCase):

    def test_thermometer_and_binary(self):
        levels = control_levels(0b1011_100101)
        self.assertEqual([levels[f"msb{bit}"] for bit in range(15)], [1] * 11 + [0] * 4)
        self.assertEqual([levels[f"lsb{bit}"] for bit in range(6)], [1, 0, 1, 0, 0, 1])

    def test_ends_of_the_range(self):
        self.assertEqual(sum(control_levels(0).values()), 0)
        self.assertEqual(sum(control_levels(1023).values()), 21)
        with self.assertRaises(BenchError):
            control_levels(1024)


if __name__ == "__main__":
    unittest.main()

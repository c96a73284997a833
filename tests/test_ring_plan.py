# ============================================================================
# test_ring_plan.py    Tests of the frequency plan figures
# ============================================================================

import csv
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import ring_plan as plan  # noqa: E402

CASES         = os.path.join(os.path.dirname(__file__), "cases")
SWEEP_CORNERS = ("tt", "ss")


def bank(top=1400e6, step=0.02, span=0.25, scale=1.0, mid_fraction=0.55):
    """Table of one range: each band 2% slower than the last, every band
    spanning 25% from code 0 to 1023."""
    table = {}
    for band in range(plan.BANDS):
        low = scale * top / (1 + step) ** band
        high = low * (1 + span)
        table[(0, band, plan.CODE_LOW)] = low
        table[(0, band, plan.CODE_HIGH)] = high
    low = table[(0, plan.MIDDLE_BAND, plan.CODE_LOW)]
    table[(0, plan.MIDDLE_BAND, plan.CODE_MID)] = low * (1 + span) ** mid_fraction
    return table


def ranged(scales):
    table = {}
    for range_code, scale in enumerate(scales):
        for (_, band, code), value in bank(scale=scale).items():
            table[(range_code, band, code)] = value
    return table


class Figures(unittest.TestCase):

    def test_span_and_overlap_of_a_known_bank(self):
        span, overlap = plan.band_figures(bank(), 0)
        self.assertAlmostEqual(span, 100 * 0.25 / math.sqrt(1.25), places=6)
        expected = 100 * (1.25 / 1.02 - 1) / math.sqrt(1.25 / 1.02)
        self.assertAlmostEqual(overlap, expected, places=6)

    def test_a_gap_between_bands_is_a_negative_overlap(self):
        span, overlap = plan.band_figures(bank(step=0.3, span=0.2), 0)
        self.assertLess(overlap, 0)
        self.assertAlmostEqual(overlap, -100 * (1.3 / 1.2 - 1) / math.sqrt(1.3 / 1.2), places=6)

    def test_the_least_span_is_found_in_either_order(self):
        for narrow in (3, 28):
            table = bank()
            table[(0, narrow, plan.CODE_HIGH)] = table[(0, narrow, plan.CODE_LOW)] * 1.1
            span, _ = plan.band_figures(table, 0)
            self.assertAlmostEqual(span, 100 * 0.1 / math.sqrt(1.1), places=6)

    def test_swapped_codes_fail(self):
        table = bank()
        table[(0, 5, plan.CODE_LOW)], table[(0, 5, plan.CODE_HIGH)] = \
            table[(0, 5, plan.CODE_HIGH)], table[(0, 5, plan.CODE_LOW)]
        with self.assertRaises(plan.PlanError):
            plan.band_figures(table, 0)

    def test_a_missing_or_garbled_run_fails(self):
        table = bank()
        del table[(0, 7, plan.CODE_HIGH)]
        with self.assertRaises(plan.PlanError):
            plan.band_figures(table, 0)
        table = bank()
        table[(0, 7, plan.CODE_HIGH)] = float("nan")
        with self.assertRaises(plan.PlanError):
            plan.band_figures(table, 0)

    def test_pair_overlaps_of_a_known_bank(self):
        overlaps = plan.pair_overlaps(bank(), 0, range(0, 4))
        self.assertEqual(sorted(overlaps), [0, 1, 2, 3])
        expected = 100 * (1.25 / 1.02 - 1) / math.sqrt(1.25 / 1.02)
        for value in overlaps.values():
            self.assertAlmostEqual(value, expected, places=6)

    def test_pair_overlaps_read_code_0_of_the_faster_band_and_1023_of_the_slower(self):
        table = bank()
        table[(0, 2, plan.CODE_LOW)] *= 1.05
        table[(0, 2, plan.CODE_HIGH)] *= 0.5
        overlaps = plan.pair_overlaps(table, 0, range(0, 4))
        self.assertLess(overlaps[1], overlaps[0])
        self.assertLess(overlaps[2], overlaps[0])
        self.assertAlmostEqual(overlaps[0], overlaps[3], places=6)

    def test_pair_overlaps_need_both_runs_and_a_slower_band(self):
        table = bank()
        del table[(0, 4, plan.CODE_HIGH)]
        with self.assertRaises(plan.PlanError):
            plan.pair_overlaps(table, 0, range(0, 4))
        with self.assertRaises(plan.PlanError):
            plan.pair_overlaps(bank(), 0, [plan.BANDS - 1])

    def test_coverage(self):
        low, high = plan.coverage(bank())
        self.assertAlmostEqual(high, 1400e6 * 1.25)
        self.assertAlmostEqual(low, 1400e6 / 1.02 ** 31)
        with self.assertRaises(plan.PlanError):
            plan.coverage({})


class Calibration(unittest.TestCase):

    def test_midscale_sits_at_its_measured_fraction(self):
        table = bank(mid_fraction=0.6)
        self.assertAlmostEqual(plan.midscale_fraction(table, 0), 0.6, places=9)
        low = table[(0, 3, plan.CODE_LOW)]
        self.assertAlmostEqual(plan.midscale(table, 0, 3), low * 1.25 ** 0.6)

    def test_band_pick_of_a_known_bank(self):
        table = bank(mid_fraction=0.5)
        centre = 1400e6 * math.sqrt(1.25)
        for band in (2, 11, 29):
            target = centre / 1.02 ** band
            picked = plan.pick_band(lambda trial: plan.midscale(table, 0, trial), target * 1.001)
            self.assertEqual(picked, band)

    def test_band_pick_takes_the_nearer_neighbour(self):
        frequencies = [2000 - 10 * band for band in range(plan.BANDS)]
        self.assertEqual(plan.pick_band(lambda band: frequencies[band], 1852), 15)
        self.assertEqual(plan.pick_band(lambda band: frequencies[band], 1848), 15)
        self.assertEqual(plan.pick_band(lambda band: frequencies[band], 1846), 15)
        self.assertEqual(plan.pick_band(lambda band: frequencies[band], 1844), 16)

    def test_range_pick_in_either_order(self):
        for scales, expected in (((0.6, 0.75, 0.95, 1.2), 1), ((1.2, 0.95, 0.75, 0.6), 2)):
            table = ranged(scales)
            middle = {code: table[(code, plan.MIDDLE_BAND, plan.CODE_MID)] for code in range(4)}
            target = middle[expected] * 1.01
            self.assertEqual(plan.pick_range(table, target), expected)

    def test_calibration_reports_the_edge_distance(self):
        centre = 1400e6 * 1.25 ** 0.55
        scale = 1000e6 / (centre / 1.02 ** 30)
        table = ranged((scale, 2 * scale, 3 * scale, 4 * scale))
        pick = plan.calibrate(table, 8)
        self.assertEqual(pick["range"], 0)
        self.assertEqual(pick["band"], 30)
        self.assertEqual(pick["edge_distance"], 1)
        self.assertTrue(plan.bracketed(table, pick))
        pick = plan.calibrate(table, 6)
        self.assertEqual(pick["band"], 31)
        self.assertFalse(plan.bracketed(table, pick))

    def test_bracket_needs_both_ends_of_the_chosen_band(self):
        table = bank()
        pick = {"range": 0, "band": 4, "target": 1000e6}
        del table[(0, 4, plan.CODE_HIGH)]
        with self.assertRaises(plan.PlanError):
            plan.bracketed(table, pick)


class Interpolation(unittest.TestCase):

    def test_known_value_and_outside(self):
        value = plan.interpolate_at(1000e6, 800e6, 1250e6, 0.6, 0.8)
        weight = math.log(1000 / 800) / math.log(1250 / 800)
        self.assertAlmostEqual(value, 0.6 + 0.2 * weight)
        with self.assertRaises(plan.PlanError):
            plan.interpolate_at(1300e6, 800e6, 1250e6, 0.6, 0.8)


def read_sweep(path):
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            table[(int(row["range"]), int(row["band"]), int(row["code"]))] = float(row["frequency_hz"])
    return table


class Sweeps(unittest.TestCase):
    """The bench reads the plan's ends and the least overlap from a few runs,
    which the full sweeps of every band at every range must bear out."""

    def test_the_plan_ends_at_its_slowest_and_fastest_runs(self):
        for corner in SWEEP_CORNERS:
            with self.subTest(corner=corner):
                table = read_sweep(os.path.join(CASES, f"ring_sweep_{corner}.csv"))
                self.assertEqual(len(table), plan.RANGES * plan.BANDS * 2 + len(
                    [run for run in table if run[2] == plan.CODE_MID]))
                self.assertEqual(min(table, key=table.get), plan.SLOWEST)
                self.assertEqual(max(table, key=table.get), plan.FASTEST)

    def test_least_overlap_of_every_range_is_at_a_measured_pair(self):
        for corner in SWEEP_CORNERS:
            table = read_sweep(os.path.join(CASES, f"ring_sweep_{corner}.csv"))
            for range_code in range(plan.RANGES):
                with self.subTest(corner=corner, range=range_code):
                    overlaps = plan.pair_overlaps(table, range_code, range(plan.BANDS - 1))
                    self.assertIn(min(overlaps, key=overlaps.get), plan.OVERLAP_PAIRS)


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_loop_preset.py    Tests of the loop bench's preset arithmetic
# ============================================================================

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

from loop import (BenchError, GAIN_K, MODES, STEP, STEP_CYCLES, band_guess, calibration_code,  # noqa: E402
                  control_levels, line_code, nearest_band, nearest_range, preset_value, range_levels,
                  replayed_gear, reset_corrected_code, settled_code, step_mismatch, tail_peak)


class Code(unittest.TestCase):

    def test_faster_ring_with_resets_lowers_the_code(self):
        code, shift = reset_corrected_code(481.3, 999.889e6, 1000.813e6, 0.196e6)
        self.assertAlmostEqual(shift, 4.714, delta=0.01)
        self.assertAlmostEqual(code, 476.59, delta=0.01)

    def test_slower_ring_raises_it(self):
        code, shift = reset_corrected_code(300.0, 1000e6, 999.6e6, 0.2e6)
        self.assertAlmostEqual(shift, -2.0, delta=1e-9)
        self.assertAlmostEqual(code, 302.0, delta=1e-9)

    def test_bad_slope_or_range_fails(self):
        with self.assertRaises(BenchError):
            reset_corrected_code(500.0, 1e9, 1e9, 0.0)
        with self.assertRaises(BenchError):
            reset_corrected_code(2.0, 1e9, 1.001e9, 0.2e6)

    def test_slow_detector_run_raises_the_code(self):
        self.assertAlmostEqual(settled_code(514, 998.0e6, 1000.0e6, 0.25e6), 522.0, delta=1e-9)

    def test_fast_detector_run_lowers_the_code(self):
        self.assertAlmostEqual(settled_code(514, 1000.5e6, 1000.0e6, 0.25e6), 512.0, delta=1e-9)

    def test_settled_code_outside_the_dac_fails(self):
        with self.assertRaises(BenchError):
            settled_code(1020, 990e6, 1000e6, 0.25e6)
        with self.assertRaises(BenchError):
            settled_code(514, 990e6, 1000e6, -0.25e6)


class Lines(unittest.TestCase):

    def test_thermometer_and_binary(self):
        levels = control_levels(0b1011_100101)
        self.assertEqual([levels[f"therm{line}"] for line in range(63)], [1] * 46 + [0] * 17)
        self.assertEqual([levels[f"bin{bit}"] for bit in range(4)], [1, 0, 1, 0])

    def test_ends_of_the_range(self):
        self.assertEqual(sum(control_levels(0).values()), 0)
        self.assertEqual(sum(control_levels(1023).values()), 67)
        with self.assertRaises(BenchError):
            control_levels(1024)

    def test_range_lines(self):
        self.assertEqual(range_levels(2), {"range1": 1, "range0": 0})
        self.assertEqual(range_levels(1), {"range1": 0, "range0": 1})
        with self.assertRaises(BenchError):
            range_levels(4)


class Mismatch(unittest.TestCase):

    params = {
        "f_ref_hz": 125e6, "ratio": 8, "f_out_hz": 1e9, "alpha": 0.74, "tail_a": 464e-6,
        "kvco_hz_per_a": 1.58e12, "icp_up_a": 138e-6, "icp_dn_a": 138e-6, "beta_up": 0.218,
        "beta_dn": 0.218, "beta_up_near": 0.218, "beta_dn_near": 0.218, "excess_up_s": 0.0,
        "excess_dn_s": 0.0, "dac_lsb_a": 0.124e-6, "dac_lsb_hz": 0.196e6, "gear_k": GAIN_K,
        "latency_cycles": 2, "sampler_offset_s": 0.0, "reset_delay_s": 136e-12,
    }

    def model(self):
        from model.loop import step_response
        return step_response(self.params, 0.85e-9, STEP_CYCLES, gear_k=GAIN_K)

    def test_model_against_itself_is_zero(self):
        self.assertAlmostEqual(step_mismatch(self.params, self.model(), 0.0), 0.0, delta=1e-9)

    def test_scaled_response_gives_its_known_mismatch(self):
        # Transistors at 0.8 of the model from the second cycle on: the
        # difference is a quarter of the transistor response there.
        model = self.model()
        measured = model.copy()
        measured[1:] *= 0.8
        expected = 100 * np.sqrt(np.mean((model - measured) ** 2) / np.mean(measured ** 2))
        self.assertAlmostEqual(step_mismatch(self.params, measured, 0.0), expected, delta=1e-6)
        self.assertGreater(expected, 5)

    def test_short_record_fails(self):
        with self.assertRaises(BenchError):
            step_mismatch(self.params, self.model()[:STEP_CYCLES - 1], 0.0)


# ----------------------------------------------------------------------------
# Range and band search
# ----------------------------------------------------------------------------

class Counted:
    """A ring model that counts the settings it is asked for."""

    def __init__(self, table):
        self.table = table
        self.asked = set()

    def __call__(self, setting):
        self.asked.add(setting)
        return self.table[setting]


def bisected_band(frequencies, target):
    """Calibration's bisection of the five band bits, then the nearer of
    the band and its slower neighbour."""
    band = 0
    for bit in range(4, -1, -1):
        if frequencies[band | (1 << bit)] >= target:
            band |= 1 << bit
    candidates = [band] + ([band + 1] if band < 31 else [])
    return min(candidates, key=lambda candidate: abs(frequencies[candidate] - target))


def bank(fast_hz, step):
    """Frequencies of a bank whose period grows by step of the first band's
    period per band."""
    return [fast_hz / (1 + step * band) for band in range(32)]


class Range(unittest.TestCase):

    def test_picks_the_nearest_of_four(self):
        table = [560e6, 658e6, 945e6, 1088e6]
        for target in (500e6, 600e6, 700e6, 800e6, 1000e6, 1020e6, 1200e6):
            nearest = min(range(4), key=lambda setting: abs(table[setting] - target))
            self.assertEqual(nearest_range(Counted(table), target), nearest)

    def test_runs_two_ranges_near_the_middle(self):
        ring = Counted([560e6, 658e6, 945e6, 1088e6])
        self.assertEqual(nearest_range(ring, 1000e6), 2)
        self.assertEqual(ring.asked, {2, 3})
        ring = Counted([560e6, 658e6, 1045e6, 1188e6])
        self.assertEqual(nearest_range(ring, 1000e6), 2)
        self.assertEqual(ring.asked, {1, 2})


class Band(unittest.TestCase):

    def test_agrees_with_bisection(self):
        for fast_hz in (1.2e9, 1.4e9, 1.7e9):
            for step in (0.008, 0.015, 0.025):
                frequencies = bank(fast_hz, step)
                for target in np.linspace(frequencies[-1] * 0.98, frequencies[0] * 1.02, 23):
                    with self.subTest(fast_hz=fast_hz, step=step, target=target):
                        self.assertEqual(nearest_band(Counted(frequencies), target),
                                         bisected_band(frequencies, target))

    def test_agrees_on_a_bank_that_is_not_a_line(self):
        # The largest steps at the top of the bank, as drawn.
        frequencies = [1.45e9 * (1 - 0.004 * band - 0.0009 * band ** 2) for band in range(32)]
        for target in np.linspace(frequencies[-1], frequencies[0], 41):
            with self.subTest(target=target):
                self.assertEqual(nearest_band(Counted(frequencies), target),
                                 bisected_band(frequencies, target))

    def test_runs_fewer_bands_than_bisection(self):
        ring = Counted(bank(1.2e9, 0.015))
        nearest_band(ring, 1e9)
        self.assertLessEqual(len(ring.asked), 4)

    def test_guess_from_the_period_step(self):
        # 945.4 MHz at band 16 and 1.43% of its period a band put 1 GHz at 12.2
        self.assertEqual(band_guess(16, 945.4e6, 1e9, 0.0143), 12)
        self.assertEqual(band_guess(16, 1e9, 1e9, 0.0143), 16)
        self.assertEqual(band_guess(16, 1.6e9, 1e9, 0.0143), 31)
        self.assertEqual(band_guess(16, 0.6e9, 1e9, 0.0143), 0)


# ----------------------------------------------------------------------------
# Idle line and the tail peak
# ----------------------------------------------------------------------------

class Line(unittest.TestCase):

    def test_code_and_slope(self):
        code, lsb_hz = line_code((512, 1001.171e6), (384, 957.0e6), 1000e6)
        self.assertAlmostEqual(lsb_hz, 44.171e6 / 128, delta=1e-3)
        self.assertAlmostEqual(code, 512 - 1.171e6 / lsb_hz, delta=1e-6)

    def test_falling_line_fails(self):
        with self.assertRaises(BenchError):
            line_code((512, 1001e6), (640, 990e6), 1000e6)


class Peak(unittest.TestCase):

    def test_peak_while_up_is_asserted(self):
        time = np.linspace(0, 100e-9, 10001)
        ref_edges = np.arange(12) * 8e-9 + 1e-9
        up = np.zeros_like(time)
        tail = np.full_like(time, 0.77)
        for edge in ref_edges[:8]:
            pulse = (time >= edge) & (time < edge + 0.8e-9)
            up[pulse] = 1.2
            tail[pulse] = 0.80
        # a higher tail with UP low, and one after the first cycles, are not counted
        tail[(time > 5e-9) & (time < 6e-9)] = 0.95
        tail[(time >= ref_edges[9]) & (time < ref_edges[9] + 0.5e-9)] = 0.99
        up[(time >= ref_edges[9]) & (time < ref_edges[9] + 0.5e-9)] = 1.2
        self.assertAlmostEqual(tail_peak(time, tail, up, ref_edges, 0.6), 0.80, delta=1e-12)

    def test_no_up_pulse_fails(self):
        time = np.linspace(0, 100e-9, 1001)
        with self.assertRaises(BenchError):
            tail_peak(time, np.full_like(time, 0.7), np.zeros_like(time), np.arange(12) * 8e-9, 0.6)


class FirstCycles(unittest.TestCase):

    def test_cut_keeps_the_first_cycles_and_their_sampling_instants(self):
        from model.lock_report import first_cycles
        period = 8e-9
        time = np.arange(0, 100 * period, 0.1e-9)
        ref = np.where((time - 2e-9) % period < period / 2, 1.2, 0.0)
        ref[time < 2e-9] = 0.0
        cut = first_cycles({"time": time, "ref": ref}, 10, period, 0.6)
        self.assertAlmostEqual(cut["time"][-1], 2e-9 + 9.75 * period, delta=0.11e-9)
        self.assertEqual(len(cut["time"]), len(cut["ref"]))

    def test_short_record_fails(self):
        from model.lock_report import first_cycles
        from model.waveform import MeasurementError
        time = np.arange(0, 3 * 8e-9, 0.1e-9)
        with self.assertRaises(MeasurementError):
            first_cycles({"time": time, "ref": np.where(time % 8e-9 < 4e-9, 1.2, 0.0)}, 10, 8e-9, 0.6)


class Modes(unittest.TestCase):

    def test_halved_step_and_tolerance(self):
        self.assertEqual(MODES["halved"].step, STEP / 2)
        self.assertEqual(MODES["halved"].trtol, MODES["normal"].trtol / 2)
        self.assertFalse(MODES["floor"].closed)
        self.assertEqual(MODES["floor"].step, MODES["normal"].step)


class Fraction(unittest.TestCase):

    def test_code_and_fraction(self):
        self.assertEqual(preset_value(540.74), (540, 189))
        self.assertEqual(preset_value(507.0), (507, 0))

    def test_fraction_carries_into_the_code(self):
        self.assertEqual(preset_value(507.999), (508, 0))

    def test_top_code_has_no_fraction(self):
        self.assertEqual(preset_value(1022.999), (1023, 0))


class Hold(unittest.TestCase):

    def test_calibration_code_is_the_segment_middle(self):
        self.assertEqual(calibration_code(500.74), 504)
        self.assertEqual(calibration_code(496.0), 504)
        self.assertEqual(calibration_code(511.99), 504)
        self.assertEqual(calibration_code(489.46), 488)

    def test_gear_steps_every_four_reversals_after_the_pull_in(self):
        self.assertEqual(replayed_gear([0] * 33 + [0, 1] * 8), (6, None))
        self.assertEqual(replayed_gear([0] * 33 + [0, 1] * 20), (8, 49))

    def test_reversals_in_the_pull_in_do_not_count(self):
        self.assertEqual(replayed_gear([0, 1] * 16 + [1] * 40), (2, None))


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_loop_preset.py    Tests of the loop bench's preset arithmetic
# ============================================================================

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

from loop import (BenchError, GAIN_K, STEP_CYCLES, control_levels, range_levels,  # noqa: E402
                  reset_corrected_code, settled_code, step_mismatch)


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
        self.assertEqual([levels[f"msb{bit}"] for bit in range(15)], [1] * 11 + [0] * 4)
        self.assertEqual([levels[f"lsb{bit}"] for bit in range(6)], [1, 0, 1, 0, 0, 1])

    def test_ends_of_the_range(self):
        self.assertEqual(sum(control_levels(0).values()), 0)
        self.assertEqual(sum(control_levels(1023).values()), 21)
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
        "beta_dn": 0.218, "dac_lsb_a": 0.124e-6, "dac_lsb_hz": 0.196e6, "gear_k": GAIN_K,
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


if __name__ == "__main__":
    unittest.main()

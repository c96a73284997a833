# ============================================================================
# test_waveform.py    Tests of the loop bench's measurements
# ============================================================================

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

from waveform import (MeasurementError, average_power, first_lock_cycle, frequency,  # noqa: E402
                      lock_verdict, loop_lock, phase_errors, read_wrdata, reversals,
                      rising_edges, samples)
from lock_report import CONTROL_LINES, dac_codes  # noqa: E402
from netlist import NetlistError, device_count  # noqa: E402

PERIOD = 8e-9


def square(time, edges, width):
    """0/1.2 V clock with 20 ps linear edges rising at the given times."""
    voltage = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        fall = np.clip((time - edge - width) / 20e-12 + 0.5, 0, 1)
        voltage += 1.2 * (rise - fall)
    return voltage


class Edges(unittest.TestCase):

    def test_rising_edges_are_placed_exactly(self):
        time = np.arange(0, 40e-9, 7e-12)
        edges = np.array([3.1e-9, 11.1e-9, 19.2e-9, 27.25e-9])
        found = rising_edges(time, square(time, edges, 4e-9), 0.6)
        self.assertEqual(len(found), 4)
        np.testing.assert_allclose(found, edges, atol=0.05e-12)

    def test_falling_edges_are_not_taken(self):
        time = np.arange(0, 20e-9, 5e-12)
        found = rising_edges(time, square(time, [2e-9], 6e-9), 0.6)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 2e-9, delta=0.05e-12)

    def test_frequency(self):
        edges = 1e-9 * np.arange(20) + 0.3e-9
        self.assertAlmostEqual(frequency(edges, skip=2) / 1e9, 1.0, places=9)
        with self.assertRaises(MeasurementError):
            frequency(edges[:2])


class PhaseError(unittest.TestCase):

    def test_lag_is_positive(self):
        ref = PERIOD * np.arange(10)
        _, errors = phase_errors(ref, ref + 1e-9, PERIOD)
        np.testing.assert_allclose(errors, 1e-9)

    def test_lead_is_negative(self):
        ref = PERIOD * np.arange(10)
        _, errors = phase_errors(ref, ref[1:] - 0.3e-9, PERIOD)
        np.testing.assert_allclose(errors, -0.3e-9)

    def test_unpairable_edge_fails(self):
        ref = PERIOD * np.arange(10)
        div = ref[2:8] + 0.5 * PERIOD
        with self.assertRaises(MeasurementError):
            phase_errors(ref, div, PERIOD)

    def test_no_edges_fails(self):
        with self.assertRaises(MeasurementError):
            phase_errors([], [1e-9], PERIOD)


class Lock(unittest.TestCase):

    def test_steady_offset_within_mean_limit_is_locked(self):
        locked, mean, deviation = lock_verdict(np.full(40, 12e-12))
        self.assertTrue(locked)
        self.assertAlmostEqual(mean, 12e-12, delta=1e-18)
        self.assertAlmostEqual(deviation, 0, delta=1e-18)

    def test_mean_beyond_limit_is_not_locked(self):
        locked, mean, _ = lock_verdict(np.full(40, -30e-12))
        self.assertFalse(locked)
        self.assertAlmostEqual(mean, -30e-12, delta=1e-18)

    def test_deviation_limit_catches_a_factor_of_two(self):
        wobble = np.tile([1.0, -1.0], 20)
        self.assertTrue(lock_verdict(6e-12 * wobble)[0])
        self.assertFalse(lock_verdict(12e-12 * wobble)[0])

    def test_worst_deviation_is_found_in_either_order(self):
        errors = np.zeros(32)
        errors[0] = 15e-12
        first = lock_verdict(errors)
        second = lock_verdict(errors[::-1])
        self.assertFalse(first[0])
        self.assertFalse(second[0])
        self.assertAlmostEqual(first[2], second[2], delta=1e-18)
        self.assertAlmostEqual(first[2], 15e-12 * 31 / 32, delta=1e-18)

    def test_only_the_last_window_counts(self):
        errors = np.concatenate([np.full(50, 900e-12), np.full(32, 3e-12)])
        self.assertTrue(lock_verdict(errors)[0])
        self.assertEqual(first_lock_cycle(errors), 50)

    def test_short_record_fails(self):
        with self.assertRaises(MeasurementError):
            lock_verdict(np.zeros(31))


class LoopLock(unittest.TestCase):

    def dither(self, count=40):
        return np.tile([1, 0, 0, 1], count // 4), np.tile([480, 481], count // 2)

    def test_dithering_loop_is_locked(self):
        early, codes = self.dither()
        verdict = loop_lock(np.full(40, -8e-12), early, codes)
        self.assertTrue(verdict["locked"])
        self.assertEqual(verdict["reversals"], 16)
        self.assertEqual(verdict["code_move"], 1)

    def test_constant_early_is_not_locked(self):
        _, codes = self.dither()
        verdict = loop_lock(np.full(40, -8e-12), np.ones(40, dtype=int), codes)
        self.assertFalse(verdict["locked"])
        self.assertEqual(verdict["reversals"], 0)

    def test_slewing_code_is_not_locked_either_way(self):
        early, _ = self.dither()
        for step in (1, -1):
            codes = 480 + step * (np.arange(40) // 16)
            verdict = loop_lock(np.zeros(40), early, codes)
            self.assertFalse(verdict["locked"])
            self.assertEqual(verdict["code_move"], 2 * step)

    def test_phase_rule_still_applies(self):
        early, codes = self.dither()
        self.assertFalse(loop_lock(np.full(40, 30e-12), early, codes)["locked"])

    def test_misaligned_records_fail(self):
        early, codes = self.dither()
        with self.assertRaises(MeasurementError):
            loop_lock(np.zeros(40), early[:-1], codes)

    def test_samples_and_reversals(self):
        time = np.arange(0, 40e-9, 10e-12)
        levels = samples(time, square(time, [3e-9, 19e-9], 8e-9), [1e-9, 5e-9, 13e-9, 21e-9], 0.6)
        np.testing.assert_array_equal(levels, [0, 1, 0, 1])
        self.assertEqual(reversals(levels), 3)
        with self.assertRaises(MeasurementError):
            samples(time, time, [50e-9], 0.6)


class Codes(unittest.TestCase):

    def lines(self, code):
        time = np.array([0.0, 1e-9])
        top = code >> 4
        levels = {f"therm{line}": 1.2 * (top > line) for line in range(63)}
        levels.update({f"bin{bit}": 1.2 * ((code >> bit) & 1) for bit in range(4)})
        columns = {name: np.full(2, levels[name]) for name in CONTROL_LINES}
        columns["time"] = time
        return columns

    def test_known_codes(self):
        for code in (0, 15, 16, 481, 1023):
            self.assertEqual(dac_codes(self.lines(code), [0.5e-9], 0.6)[0], code)

    def test_broken_thermometer_fails(self):
        columns = self.lines(7 * 16)
        columns["therm2"][:] = 0
        with self.assertRaises(MeasurementError):
            dac_codes(columns, [0.5e-9], 0.6)


class Power(unittest.TestCase):

    def test_constant_current(self):
        time = np.linspace(0, 1e-6, 1001)
        current = np.full_like(time, -2.5e-3)
        self.assertAlmostEqual(average_power(time, current, 1.2, 0.2e-6, 0.8e-6), 3e-3, delta=1e-12)

    def test_window_picks_its_own_part(self):
        time = np.linspace(0, 1e-6, 1001)
        current = np.where(time < 0.5e-6, -1e-3, -4e-3)
        self.assertAlmostEqual(average_power(time, current, 1.0, 0.6e-6, 0.9e-6), 4e-3, delta=1e-9)
        self.assertAlmostEqual(average_power(time, current, 1.0, 0.1e-6, 0.4e-6), 1e-3, delta=1e-9)

    def test_window_outside_run_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(MeasurementError):
            average_power(time, np.zeros(11), 1.2, 0.5e-6, 2e-6)


class Files(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_good_file(self):
        path = self.write("0 0.1 0 -1e-3\n1e-9 0.2 1e-9 -2e-3\n")
        columns = read_wrdata(path, ["ref", "idd"])
        np.testing.assert_allclose(columns["ref"], [0.1, 0.2])
        np.testing.assert_allclose(columns["idd"], [-1e-3, -2e-3])

    def test_missing_column_fails(self):
        path = self.write("0 0.1 0\n1e-9 0.2 1e-9\n")
        with self.assertRaises(MeasurementError):
            read_wrdata(path, ["ref", "idd"])

    def test_garbled_number_fails(self):
        path = self.write("0 0.1\n1e-9 nonsense\n")
        with self.assertRaises(MeasurementError):
            read_wrdata(path, ["ref"])

    def test_empty_file_fails(self):
        with self.assertRaises(MeasurementError):
            read_wrdata(self.write(""), ["ref"])


class Devices(unittest.TestCase):

    NETLIST = """
* two levels
.subckt leaf a b vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XC1 a vss cap_cmim w=5u l=5u m=1
XW1 a vss cparasitic c=2f
.ends
.subckt top a b vss
X1 a b vss leaf
X2 b a vss
+ leaf
R1 a b 1k
V1 a vss 0
.ends top
"""

    def test_nested_count(self):
        self.assertEqual(device_count(self.NETLIST, "top"), 5)
        self.assertEqual(device_count(self.NETLIST, "leaf"), 2)

    def test_unknown_top_fails(self):
        with self.assertRaises(NetlistError):
            device_count(self.NETLIST, "nothing")

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(NetlistError):
            device_count(".subckt open a\nR1 a 0 1k\n", "open")


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_model_edges.py    Tests of the edge and sampler noise estimate
# ============================================================================

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import edges, jitter, measure  # noqa: E402
from model.edges import EdgeError  # noqa: E402

VDD = 1.2

CELL = """.subckt chain vdd vss a[0] y
XM1 mid a[0] vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 mid a[0] vss vss sg13_lv_nmos w=0.5u l=0.13u
XM3 y mid vdd vdd sg13_lv_pmos w=1u l=0.13u
XM4 y mid vss vss sg13_lv_nmos w=0.5u l=0.13u
XC1 mid vss cparasitic C=1f
.ends
"""


def ramp_wave(start, stop, low=0.0, high=VDD, points=2001, rise_start=1e-9, rise_time=100e-12):
    """A straight ramp from low to high, flat on either side."""
    time = np.linspace(start, stop, points)
    wave = low + (high - low) * np.clip((time - rise_start) / rise_time, 0, 1)
    return time, wave


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

class Waveforms(unittest.TestCase):

    def test_ramp_of_known_slope_and_length(self):
        time, wave = ramp_wave(0, 2e-9)
        crossing, direction = edges.last_crossing(time, wave, VDD / 2, 2e-9)
        self.assertAlmostEqual(crossing, 1.05e-9, delta=1e-13)
        self.assertEqual(direction, 1)
        slope, length = edges.ramp(time, wave, crossing, direction, 0.0, VDD)
        self.assertAlmostEqual(slope / (VDD / 100e-12), 1.0, places=2)
        # a straight ramp reaches its middle half-way through
        self.assertAlmostEqual(length / 50e-12, 1.0, delta=0.03)

    def test_falling_ramp_has_its_own_direction(self):
        time, wave = ramp_wave(0, 2e-9)
        wave = VDD - wave
        crossing, direction = edges.last_crossing(time, wave, VDD / 2, 2e-9)
        self.assertEqual(direction, -1)
        slope, length = edges.ramp(time, wave, crossing, direction, 0.0, VDD)
        self.assertAlmostEqual(length / 50e-12, 1.0, delta=0.03)

    def test_only_switching_nets_in_the_window_count(self):
        time, early = ramp_wave(0, 3e-9, rise_start=0.5e-9)
        _, late = ramp_wave(0, 3e-9, rise_start=1.5e-9)
        _, small = ramp_wave(0, 3e-9, high=0.2, rise_start=1.5e-9)
        waves = {"early": early, "late": late, "small": small}
        for order in (["early", "late", "small"], ["small", "late", "early"]):
            points = edges.switching_points(time, waves, order, (1e-9, 2e-9), VDD)
            self.assertEqual([point["net"] for point in points], ["late"])

    def test_empty_window_fails(self):
        time, wave = ramp_wave(0, 2e-9)
        with self.assertRaises(EdgeError):
            edges.switching_points(time, {"a": wave}, ["a"], (2e-9, 1e-9), VDD)

    def test_garbled_waves_fail(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "edges.txt")
            with open(path, "w") as handle:
                handle.write("0 0.1 0 0.2\n1e-12 0.1 1e-12 nan\n")
            with self.assertRaises(EdgeError):
                edges.read_waves(path, ["a", "b"])
            with self.assertRaises(EdgeError):
                edges.read_waves(os.path.join(directory, "missing.txt"), ["a"])

    def test_ac_result_must_be_one_complex_value(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "ac.txt")
            with open(path, "w") as handle:
                handle.write("1e8 2e-7 1e8 -3e-6\n")
            self.assertEqual(edges.read_ac(path), complex(2e-7, -3e-6))
            with open(path, "w") as handle:
                handle.write("1e8 2e-7\n")
            with self.assertRaises(EdgeError):
                edges.read_ac(path)


# ----------------------------------------------------------------------------
# Edge statistics
# ----------------------------------------------------------------------------

class Statistics(unittest.TestCase):

    def test_white_variance_of_a_ramp(self):
        # 2e-23 A^2/Hz over 50 ps into a node charged by 120 uA
        variance, coefficient = edges.edge_noise(2e-23, 0.0, 50e-12, 120e-6)
        self.assertAlmostEqual(variance / (1e-23 * 50e-12 / 120e-6 ** 2), 1.0, places=9)
        self.assertEqual(coefficient, 0.0)

    def test_flicker_coefficient_of_a_ramp(self):
        _, coefficient = edges.edge_noise(0.0, 4e-17, 50e-12, -120e-6)
        self.assertAlmostEqual(coefficient / ((50e-12 / 120e-6) ** 2 * 4e-17), 1.0, places=9)

    def test_no_current_or_negative_noise_fails(self):
        with self.assertRaises(EdgeError):
            edges.edge_noise(1e-23, 0.0, 50e-12, 0.0)
        with self.assertRaises(EdgeError):
            edges.edge_noise(-1e-23, 0.0, 50e-12, 1e-4)

    def test_sampler_refers_to_div_timing(self):
        # 1e-22 A^2/Hz averaged over 100 ps, 1 mS from div slewing at 10 mV/ps
        variance, coefficient = edges.sampler_noise(1e-22, 1e-16, 100e-12, 1e-3, 1e10)
        self.assertAlmostEqual(variance / (1e-22 / 200e-12 / 1e7 ** 2), 1.0, places=9)
        self.assertAlmostEqual(coefficient / (1e-16 / 1e7 ** 2), 1.0, places=9)
        with self.assertRaises(EdgeError):
            edges.sampler_noise(1e-22, 0.0, 100e-12, 0.0, 1e10)

    def test_white_edges_spread_over_half_the_edge_rate(self):
        rate = 125e6
        frequencies = np.linspace(1e3, rate / 2, 20001)
        density = edges.timing_density(frequencies, (1e-13) ** 2, 0.0, rate)
        self.assertAlmostEqual(np.sqrt(np.trapezoid(density, frequencies)) / 1e-13, 1.0, places=4)

    def test_output_source_passes_unchanged(self):
        frequencies = jitter.band_grid()
        density = np.full_like(frequencies, 1e-34)
        gains = {"detector": np.zeros_like(frequencies)}
        _, seconds, _ = jitter.combine(frequencies, {"out": (jitter.OUTPUT, density),
                                                     "det": ("detector", density)}, gains)
        expected = np.sqrt(1e-34 * (frequencies[-1] - frequencies[0]))
        self.assertAlmostEqual(seconds["out"] / expected, 1.0, places=5)
        self.assertEqual(seconds["det"], 0.0)


class Sampler(unittest.TestCase):

    def waves(self, split_at):
        time = np.linspace(0, 1e-9, 1001)
        drains = np.clip(VDD - (time - 0.2e-9) * 8e9, 0, VDD) * (time >= 0.2e-9) + VDD * (time < 0.2e-9)
        split = np.where(time > split_at, VDD, 0.0)
        return time, {"xsampler.set_drain": drains, "xsampler.reset_drain": drains,
                      "xsampler.set_n": VDD - split / 2, "xsampler.reset_n": VDD + split / 2}

    def test_window_ends_when_the_drains_reach_the_middle(self):
        # drains fall at 8 mV/ps from 0.2 ns, so they reach 0.6 V 75 ps later
        time, waves = self.waves(0.9e-9)
        self.assertAlmostEqual(edges.integration_window(time, waves, 0.2e-9, VDD), 75e-12, delta=2e-12)

    def test_window_ends_at_an_earlier_decision(self):
        time, waves = self.waves(0.25e-9)
        self.assertAlmostEqual(edges.integration_window(time, waves, 0.2e-9, VDD), 50e-12, delta=2e-12)

    def test_sampler_that_never_moves_fails(self):
        time = np.linspace(0, 1e-9, 101)
        flat = np.full_like(time, VDD)
        waves = {"xsampler.set_drain": flat, "xsampler.reset_drain": flat,
                 "xsampler.set_n": flat, "xsampler.reset_n": flat}
        with self.assertRaises(EdgeError):
            edges.integration_window(time, waves, 0.2e-9, VDD)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

class Netlists(unittest.TestCase):

    def test_ports_and_internal_nets(self):
        lines = jitter.subckt_lines(CELL, "chain")
        ports, internal = edges.cell_nets(lines)
        self.assertEqual(ports, ["vdd", "vss", "a0", "y"])
        self.assertEqual(internal, ["mid"])

    def test_held_cell_brings_out_the_held_nets(self):
        lines = jitter.subckt_lines(CELL, "chain")
        name, text = edges.held_cell(lines, ["mid"])
        self.assertEqual(name, "chain_held")
        self.assertTrue(text.startswith(".subckt chain_held vdd vss a0 y mid\n"))
        self.assertIn("xm1 mid a0 vdd vdd sg13_lv_pmos w=1u", text)

    def test_instance_names_its_nets_in_the_deck(self):
        instance = edges.Instance("xc", "chain", jitter.subckt_lines(CELL, "chain"),
                                  {"vss": "0", "a0": "clock", "y": "out"})
        self.assertEqual(instance.line(), "xc vdd 0 clock out chain")
        self.assertEqual(instance.nets(), ["clock", "out", "xc.mid"])

    def test_gate_nets(self):
        lines = jitter.subckt_lines(CELL, "chain")
        self.assertEqual(edges.gate_nets(lines), ["a0", "mid"])

    def test_timed_nets_leave_out_stacks_and_the_reset(self):
        text = """.subckt pfd vdd vss ref up upb dn dnb
XM1 mid ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 br rst mid vdd sg13_lv_pmos w=1u l=0.13u
XM3 up br vss vss sg13_lv_nmos w=1u l=0.13u
XM4 rst up vss vss sg13_lv_nmos w=1u l=0.13u
XM5 up br vdd vdd sg13_lv_pmos w=1u l=0.13u
XM6 upb up vss vss sg13_lv_nmos w=1u l=0.13u
XM7 dn rst vss vss sg13_lv_nmos w=1u l=0.13u
XM8 dnb dn vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""
        instance = edges.Instance("xpfd", "pfd", jitter.subckt_lines(text, "pfd"), {"vss": "0"})
        timed = edges.timed_nets(instance)
        self.assertEqual(timed[:4], ["up", "upb", "dn", "dnb"])
        self.assertIn("xpfd.br", timed)
        self.assertNotIn("xpfd.mid", timed)
        self.assertNotIn("xpfd.rst", timed)

    def test_hierarchical_cell_fails(self):
        text = ".subckt top a b\nV1 a b 0\n.ends\n"
        with self.assertRaises(EdgeError):
            edges.cell_nets(jitter.subckt_lines(text, "top"))

    def test_held_deck_senses_the_difference(self):
        instance = edges.Instance("xc", "chain", jitter.subckt_lines(CELL, "chain"),
                                  {"vss": "0", "a0": "clock", "y": "out"})
        values = {"clock": 1.2, "out": 0.6, "xc.mid": 0.0}
        deck = edges.held_deck("h.lib", "n.spice", instance, values, VDD, [("y", 1), ("mid", -1)], "a0",
                               ["mid"])
        self.assertIn("Vhold_a0 h_a0 0 dc 1.20000 ac 1", deck)
        self.assertIn("Vhold_mid h_mid 0 dc 0.00000\n", deck)
        self.assertIn("Hsense_0 sense_0 0 Vhold_y 1", deck)
        self.assertIn("Hsense_1 sense sense_0 Vhold_mid -1", deck)
        self.assertIn("xheld vdd 0 h_a0 h_y h_mid chain_held", deck)


# ----------------------------------------------------------------------------
# Detector deck of the model bench
# ----------------------------------------------------------------------------

class DetectorDeck(unittest.TestCase):

    def test_includes_follow_the_title(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "detector.spice")
            with open(path, "w") as handle:
                handle.write("Detector\n.param lag = 0\n.end\n")
            deck = measure.detector_deck({"header": "h.lib", "netlist": "n.spice"}, path)
        self.assertEqual(deck.splitlines()[:4], ["Detector", ".include h.lib", ".include n.spice",
                                                 ".param lag = 0"])

    def test_deck_without_a_title_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "detector.spice")
            with open(path, "w") as handle:
                handle.write(".param lag = 0\n")
            with self.assertRaises(measure.MeasureError):
                measure.detector_deck({"header": "h.lib", "netlist": "n.spice"}, path)
            with self.assertRaises(measure.MeasureError):
                measure.detector_deck({"header": "h.lib", "netlist": "n.spice"},
                                      os.path.join(directory, "missing.spice"))


if __name__ == "__main__":
    unittest.main()

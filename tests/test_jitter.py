# ============================================================================
# test_jitter.py    Tests of the jitter estimate's measurements
# ============================================================================

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import model.jitter as jitter  # noqa: E402
from model.jitter import (BAND_HZ, JitterError, band_grid, bang_bang_current,  # noqa: E402
                          check_transfers, combine, delta_sigma_code, delta_sigma_current,
                          crossings, device_densities, edge_steps, fit_white_flicker, isf_statistics,
                          kick_phases, kick_source, ports, probe_ring, quantization_inputs, read_ascii_raw,
                          read_columns, ring_phase_noise, settle_sigma)

F_OUT = 1e9
F_REF = 125e6
KVCO  = 1.58e12


def first_order_stand_in(bandwidth):
    """Transfers to the output timing of a first-order loop of the given
    -3 dB bandwidth, standing in for the loop model."""
    def transfers(frequency):
        ratio_squared = (frequency / bandwidth) ** 2
        low = 1 / (1 + ratio_squared)
        high = ratio_squared / (1 + ratio_squared)
        ring = KVCO / (2 * np.pi * frequency * F_OUT)
        return {"vco": high, "tail": ring ** 2 * high, "detector": low, "reference": low}
    return transfers


def open_loop(frequency):
    return {"vco": 1.0, "tail": 1.0, "detector": 1.0, "reference": 1.0}


def jitter_of(inputs, transfers):
    frequencies = band_grid()
    gains = check_transfers(frequencies, transfers)
    return combine(frequencies, inputs, gains)


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xring.xm1.nsg13_lv_pmos\tvoltage-density
\t2\tonoise_n.xring.xm1.nsg13_lv_pmos_flicker\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t3.0e-10
\t2.9e-10
\t3.0e-10
 1\t1.0e6
\t2.0e-11
\t1.0e-11
\t2.0e-11
 2\t1.0e9
\t1.0e-11
\t1.0e-13
\t1.0e-11
"""


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

class Integration(unittest.TestCase):

    def test_flat_phase_noise(self):
        density = 1e-14
        frequencies = band_grid()
        _, seconds, total = jitter_of({"flat": ("vco", np.full_like(frequencies, density))}, open_loop)
        expected = np.sqrt(density * (BAND_HZ[1] - BAND_HZ[0]))
        self.assertAlmostEqual(seconds["flat"] / expected, 1.0, places=5)
        self.assertAlmostEqual(total / expected, 1.0, places=5)

    def test_first_order_stand_in(self):
        level, bandwidth = 1e-26, 6e6
        frequencies = band_grid()
        _, seconds, _ = jitter_of({"ring": ("vco", level / frequencies ** 2)},
                                  first_order_stand_in(bandwidth))
        variance = level / bandwidth * (np.arctan(BAND_HZ[1] / bandwidth) - np.arctan(BAND_HZ[0] / bandwidth))
        expected = np.sqrt(variance)
        self.assertAlmostEqual(seconds["ring"] / expected, 1.0, places=4)

    def test_twice_the_noise_is_root_two_in_jitter(self):
        frequencies = band_grid()
        density = 1e-22 * (1 + 1e5 / frequencies)
        _, once, _ = jitter_of({"source": ("tail", density)}, first_order_stand_in(6e6))
        _, twice, _ = jitter_of({"source": ("tail", 2 * density)}, first_order_stand_in(6e6))
        self.assertAlmostEqual(twice["source"] / once["source"], np.sqrt(2), places=9)

    def test_sources_add_in_power(self):
        frequencies = band_grid()
        _, seconds, total = jitter_of({"small": ("vco", np.full_like(frequencies, 1e-36)),
                                       "large": ("vco", np.full_like(frequencies, 4e-36))}, open_loop)
        self.assertAlmostEqual(seconds["large"] / seconds["small"], 2.0, places=9)
        self.assertAlmostEqual(total / seconds["small"], np.sqrt(5), places=9)

    def test_bad_transfers_fail(self):
        def negative(frequency):
            return dict(open_loop(frequency), tail=-1.0)
        def missing(frequency):
            result = open_loop(frequency)
            del result["detector"]
            return result
        def not_a_number(frequency):
            return dict(open_loop(frequency), vco=float("nan"))
        def vector(frequency):
            return dict(open_loop(frequency), dac=[1.0, 2.0], decision=1.0)
        for transfers in (negative, missing, not_a_number, vector):
            with self.assertRaises(JitterError):
                check_transfers(band_grid(points=50), transfers)

    def test_band_stays_below_half_the_reference(self):
        grid = band_grid()
        self.assertLess(grid[-1], F_REF / 2)
        self.assertAlmostEqual(grid[-1] / (F_REF / 2), 1.0, places=5)
        self.assertEqual(grid[0], BAND_HZ[0])

    def test_quantization_uses_the_model_transfers_when_given(self):
        frequencies = band_grid(points=50)
        params = {"f_ref_hz": F_REF, "dac_lsb_a": 1e-7, "gear_k": 8}
        with_model = quantization_inputs(frequencies, {"decision": 1, "dac": 1}, params)
        without = quantization_inputs(frequencies, {}, params)
        self.assertEqual({point for point, _ in with_model.values()}, {"decision", "dac"})
        self.assertEqual({point for point, _ in without.values()}, {"tail"})
        np.testing.assert_allclose(with_model["bang_bang"][1], (1 - 2 / np.pi) * 2 / F_REF)


class BangBangGain(unittest.TestCase):
    """A made-up loop whose ring transfer grows as a + b sigma^2, so a flat
    density D over the band B settles at sigma^2 = D B a / (1 - D B b)."""

    def settle(self, level, growth):
        frequencies = band_grid(points=200)
        width = frequencies[-1] - frequencies[0]
        inputs = {"ring": ("vco", np.full_like(frequencies, 1e-24 / width))}
        params = {"f_ref_hz": F_REF, "dac_lsb_a": 1e-7, "gear_k": 8}

        def transfers_at(sigma):
            return lambda frequency: dict(open_loop(frequency), vco=level + growth * sigma ** 2,
                                          decision=0.0, dac=0.0)

        gains = check_transfers(frequencies, transfers_at(0.0))
        return settle_sigma(frequencies, inputs, gains, params, transfers_at)

    def test_settles_at_the_fixed_point(self):
        _, _, total, rounds = self.settle(1.0, 0.5e24)
        self.assertAlmostEqual(total / np.sqrt(2e-24), 1.0, delta=0.01)
        self.assertGreater(rounds, 1)

    def test_runaway_fails(self):
        with self.assertRaises(JitterError):
            self.settle(1.0, 1.5e24)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

class Sensitivity(unittest.TestCase):

    def test_sinusoid_has_known_rms_and_no_dc(self):
        phases = np.arange(24) / 24
        rms, dc = isf_statistics(phases, np.sin(2 * np.pi * phases))
        self.assertAlmostEqual(rms, 1 / np.sqrt(2), delta=0.01)
        self.assertAlmostEqual(dc, 0.0, delta=1e-9)

    def test_offset_gives_its_dc_with_sign(self):
        phases = np.mod(np.arange(24) * 0.37, 1.0)
        rms, dc = isf_statistics(phases, 0.5 * np.cos(2 * np.pi * phases) - 0.3)
        self.assertAlmostEqual(dc, -0.3, delta=0.005)
        self.assertAlmostEqual(rms, np.sqrt(0.3 ** 2 + 0.125), delta=0.005)

    def test_steps_of_unequal_size_in_both_orders(self):
        period = 1e-9
        for values in ((2e-12, -1e-12), (-1e-12, 2e-12)):
            kicks = np.array([10.3e-9, 20.6e-9])
            edges = np.arange(32) * period + 0.5e-9
            for kick, value in zip(kicks, values):
                edges = edges + np.where(edges > kick, value, 0.0)
            measured, steps, residual = edge_steps(edges, kicks)
            self.assertAlmostEqual(measured / period, 1.0, places=6)
            np.testing.assert_allclose(steps, values, atol=1e-15)
            self.assertLess(residual, 1e-15)

    def test_kick_phase(self):
        phases = kick_phases([10.25e-9, 11.9e-9], np.arange(20) * 1e-9, 1e-9)
        np.testing.assert_allclose(phases, [0.25, 0.9], atol=1e-9)

    def test_rising_crossings_of_a_sine(self):
        time = np.linspace(0, 5e-9, 5001)
        edges = crossings(time, np.sin(2 * np.pi * 1e9 * time - 0.5))
        np.testing.assert_allclose(edges, (0.5 / (2 * np.pi) + np.arange(5)) * 1e-9, atol=1e-15)

    def test_kick_charge(self):
        line = kick_source([5e-9, 6.3e-9], 2e-15)
        values = np.array([float(word) for word in line[line.index("(") + 1:-1].split()]).reshape(-1, 2)
        self.assertTrue(np.all(np.diff(values[:, 0]) >= 0))
        self.assertAlmostEqual(np.trapezoid(values[:, 1], values[:, 0]) / 4e-15, 1.0, places=5)

    def test_kick_before_any_edge_fails(self):
        with self.assertRaises(JitterError):
            kick_phases([0.5e-9], np.arange(1, 20) * 1e-9, 1e-9)


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------

class Noise(unittest.TestCase):

    def test_white_and_flicker_fit(self):
        frequencies = np.geomspace(1e3, 1e8, 41)
        white, flicker = fit_white_flicker(frequencies, 2e-23 + 4e-16 / frequencies)
        self.assertAlmostEqual(white / 2e-23, 1.0, places=6)
        self.assertAlmostEqual(flicker / 4e-16, 1.0, places=6)

    def test_ring_white_uses_rms_and_flicker_uses_mean(self):
        frequencies = np.array([1e5, 1e6])
        phases = np.arange(12) / 12
        sensitivity = 1e13 * np.sin(2 * np.pi * phases)
        white, flicker = ring_phase_noise(frequencies, sensitivity, [np.full(12, 1e-23)],
                                          [np.full(12, 1e-16)], nodes=6)
        expected = 6 * 0.5e26 * 1e-23 / (2 * np.pi * frequencies) ** 2
        np.testing.assert_allclose(white, expected, rtol=1e-9)
        np.testing.assert_allclose(flicker, 0.0, atol=1e-30)

        constant = np.full(12, 1e13)
        _, flicker = ring_phase_noise(frequencies, constant, [np.zeros(12)], [np.full(12, 1e-16)], nodes=6)
        expected = 6 * 1e26 * 1e-16 / frequencies / (2 * np.pi * frequencies) ** 2
        np.testing.assert_allclose(flicker, expected, rtol=1e-9)

    def test_delta_sigma_shape(self):
        frequency = np.array([1e4])
        density = delta_sigma_current(frequency, 1e-7, F_REF)
        expected = 1e-14 / 12 * 2 / F_REF * (2 * np.pi * 1e4 / F_REF) ** 2
        self.assertAlmostEqual(density[0] / expected, 1.0, places=5)

    def test_delta_sigma_code_total(self):
        frequencies = np.linspace(0, F_REF / 2, 20001)
        variance = np.trapezoid(delta_sigma_code(frequencies, F_REF), frequencies)
        self.assertAlmostEqual(variance / (2 / 12), 1.0, places=6)

    def test_bang_bang_gear(self):
        frequency = np.array([1e4])
        coarse = bang_bang_current(frequency, 1e-7, 5, F_REF)
        fine = bang_bang_current(frequency, 1e-7, 6, F_REF)
        expected = (1e-7 / 32) ** 2 * (1 - 2 / np.pi) * 2 / F_REF / (2 * np.pi * 1e4 / F_REF) ** 2
        self.assertAlmostEqual(coarse[0] / expected, 1.0, places=5)
        self.assertAlmostEqual(coarse[0] / fine[0], 4.0, places=9)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

class Output(unittest.TestCase):

    def write(self, folder, name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_noise_plot_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            frequencies, densities = device_densities(read_ascii_raw(self.write(folder, "a.raw", RAW)))
        np.testing.assert_allclose(frequencies, [1e3, 1e6, 1e9])
        self.assertEqual(list(densities), ["n.xring.xm1.nsg13_lv_pmos"])
        np.testing.assert_allclose(densities["n.xring.xm1.nsg13_lv_pmos"], [9e-20, 4e-22, 1e-22])

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(JitterError):
                read_ascii_raw(os.path.join(folder, "absent.raw"))
            with self.assertRaises(JitterError):
                read_columns(os.path.join(folder, "absent.txt"), 2)

    def test_garbled_output_fails(self):
        truncated = RAW[:RAW.rindex("\t1.0e-11")]
        unreadable = RAW.replace("2.0e-11", "2.0e-1x", 1)
        nan = RAW.replace("2.0e-11", "nan", 1)
        with tempfile.TemporaryDirectory() as folder:
            for number, text in enumerate((truncated, unreadable, nan, "garbage\n")):
                with self.assertRaises(JitterError):
                    device_densities(read_ascii_raw(self.write(folder, f"{number}.raw", text)))
            with self.assertRaises(JitterError):
                read_columns(self.write(folder, "short.txt", "0 1 0\n1e-12 2 1e-12\n"), 2)
            with self.assertRaises(JitterError):
                read_columns(self.write(folder, "word.txt", "0 1 0 x\n"), 2)

    def test_contributions_must_add_up(self):
        broken = RAW.replace("\t3.0e-10\n 1", "\t6.0e-10\n 1", 1)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(JitterError):
                device_densities(read_ascii_raw(self.write(folder, "a.raw", broken)))


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

class OperatingPoint(unittest.TestCase):
    """A made-up ring: 0.7 to 1.4 over the ranges, 1.2% slower a band and
    0.2 of its frequency over the DAC."""

    SCALE = (0.7, 0.88, 1.1, 1.4)

    def synthetic(self, base, scale=SCALE):
        def frequency(header, netlist, text, directory, params, point, runs):
            band, code, range_code = point
            runs[point] = base * scale[range_code] * (1 - 0.012 * band) * (1 + 0.2 * (code - 512) / 1023)
            return runs[point]
        return frequency

    def find(self, base, scale=SCALE):
        original = jitter.ring_frequency
        jitter.ring_frequency = self.synthetic(base, scale)
        try:
            point = jitter.find_operating_point("", "", "", "", {"f_out_hz": F_OUT, "ratio": 8})
        finally:
            jitter.ring_frequency = original
        band, code, range_code, _ = point
        return band, code, range_code, self.synthetic(base)(None, None, None, None, None, point[:3], {})

    def test_slow_and_fast_rings_reach_the_target(self):
        for base in (0.75e9, 1.1e9, 1.5e9):
            band, code, range_code, frequency = self.find(base)
            self.assertAlmostEqual(frequency / F_OUT, 1.0, delta=0.002)
            self.assertTrue(0 <= band <= 31 and 0 <= code <= 1023 and 0 <= range_code <= 3)

    def test_slow_ring_takes_a_higher_range(self):
        self.assertGreater(self.find(0.75e9)[2], self.find(1.5e9)[2])

    def test_target_between_ranges_fails(self):
        with self.assertRaises(JitterError):
            self.find(1e9 / 0.67, scale=(0.3, 0.6, 1.2, 2.4))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

RING = """.subckt ring vdd vss tail band[1] band[0] outp outn
XM1 ap outp tail tail sg13_lv_pmos w=1u l=0.13u
XM2 bp ap tail tail sg13_lv_pmos w=1u l=0.13u
XM3 an outn tail tail sg13_lv_pmos w=1u l=0.13u
XM4 bn an tail tail sg13_lv_pmos w=1u l=0.13u
.ends
"""


class Netlist(unittest.TestCase):

    def test_probe_ports(self):
        text = RING + probe_ring(RING)
        self.assertEqual(ports(text, "ring_probe"),
                         ["vdd", "vss", "tail", "band[1]", "band[0]", "outp", "outn", "ap", "bp", "an", "bn"])

    def test_ring_without_inner_nodes_fails(self):
        with self.assertRaises(JitterError):
            probe_ring(RING.replace("bn", "cn"))
        with self.assertRaises(JitterError):
            ports("", "ring")


DIVIDER = """.subckt divider vdd vss clk ratio1 ratio0 div
XM1 count clk vss vss sg13_lv_nmos w=1u l=0.13u
XM2 div count vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
"""


class EdgeStandIn:
    lines = ["xdivbuf div div_raw vdd 0 sg13g2_buf_8",
             "* the loads on div",
             "xpfd_load vdd 0 0 ref_idle div pfd_up pfd_upb pfd_dn pfd_dnb pfd"]
    nets = ["outp", "outn", "clk_div", "xbufdiv.x", "ratio1", "div_raw", "xdivider.count", "div",
            "xdivbuf.net1"]


class Replay(unittest.TestCase):

    def test_nets_split_between_the_runs(self):
        replayed = jitter.replay_nets(DIVIDER, EdgeStandIn)
        self.assertEqual(replayed, ["ratio1", "div_raw", "xdivider.count", "div", "xdivbuf.net1"])
        self.assertEqual(jitter.oscillator_nets(DIVIDER, EdgeStandIn),
                         ["outp", "outn", "clk_div", "xbufdiv.x"])

    def test_clock_source_lists_every_point(self):
        time = np.arange(20) * 5e-12
        deck = jitter.replay_deck("header.spice", "cells.spice", DIVIDER,
                                  {"ratio1": 1, "ratio0": 0, "band0": 1}, EdgeStandIn,
                                  time, np.linspace(0, 1.2, 20), time[-1], 5e-12)
        lines = deck.splitlines()
        start = next(number for number, line in enumerate(lines) if line.startswith("Bclock clk_div 0"))
        stop = lines.index("+ )")
        values = " ".join(line.lstrip("+ ") for line in lines[start + 1:stop]).split(",")
        self.assertEqual(len(values), 40)
        self.assertAlmostEqual(float(values[-1]), 1.2)
        self.assertIn("Vratio1 ratio1 0 {vdd}", lines)
        self.assertNotIn("Vband0 band0 0 {vdd}", lines)


if __name__ == "__main__":
    unittest.main()

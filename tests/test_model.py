# ============================================================================
# test_model.py    Known-answer tests of the loop model
# ============================================================================

import contextlib
import importlib.util
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import loop, measure, rtl  # noqa: E402

PERIOD = 8e-9


def model_bench():
    """The model bench's script, loaded as a module."""
    path = os.path.join(os.path.dirname(__file__), "..", "bench", "model.py")
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def figures(text):
    """The "name = number" lines of a bench's output."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def parameters(**changes):
    """A loop near the typical corner's. The DAC's frequency step is 1 uHz
    unless changed, so that the integral path has no effect."""
    params = {
        "f_ref_hz":         125e6,
        "ratio":            8,
        "f_out_hz":         1e9,
        "alpha":            0.72,
        "tail_a":           456e-6,
        "kvco_hz_per_a":    1.56e12,
        "icp_up_a":         128e-6,
        "icp_dn_a":         192e-6,
        "beta_up":          0.2,
        "beta_dn":          0.3,
        "dac_lsb_a":        0.122e-6,
        "dac_lsb_hz":       1e-6,
        "gear_k":           8,
        "latency_cycles":   2,
        "sampler_offset_s": 0.0,
        "reset_delay_s":    0.0,
    }
    params.update(changes)
    params.setdefault("beta_up_near", params["beta_up"])
    params.setdefault("beta_dn_near", params["beta_dn"])
    params.setdefault("excess_up_s", 0.0)
    params.setdefault("excess_dn_s", 0.0)
    return params


def event_reference(beta_up, beta_dn, first_error, cycles, ratio=8, f_out=1e9):
    """Phase errors of a tri-state PFD and pump driving a ring, event by event.

    The ring's phase grows at f_out (1 + beta_up) while UP is on and at
    f_out (1 - beta_dn) while DN is on, and div rises at every ratio-th
    cycle. Reference edges are at multiples of PERIOD. A lagging first edge
    is placed so that it lands at first_error with the first UP pulse on.
    """
    time = 0.0
    phase = -first_error * f_out * (1 + beta_up if first_error > 0 else 1)
    up = dn = False
    reference = 0.0
    threshold = 0.0
    errors = []
    while len(errors) < cycles:
        rate = f_out * (1 + beta_up * up - beta_dn * dn)
        div_time = time + (threshold - phase) / rate
        if reference <= div_time:
            phase += rate * (reference - time)
            time = reference
            up, dn = (False, False) if dn else (True, False)
            reference += PERIOD
        else:
            phase = threshold
            time = div_time
            nearest = round(time / PERIOD) * PERIOD
            errors.append(time - nearest)
            up, dn = (False, False) if up else (False, True)
            threshold += ratio
    return np.array(errors)


def closed_form_bandwidth(beta, period=PERIOD):
    """-3 dB frequency of T(z) = beta / (z - 1 + beta)."""
    cosine = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta))
    return math.acos(cosine) / (2 * math.pi * period)


def closed_form_margin(beta):
    """Phase margin of L(z) = beta / (z - 1), in degrees."""
    crossing = 2 * math.asin(beta / 2)
    return 90 - math.degrees(crossing) / 2


# ----------------------------------------------------------------------------
# Proportional path
# ----------------------------------------------------------------------------

class Proportional(unittest.TestCase):

    def test_lagging_step_falls_by_one_over_one_plus_beta_up(self):
        errors = loop.step_response(parameters(), 1e-9, 12)
        expected = 1e-9 / 1.2 ** np.arange(12)
        np.testing.assert_allclose(errors, expected, rtol=1e-9)

    def test_leading_step_falls_by_one_minus_beta_dn(self):
        errors = loop.step_response(parameters(), -1e-9, 12)
        expected = -1e-9 * 0.7 ** np.arange(12)
        np.testing.assert_allclose(errors, expected, rtol=1e-9)

    def test_both_signs_match_the_event_reference(self):
        for first in (1e-9, -1e-9, 0.3e-9, -2.5e-9):
            for beta_up, beta_dn in ((0.2, 0.3), (0.35, 0.15)):
                with self.subTest(first=first, beta_up=beta_up, beta_dn=beta_dn):
                    model = loop.step_response(parameters(beta_up=beta_up, beta_dn=beta_dn), first, 10)
                    reference = event_reference(beta_up, beta_dn, first, 10)
                    np.testing.assert_allclose(model, reference, rtol=1e-6, atol=1e-18)

    def test_reset_pulses_add_no_charge_at_the_pfd_zero(self):
        params = parameters(beta_up=0.35, beta_dn=0.15, reset_delay_s=150e-12)
        run = loop.simulate(params, 0.0, 64, 8)
        np.testing.assert_allclose(run["errors"], np.zeros(64), atol=1e-18)

    def test_loop_settles_at_the_sampler_gap(self):
        for gap in (5e-12, -3e-12):
            with self.subTest(gap=gap):
                params = parameters(dac_lsb_hz=190e3, sampler_offset_s=gap, reset_delay_s=150e-12)
                run = loop.simulate(params, 0.0, 1536, 6, start_code_fraction=0.3)
                self.assertAlmostEqual(np.mean(run["errors"][768:]) / gap, 1, delta=0.1)

    def test_fast_ring_pulls_the_code_down(self):
        params = parameters(dac_lsb_hz=190e3)
        run = loop.simulate(params, 0.0, 400, 2, start_code_fraction=10)
        self.assertLessEqual(abs(run["codes"][-1] - 502), 1)
        run = loop.simulate(params, 0.0, 400, 2, start_code_fraction=-10)
        self.assertLessEqual(abs(run["codes"][-1] - 522), 1)


# ----------------------------------------------------------------------------
# Integral path
# ----------------------------------------------------------------------------

class Accumulator(unittest.TestCase):

    def test_saturates_at_full_scale_without_wrapping(self):
        path = loop.IntegralPath(1023)
        codes = [path.update(False, 2) for _ in range(64)]
        self.assertEqual(path.accumulator, loop.FULL_SCALE)
        self.assertEqual(set(codes), {1023})
        self.assertTrue(path.saturated)

    def test_saturates_at_zero(self):
        path = loop.IntegralPath(0)
        codes = [path.update(True, 2) for _ in range(64)]
        self.assertEqual(path.accumulator, 0)
        self.assertEqual(set(codes), {0})
        self.assertTrue(path.saturated)

    def test_step_is_two_to_minus_k(self):
        for gear in (2, 5, 8):
            path = loop.IntegralPath(512)
            path.update(False, gear)
            self.assertEqual(path.accumulator - (512 << 8), 256 >> gear)
            path.update(True, gear)
            path.update(True, gear)
            self.assertEqual((512 << 8) - path.accumulator, 256 >> gear)

    def test_delta_sigma_averages_the_fraction(self):
        path = loop.IntegralPath(511)
        path.update(False, 2)
        path.update(False, 2)
        path.update(False, 2)
        path.accumulator = (511 << 8) + 64
        codes = []
        for _ in range(256):
            total = path.error + (path.accumulator & 0xFF)
            path.error = total & 0xFF
            codes.append((path.accumulator >> 8) + (total >> 8))
        self.assertAlmostEqual(np.mean(codes), 511.25, places=6)


def rtl_gear_run(decisions, schedule, start_code=512, latency=2):
    """DAC codes and update gears of pll_control's registers, edge by edge,
    for the sampler's decision at each reference edge. A decision reaches
    early_seen and the retiming flop one edge later. On each edge the
    accumulator steps with the retimed decision at the present gear, while
    the gear counter takes the reversal of the two decisions before it."""
    path = loop.IntegralPath(start_code)
    seen = last = retimed = False
    index = reversals = 0
    codes, gears = [], []
    for edge in range(len(decisions)):
        gear = schedule[index]
        if edge >= latency:
            path.update(retimed, gear)
            if seen != last:
                reversals += 1
                if reversals == 4 and index < len(schedule) - 1:
                    index += 1
                    reversals = 0
        captured = decisions[edge - 1] if edge >= 1 else False
        seen, last, retimed = captured, seen, captured
        codes.append(path.code)
        gears.append(gear)
    return codes, gears


class GearStep(unittest.TestCase):

    def test_gear_steps_on_the_update_after_its_fourth_reversal(self):
        generator = np.random.default_rng(7)
        decisions = [False]
        while len(decisions) < 240:
            decisions += [not decisions[-1]] * int(generator.integers(1, 7))
        decisions = decisions[:240]
        schedule = list(loop.GEAR_SCHEDULE) + [8]

        with mock.patch.object(loop, "sampler_early", side_effect=decisions):
            run = loop.simulate(parameters(), 0.0, len(decisions), schedule)
        codes, gears = rtl_gear_run(decisions, schedule)
        self.assertEqual(run["early"].tolist(), decisions)
        self.assertEqual(run["gears"].tolist(), gears)
        self.assertEqual(run["codes"].tolist(), codes)
        self.assertEqual(gears[-1], 8)

    def test_model_follows_the_rtl(self):
        decisions = [False] + [bool(value) for value in np.random.default_rng(11).integers(0, 2, 199)]
        schedule = list(loop.GEAR_SCHEDULE) + [8]
        root = os.path.join(os.path.dirname(__file__), "..")
        sources = [os.path.join(root, "bench", "settle_cosim.sv"),
                   os.path.join(root, "bench", "cosim", "pll_control_cosim.sv")]
        sources += [os.path.join(root, "rtl", name)
                    for name in ("pll_control.sv", "divided_count.sv", "integral_path.sv")]
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "decisions.txt"), "w") as handle:
                handle.write("".join(f"{int(value)}\n" for value in decisions))
            with open(os.path.join(folder, "gear_probe.sv"), "w") as handle:
                handle.write(GEAR_PROBE % {"count": len(decisions) - 1, "code": 512})
            build = subprocess.run(["iverilog", "-g2012", "-s", "gear_probe", "-o", "probe.vvp", "gear_probe.sv"]
                                   + sources, cwd=folder, capture_output=True, text=True)
            self.assertEqual(build.returncode, 0, build.stderr[-400:])
            probe = subprocess.run(["vvp", "-n", "probe.vvp"], cwd=folder, capture_output=True, text=True)
        rows = [line.split() for line in probe.stdout.splitlines() if line.split() and line.split()[0].isdigit()]
        self.assertEqual(len(rows), len(decisions))

        # gear_k after an edge is the gear of the next edge's update
        with mock.patch.object(loop, "sampler_early", side_effect=decisions):
            run = loop.simulate(parameters(), 0.0, len(decisions), schedule)
        self.assertEqual([int(row[0]) for row in rows], run["codes"].tolist())
        self.assertEqual([int(row[1]) for row in rows[:-1]], run["gears"][1:].tolist())
        self.assertIn(8, run["gears"].tolist())


GEAR_PROBE = """`timescale 1ns / 1ps

module gear_probe;
    logic        clock = 1'b0;
    logic        early = 1'b0;
    logic        div   = 1'b0;
    logic [73:0] lines;
    logic        decisions [0:%(count)d];

    settle_cosim #(.PRESET_CODE(%(code)d)) logic_under_test (
        .inputs         ({clock, early, div}),
        .outputs_high   (lines[73:42]),
        .outputs_middle (lines[41:10]),
        .outputs_low    (lines[9:0])
    );

    initial begin
        $readmemb("decisions.txt", decisions);
        #10;
        for (int edge_index = 0; edge_index <= %(count)d; edge_index++) begin
            clock = 1'b1;
            #1 early = decisions[edge_index];
            #3 $display("%%0d %%0d", logic_under_test.control.core.dac, logic_under_test.control.core.gear_k);
            clock = 1'b0;
            #4;
        end
        $finish;
    end
endmodule
"""


class Latency(unittest.TestCase):

    def test_rtl_latency_is_two(self):
        self.assertEqual(rtl.integral_latency(), 2)

    def test_a_three_stage_pipeline_counts_three(self):
        source = """`timescale 1ns / 1ps
module slow_path (input logic clk, input logic rst_n, input logic early,
                  output logic [9:0] code);
    logic first, second;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin first <= 0; second <= 0; code <= 512; end
        else begin first <= early; second <= first; code <= second ? 10'd511 : 10'd512; end
endmodule
"""
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "slow_path.sv")
            with open(path, "w") as handle:
                handle.write(source)
            ports = ".clk (clock), .rst_n (reset_n), .early (early), .code (code)"
            with mock.patch.object(rtl, "RTL_SOURCES", [path]), \
                    mock.patch.object(rtl, "RTL_TOP", "slow_path"), \
                    mock.patch.object(rtl, "RTL_PORTS", ports):
                self.assertEqual(rtl.integral_latency(), 3)

    def test_missing_rtl_fails(self):
        with mock.patch.object(rtl, "RTL_SOURCES", ["/nonexistent/integral_path.sv"]):
            with self.assertRaises(rtl.LatencyError):
                rtl.integral_latency()


# ----------------------------------------------------------------------------
# Linearised loop
# ----------------------------------------------------------------------------

class BangBang(unittest.TestCase):

    def test_gain_matches_the_gaussian_slope(self):
        self.assertAlmostEqual(loop.bang_bang_gain(1e-12) / 7.978845608e11, 1, places=8)
        self.assertAlmostEqual(loop.bang_bang_gain(2e-12) / loop.bang_bang_gain(1e-12), 0.5)

    def test_gain_matches_a_sampled_decision(self):
        sigma = 1e-12
        error = 0.01e-12
        mean = math.erf(error / (sigma * math.sqrt(2)))
        self.assertAlmostEqual(mean / error / loop.bang_bang_gain(sigma), 1, places=3)

    def test_zero_spread_fails(self):
        with self.assertRaises(loop.ModelError):
            loop.bang_bang_gain(0.0)


class Linear(unittest.TestCase):

    QUIET = 1.0

    def test_proportional_bandwidth_matches_the_closed_form(self):
        params = parameters(beta_up=0.4 / 0.6, beta_dn=0.1)
        self.assertAlmostEqual(loop.bandwidth_hz(params, self.QUIET) / closed_form_bandwidth(0.4), 1, places=4)
        self.assertAlmostEqual(closed_form_bandwidth(0.4) / 1e6, 10.39, places=2)

    def test_bandwidth_takes_the_wider_sign_in_both_orders(self):
        wide_up = parameters(beta_up=0.6, beta_dn=0.2)
        wide_dn = parameters(beta_up=0.25, beta_dn=0.375)
        expected = closed_form_bandwidth(0.375)
        self.assertAlmostEqual(loop.bandwidth_hz(wide_up, self.QUIET) / expected, 1, places=4)
        self.assertAlmostEqual(loop.bandwidth_hz(wide_dn, self.QUIET) / expected, 1, places=4)

    def test_margin_takes_the_worse_sign_in_both_orders(self):
        expected = closed_form_margin(0.375)
        for params in (parameters(beta_up=0.6, beta_dn=0.2), parameters(beta_up=0.25, beta_dn=0.375)):
            self.assertAlmostEqual(loop.phase_margin_deg(params, self.QUIET), expected, places=3)

    def test_integral_path_and_latency_cost_margin(self):
        params = parameters(dac_lsb_hz=190e3)
        quiet = loop.phase_margin_deg(params, self.QUIET)
        loud = loop.phase_margin_deg(params, 0.3e-12)
        longer = loop.phase_margin_deg(dict(params, latency_cycles=4), 0.3e-12)
        self.assertLess(loud, quiet - 5)
        self.assertLess(longer, loud)

    def test_noise_transfers_split_low_and_high(self):
        transfers = loop.noise_transfers(parameters(dac_lsb_hz=190e3), 1e-12)
        low = transfers(1e4)
        high = transfers(60e6)
        self.assertAlmostEqual(low["reference"], 1, places=2)
        self.assertLess(low["vco"], 1e-6)
        self.assertLess(high["reference"], 0.1)
        self.assertGreater(high["vco"], 0.9)
        with self.assertRaises(loop.ModelError):
            transfers(70e6)


class LockTime(unittest.TestCase):

    def test_calibration_start_is_the_slowest(self):
        params = parameters(dac_lsb_hz=190e3, beta_up=0.21, beta_dn=0.21)
        cases = loop.lock_cases(params)
        self.assertTrue(all(value is not None for value in cases.values()))
        self.assertGreater(cases["calibration_fast"], cases["preset_lag_fast"])

    def test_offsets_span_one_lsb(self):
        offsets = loop.lock_offsets()
        self.assertEqual(len(offsets), 11)
        self.assertEqual(offsets[0], -0.5)
        self.assertEqual(offsets[-1], 0.5)
        self.assertIn(0.0, offsets)
        self.assertIn(0.3, offsets)
        self.assertEqual(loop.lock_offsets(2, 0.25), [-0.5, -0.25, 0.0, 0.25, 0.5])

    def test_scan_moves_the_lock_code(self):
        params = parameters(dac_lsb_hz=200e3)
        codes = []

        def record(params, lock_code=loop.LOCK_CODE, **settings):
            codes.append(lock_code)
            return {"preset_lag_fast": 1e-6, "calibration_fast": 2e-6}

        with mock.patch.object(loop, "lock_cases", record):
            loop.lock_scan(params, lock_code=540.5)
        self.assertEqual(len(codes), 11)
        for code, expected in zip(codes, np.arange(540.0, 541.05, 0.1)):
            self.assertAlmostEqual(code, expected)
        with self.assertRaises(loop.ModelError):
            loop.lock_scan(params, offsets=[])

    def test_preset_figure_is_the_worst_over_offsets(self):
        params = parameters(dac_lsb_hz=190e3, beta_up=0.21, beta_dn=0.21)
        scan = loop.lock_scan(params, lock_code=540.45)
        presets = [(value, offset) for offset, cases in scan.items()
                   for name, value in cases.items() if name.startswith("preset_")]
        seconds, offset, name = loop.worst_lock(scan, "preset")
        self.assertEqual(seconds, max(value for value, _ in presets))
        self.assertEqual(scan[offset][name], seconds)
        self.assertTrue(name.startswith("preset_"))
        self.assertEqual(loop.lock_time_s(params, lock_code=540.45), seconds)

        # never below the figure at the measured lock code alone
        measured = loop.lock_cases(params, lock_code=540.45)
        self.assertGreaterEqual(seconds, max(value for key, value in measured.items()
                                             if key.startswith("preset_")))

    def test_calibration_figure_is_its_own(self):
        params = parameters(dac_lsb_hz=190e3, beta_up=0.21, beta_dn=0.21)
        scan = loop.lock_scan(params, lock_code=540.45)
        seconds, offset, name = loop.worst_lock(scan, "calibration")
        self.assertTrue(name.startswith("calibration_"))
        self.assertEqual(seconds, max(cases[start] for cases in scan.values()
                                      for start in ("calibration_fast", "calibration_slow")))
        self.assertEqual(loop.lock_time_s(params, group="calibration", lock_code=540.45), seconds)
        self.assertGreater(seconds, loop.lock_time_s(params, lock_code=540.45))
        with self.assertRaises(loop.ModelError):
            loop.worst_lock(scan, "search")

    def test_a_start_that_never_locks_gives_no_figure(self):
        scan = {-0.1: {"preset_lag_fast": 1e-6, "calibration_fast": 2e-6},
                0.0:  {"preset_lag_fast": None, "calibration_fast": 2.5e-6},
                0.1:  {"preset_lag_fast": 4e-6, "calibration_fast": 2e-6}}
        self.assertIsNone(loop.worst_lock(scan, "preset"))
        self.assertEqual(loop.worst_lock(scan, "calibration"), (2.5e-6, 0.0, "calibration_fast"))

        # a run too short for the locked gear never locks
        params = parameters(dac_lsb_hz=190e3, beta_up=0.21, beta_dn=0.21)
        self.assertIsNone(loop.lock_time_s(params, offsets=[0.0], cycles=140))

    def test_bench_leaves_out_a_figure_that_never_locks(self):
        bench = model_bench()
        scan = {0.0: {"preset_lag_fast": None, "calibration_fast": 2.5e-6},
                0.1: {"preset_lag_fast": 1e-6, "calibration_fast": 2.75e-6}}
        out = io.StringIO()
        err = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            bench.print_lock(scan)
        printed = figures(out.getvalue())
        self.assertNotIn("lock_us", printed)
        self.assertNotIn("lock_preset_lag_fast_us", printed)
        self.assertEqual(printed["lock_calibration_us"], 2.75)
        self.assertEqual(printed["lock_calibration_offset_lsb"], 0.1)
        self.assertIn("preset_lag_fast at +0.0 LSB", err.getvalue())

    def test_bench_prints_the_worst_and_its_offset(self):
        bench = model_bench()
        scan = {-0.1: {"preset_lag_fast": 1.5e-6, "preset_lead_slow": 2.25e-6, "calibration_slow": 2e-6},
                0.0:  {"preset_lag_fast": 2e-6, "preset_lead_slow": 1e-6, "calibration_slow": 3.5e-6}}
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            bench.print_lock(scan)
        printed = figures(out.getvalue())
        self.assertEqual(printed["lock_us"], 2.25)
        self.assertEqual(printed["lock_offset_lsb"], -0.1)
        self.assertEqual(printed["lock_preset_lag_fast_us"], 2.0)
        self.assertEqual(printed["lock_calibration_us"], 3.5)
        self.assertEqual(printed["lock_calibration_offset_lsb"], 0.0)

    def test_calibration_residual(self):
        params = parameters(dac_lsb_hz=200e3)
        self.assertAlmostEqual(loop.calibration_residual_lsb(params), 12.8828125)
        self.assertAlmostEqual(loop.calibration_residual_lsb(params, 128), 47.0625)
        self.assertAlmostEqual(loop.calibration_residual_lsb(dict(params, dac_lsb_hz=100e3)), 17.765625)

        # Six search bits leave half a 16-LSB segment and one count, under 1%
        residual = loop.calibration_residual_lsb(params) * params["dac_lsb_hz"] / params["f_out_hz"]
        self.assertLess(residual, 0.01)
        with self.assertRaises(loop.ModelError):
            loop.calibration_residual_lsb(params, 0)

    def test_calibration_starts_at_the_residual(self):
        params = parameters(dac_lsb_hz=200e3)
        starts = []
        real = loop.simulate

        def record(params, error, cycles, gears, start_code=512, start_code_fraction=0.0,
                   pull_in_cycles=0):
            starts.append((start_code, pull_in_cycles))
            return real(params, error, 200, gears, start_code, start_code_fraction, pull_in_cycles)

        with mock.patch.object(loop, "simulate", record):
            loop.lock_cases(params, lock_code=500.0)
        self.assertEqual(sorted(starts), [(487, 32), (499, 0), (499, 0), (501, 0), (501, 0), (513, 32)])

    def test_pull_in_holds_the_code(self):
        params = parameters(dac_lsb_hz=200e3)
        run = loop.simulate(params, -3e-9, 200, 2, start_code=480, start_code_fraction=-20,
                            pull_in_cycles=32)
        self.assertTrue(np.all(run["codes"][:32] == 480))
        self.assertGreater(run["codes"][40], 480)
        self.assertGreaterEqual(run["codes"].min(), 480)
        free = loop.simulate(params, -3e-9, 200, 2, start_code=480, start_code_fraction=-20)
        self.assertLess(free["codes"].min(), 480)
        held = loop.lock_cases(params, lock_code=500.0)
        quick = loop.lock_cases(params, lock_code=500.0, pull_in_cycles=0)
        self.assertEqual(held["preset_lag_fast"], quick["preset_lag_fast"])
        self.assertGreater(held["calibration_slow"], quick["calibration_slow"])
        with self.assertRaises(loop.ModelError):
            loop.simulate(params, 0.0, 100, 2, pull_in_cycles=-1)

    def test_lock_needs_the_locked_gear(self):
        params = parameters(dac_lsb_hz=190e3)
        run = loop.simulate(params, 1e-9, 600, [2, 4, 5, 6, 8])
        flags = loop.locked_flags(params, run, 8)
        self.assertFalse(np.any(flags & (run["gears"] != 8)))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

class NearLock(unittest.TestCase):

    def test_lead_pull_is_the_smaller_of_near_and_far(self):
        params = parameters(beta_dn=0.25, beta_dn_near=0.4, excess_dn_s=20e-12)
        error, pull = loop.pump_edge(params, -10e-12)
        self.assertEqual(error, -10e-12)
        self.assertAlmostEqual(pull, 4e-12, delta=1e-18)
        _, pull = loop.pump_edge(params, -200e-12)
        self.assertAlmostEqual(pull, 55e-12, delta=1e-18)

    def test_lag_excess_pulls_the_next_cycle(self):
        params = parameters(beta_up=0.25, beta_up_near=0.4, excess_up_s=20e-12)
        error, pull = loop.pump_edge(params, 10e-12)
        self.assertAlmostEqual(error, 8e-12, delta=1e-18)
        self.assertAlmostEqual(pull, -0.15 * 8e-12, delta=1e-18)
        error, pull = loop.pump_edge(params, 1e-9)
        self.assertAlmostEqual(error, 0.8e-9, delta=1e-18)
        self.assertAlmostEqual(pull, -0.25 * 20e-12, delta=1e-18)

    def test_dc_pull_without_near_gains(self):
        params = parameters(beta_up=0.2, beta_dn=0.3)
        for free in (5e-12, 300e-12, -5e-12, -300e-12):
            error, pull = loop.pump_edge(params, free)
            if free > 0:
                self.assertAlmostEqual(error, free / 1.2, delta=1e-20)
                self.assertEqual(pull, 0.0)
            else:
                self.assertEqual(error, free)
                self.assertAlmostEqual(pull, -0.3 * free, delta=1e-20)

    def test_proportional_gains_take_the_near_gains(self):
        gains = loop.proportional_gains(parameters(beta_up=0.25, beta_up_near=0.4, beta_dn_near=0.35))
        self.assertAlmostEqual(gains["lag"], 0.4 / 1.25)
        self.assertAlmostEqual(gains["lead"], 0.35)

    def test_a_near_gain_above_one_still_gives_a_bandwidth(self):
        # tripled pump mirrors measured at tt
        params = parameters(beta_up=0.72, beta_dn=0.50, beta_up_near=1.13, beta_dn_near=1.07,
                            excess_up_s=25e-12, excess_dn_s=102e-12, dac_lsb_hz=341e3)
        self.assertGreater(loop.bandwidth_hz(params, 1.26e-12), 12.5e6)
        with self.assertRaises(loop.ModelError):
            loop.check_parameters(dict(params, beta_dn_near=2.0))

    def test_small_error_pull_from_charge_runs(self):
        # 330 uA each side of a zero at 3 ps, the DC current's 200 uA beyond
        # a knee at 35 ps from it
        zero, near, far = 3e-12, 330e-6, 200e-6
        knee = 35e-12

        def charge(lag):
            offset = lag - zero
            if abs(offset) <= knee:
                return near * offset
            return np.sign(offset) * (near * knee + far * (abs(offset) - knee))

        rows = [{"pin_lag": lag + 1e-12, "charge": charge(lag + 1e-12)} for lag in measure.CHARGE_LAGS]
        pull = measure.small_error_pull(rows, far, far)
        self.assertAlmostEqual(pull["gain_up_a"], near, delta=1e-9)
        self.assertAlmostEqual(pull["gain_dn_a"], near, delta=1e-9)
        self.assertAlmostEqual(pull["zero_s"], zero, delta=1e-16)
        self.assertAlmostEqual(pull["excess_up_s"], knee * (near / far - 1), delta=1e-16)
        self.assertAlmostEqual(pull["excess_dn_s"], knee * (near / far - 1), delta=1e-16)

        with self.assertRaises(measure.MeasureError):
            measure.small_error_pull([dict(row, charge=-row["charge"]) for row in rows], far, far)
        with self.assertRaises(measure.MeasureError):
            measure.small_error_pull(rows[1:], far, far, measure.CHARGE_LAGS[1:])

    def test_charge_runs_centre_on_the_zero(self):
        calls = []

        def runs(place, setting, tail, lags, name="charge"):
            calls.append(list(lags))
            return [{"pin_lag": lag, "charge": 330e-6 * (lag - 13e-12)} for lag in lags]

        with mock.patch.object(measure, "pump_charges", side_effect=runs):
            rows = measure.charge_runs({}, 3, 0.8)
        self.assertEqual(calls[0], [0.0, measure.NEAR_LAG])
        for lag, row in zip(measure.CHARGE_LAGS, rows):
            self.assertAlmostEqual(row["pin_lag"], 13e-12 + lag, delta=1e-18)

        far = [{"pin_lag": lag, "charge": 330e-6 * (lag - 150e-12)} for lag in (0.0, measure.NEAR_LAG)]
        with mock.patch.object(measure, "pump_charges", return_value=far):
            with self.assertRaises(measure.MeasureError):
                measure.charge_runs({}, 3, 0.8)

    def test_parameters_from_one_place(self):
        currents = {"lock": 648e-6, "up": 851e-6, "dn": 447e-6}
        widths = {"up_width_s": 140e-12, "dn_width_s": 144e-12}
        params = measure.build_parameters(1.2e12, currents, 1.001e9, 0.29e-6, 342e3, 2, widths)
        loop.check_parameters(params)
        self.assertAlmostEqual(params["beta_up"], 1.2e12 * 203e-6 / 1e9)
        self.assertAlmostEqual(params["beta_dn"], 1.2e12 * 201e-6 / 1e9)
        self.assertEqual(params["beta_up_near"], params["beta_up"])
        self.assertEqual(params["beta_dn_near"], params["beta_dn"])
        self.assertEqual((params["excess_up_s"], params["excess_dn_s"]), (0.0, 0.0))
        self.assertAlmostEqual(params["alpha"], 1.2e12 * 648e-6 / 1.001e9)
        self.assertAlmostEqual(params["reset_delay_s"], 142e-12)
        self.assertEqual(params["sampler_offset_s"], 0.0)

        pull = {"gain_up_a": 330e-6, "gain_dn_a": 340e-6, "excess_up_s": 20e-12, "excess_dn_s": 25e-12}
        near = measure.build_parameters(1.2e12, currents, 1e9, 0.29e-6, 342e3, 2, widths, pull, 2.5e-12)
        self.assertAlmostEqual(near["beta_up_near"], 1.2e12 * 330e-6 / 1e9)
        self.assertAlmostEqual(near["beta_dn_near"], 1.2e12 * 340e-6 / 1e9)
        self.assertEqual(near["excess_dn_s"], 25e-12)
        self.assertEqual(near["sampler_offset_s"], 2.5e-12)

        with self.assertRaises(measure.MeasureError):
            measure.build_parameters(1.2e12, dict(currents, up=600e-6), 1e9, 0.29e-6, 342e3, 2, widths)


class Inputs(unittest.TestCase):

    def test_missing_parameter_fails(self):
        params = parameters()
        del params["beta_dn"]
        with self.assertRaises(loop.ModelError):
            loop.step_response(params, 1e-9, 4)

    def test_garbled_parameters_fail(self):
        for key, value in (("beta_up", "0.2"), ("dac_lsb_hz", float("nan")), ("ratio", 9),
                           ("latency_cycles", 1.5), ("f_out_hz", -1e9), ("beta_dn", 1.2)):
            with self.subTest(key=key):
                with self.assertRaises(loop.ModelError):
                    loop.check_parameters(parameters(**{key: value}))

    def test_figures_skip_garbled_lines(self):
        text = "frequency_hz = 1.0e9\ntail_v = 0.71V\nnoise\nup = -1.5e-4\n"
        self.assertEqual(measure.parse_figures(text), {"frequency_hz": 1.0e9, "up": -1.5e-4})

    def test_missing_subcircuit_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as handle:
            handle.write(".subckt bias vdd vss enable\n+ pbias nbias nbuffer\n.ends\n")
            handle.flush()
            self.assertEqual(measure.subckt_ports(handle.name, "bias"),
                             ["vdd", "vss", "enable", "pbias", "nbias", "nbuffer"])
            with self.assertRaises(measure.MeasureError):
                measure.subckt_ports(handle.name, "charge_pump")

    def test_unset_corner_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(measure.MeasureError):
                measure.corner_from_environment()

    def test_frequency_must_rise_with_code(self):
        with self.assertRaises(measure.MeasureError):
            measure.interpolate_code((256, 512, 768), (1.01e9, 1.0e9, 0.99e9), 1.0e9)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate_code((256, 512, 768), (0.95e9, 0.97e9, 0.99e9), 1.0e9)
        code = measure.interpolate_code((256, 512, 768), (0.95e9, 1.0e9, 1.05e9), 1.01e9)
        self.assertAlmostEqual(code, 563.2, places=6)


RAW = """Title: ring start
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(xosc.tail)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t1.2
\t0.77
\t-2e-3
 1\t2.000000e-11
\t1.2
\t0.76
\t-2e-3
"""


class RingRuns(unittest.TestCase):

    def square(self, frequency, stop=30e-9):
        time = np.arange(0, stop, 5e-12)
        clock = 0.6 - 0.6 * np.cos(2 * np.pi * frequency * time)
        tail = 0.7 + 0.01 * (time > 12e-9)
        return time, clock, tail

    def test_frequency_and_tail_of_a_known_ring(self):
        frequency, level, slow = measure.ring_figures(*self.square(1.0e9), 0.6)
        self.assertFalse(slow)
        self.assertAlmostEqual(frequency / 1e9, 1.0, places=4)
        self.assertAlmostEqual(level, 0.71, places=4)

    def test_too_few_edges_is_too_slow(self):
        frequency, _, slow = measure.ring_figures(*self.square(0.4e9), 0.6)
        self.assertTrue(slow)
        self.assertLess(frequency, 0.6e9)
        self.assertGreater(frequency, 0.4e9)

    def test_slow_range_is_never_chosen_in_either_order(self):
        for slow_setting, measured in ((0, 1), (1, 0)):
            with self.subTest(slow=slow_setting):
                runs = {slow_setting: (0.5e9, 0.7, True), measured: (1.6e9, 0.7, False),
                        2: (2.0e9, 0.7, False), 3: (2.4e9, 0.7, False)}
                ring = mock.Mock(side_effect=lambda band, code, setting: runs[setting])
                ring.place = {}
                with mock.patch.object(measure, "has_range", return_value=True):
                    self.assertEqual(measure.choose_range(ring, 1e9), measured)

    def test_range_search_stops_beyond_the_target(self):
        for frequencies, chosen, tried in (((0.5e9, 0.7e9, 0.95e9, 1.09e9), 2, [2, 3]),
                                           ((0.7e9, 0.9e9, 1.2e9, 1.4e9), 1, [2, 1]),
                                           ((0.6e9, 0.7e9, 0.8e9, 0.9e9), 3, [2, 3])):
            with self.subTest(frequencies=frequencies):
                calls = []

                def run(band, code, setting, frequencies=frequencies):
                    calls.append(setting)
                    return (frequencies[setting], 0.7, False)

                ring = mock.Mock(side_effect=run)
                ring.place = {}
                with mock.patch.object(measure, "has_range", return_value=True):
                    self.assertEqual(measure.choose_range(ring, 1e9), chosen)
                self.assertEqual(sorted(set(calls)), sorted(tried))

    def test_every_range_too_slow_fails(self):
        ring = mock.Mock(side_effect=lambda band, code, setting: (0.5e9, 0.7, True))
        ring.place = {}
        with mock.patch.object(measure, "has_range", return_value=True):
            with self.assertRaises(measure.MeasureError):
                measure.choose_range(ring, 1e9)

    def test_line_through_two_runs(self):
        self.assertAlmostEqual(measure.interpolate_line((512, 768), (0.99e9, 1.03e9), 1.0e9), 576)
        self.assertAlmostEqual(measure.interpolate_line((256, 512), (0.95e9, 0.97e9), 1.0e9), 896)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate_line((256, 512), (1.0e9, 0.99e9), 1.0e9)

    def test_nodeset_from_one_start_at_each_range(self):
        decks = []

        def run(deck, name, directory, wanted):
            decks.append((name, deck))
            if name.startswith("ring_start"):
                with open(os.path.join(directory, measure.OPERATING_RAW), "w") as handle:
                    handle.write(RAW)
            else:
                time, clock, tail = self.square(1.0e9)
                np.savetxt(os.path.join(directory, f"{name}.txt"),
                           np.column_stack([time, clock, time, tail]))
            return {}

        with tempfile.TemporaryDirectory() as directory:
            place = {"dir": directory, "header": "h", "netlist": "n", "vdd": 1.2}
            ring = measure.Ring(place, setting=2)
            with mock.patch.object(measure, "ngspice", run), \
                    mock.patch.object(measure, "ring_deck", lambda *args: repr(args)):
                ring(16, 512)
                ring(12, 512)
                ring(12, 768)
                ring(16, 512, setting=3)
        names = [name for name, _ in decks]
        self.assertEqual(names, ["ring_start_r2", "ring_r2_b16_c512", "ring_r2_b12_c512",
                                 "ring_r2_b12_c768", "ring_start_r3", "ring_r3_b16_c512"])
        for index in (1, 2, 3, 5):
            self.assertIn("'xosc.tail': 0.77", decks[index][1])

    def test_first_point_of_a_raw_file(self):
        with tempfile.NamedTemporaryFile("w", suffix=".raw") as handle:
            handle.write(RAW)
            handle.flush()
            self.assertEqual(measure.read_first_point(handle.name), {"vdd": 1.2, "xosc.tail": 0.77})
        with tempfile.NamedTemporaryFile("w", suffix=".raw") as handle:
            handle.write(RAW.replace("0.77", "nan"))
            handle.flush()
            with self.assertRaises(measure.MeasureError):
                measure.read_first_point(handle.name)

    def test_garbled_waveform_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as handle:
            handle.write("0 0.0 0 0.7\n1e-12 oops 1e-12 0.7\n")
            handle.flush()
            with self.assertRaises(measure.MeasureError):
                measure.read_ring(handle.name)
        with self.assertRaises(measure.MeasureError):
            measure.read_ring("/nonexistent/ring.txt")


if __name__ == "__main__":
    unittest.main()

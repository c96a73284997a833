# ============================================================================
# test_integral.py    Behavioural ring fit and integral agreement
# ============================================================================

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import integral, loop  # noqa: E402

SCHEDULE    = [2, 4, 5, 6, 8]
START_CODE  = 501
LOCK_CODE   = 508.53
FIRST_ERROR = 1e-9
CYCLES      = 400


def parameters(**changes):
    """The loop at the typical corner's measured gains, with the sampler
    2.6 ps from the PFD's zero."""
    params = {
        "f_ref_hz":         125e6,
        "ratio":            8,
        "f_out_hz":         1e9,
        "alpha":            0.776,
        "tail_a":           648e-6,
        "kvco_hz_per_a":    1.197e12,
        "icp_up_a":         203e-6,
        "icp_dn_a":         201e-6,
        "beta_up":          0.243,
        "beta_dn":          0.240,
        "dac_lsb_a":        0.288e-6,
        "dac_lsb_hz":       344e3,
        "gear_k":           8,
        "latency_cycles":   2,
        "sampler_offset_s": 2.6e-12,
        "reset_delay_s":    142e-12,
    }
    params.update(changes)
    params.setdefault("beta_up_near", params["beta_up"])
    params.setdefault("beta_dn_near", params["beta_dn"])
    params.setdefault("excess_up_s", 0.0)
    params.setdefault("excess_dn_s", 0.0)
    return params


def model_run(params, schedule=SCHEDULE, lock_code=LOCK_CODE):
    run = loop.simulate(params, FIRST_ERROR, CYCLES, schedule, start_code=START_CODE,
                        start_code_fraction=START_CODE - lock_code)
    return {"codes": run["codes"], "early": run["early"], "gears": run["gears"]}


def agreement(measured, params=None, model_schedule=None):
    params = parameters() if params is None else params
    return integral.compare(params, measured, START_CODE, LOCK_CODE, FIRST_ERROR, SCHEDULE,
                            model_schedule=model_schedule)


# ----------------------------------------------------------------------------
# Integral agreement
# ----------------------------------------------------------------------------

class AgreementTest(unittest.TestCase):

    def test_model_against_itself_agrees(self):
        result = agreement(model_run(parameters()))
        self.assertLess(result["agreement_pct"], 1)
        self.assertAlmostEqual(result["model_lock_code"], LOCK_CODE, delta=0.05)

    def test_latency_two_cycles_longer_fails(self):
        result = agreement(model_run(parameters()), parameters(latency_cycles=4))
        self.assertGreater(result["agreement_pct"], 20)

    def test_doubled_integral_gain_fails(self):
        doubled = [gear - 1 for gear in SCHEDULE]
        self.assertGreater(agreement(model_run(parameters()), model_schedule=doubled)["agreement_pct"], 20)

    def test_reversed_sign_fails(self):
        measured = model_run(parameters())
        reversed_sign = dict(measured, codes=2 * START_CODE - measured["codes"])
        self.assertGreater(agreement(reversed_sign)["agreement_pct"], 20)

    def test_lock_code_offset_is_aligned(self):
        result = agreement(model_run(parameters(), lock_code=LOCK_CODE + 0.4))
        self.assertLess(result["agreement_pct"], 20)
        self.assertAlmostEqual(result["model_lock_code"], LOCK_CODE + 0.4, delta=0.2)

    def test_short_run_is_refused(self):
        measured = model_run(parameters())
        short = {key: value[:60] for key, value in measured.items()}
        with self.assertRaises(integral.IntegralError):
            agreement(short)

    def test_run_without_the_last_gear_is_refused(self):
        measured = model_run(parameters())
        with self.assertRaises(integral.IntegralError):
            agreement(dict(measured, gears=np.minimum(measured["gears"], 6)))


class TrajectoryTest(unittest.TestCase):

    def test_latency_read_from_first_move(self):
        for latency in (1, 2, 4):
            codes = model_run(parameters(latency_cycles=latency))["codes"]
            self.assertEqual(integral.read_latency(codes, START_CODE, SCHEDULE[0]), latency)

    def test_first_move_of_gear_two_takes_three_updates(self):
        self.assertEqual(integral.first_move_updates(512, 2, False), 3)
        self.assertEqual(integral.first_move_updates(512, 2, True), 1)

    def test_slope_of_gear_two(self):
        measured = model_run(parameters())
        slopes = integral.gear_slopes(measured["codes"], measured["early"], measured["gears"], 2)
        self.assertAlmostEqual(slopes[2], 0.25, delta=0.01)

    def test_doubled_gain_shows_in_slope(self):
        measured = model_run(parameters(), schedule=[gear - 1 for gear in SCHEDULE])
        slopes = integral.gear_slopes(measured["codes"], measured["early"], measured["gears"], 2)
        self.assertAlmostEqual(slopes[1], 0.5, delta=0.02)

    def test_identical_trajectories_agree_exactly(self):
        codes = np.concatenate([np.linspace(500, 510, 40), np.full(60, 508)])
        self.assertEqual(integral.agreement_pct(codes, codes, 80, 508), 0)

    def test_agreement_of_a_known_offset(self):
        codes = np.concatenate([np.full(40, 500.0), np.full(60, 508.0)])
        shifted = codes + 1
        excursion = np.sqrt(np.mean((integral.smooth(codes[:80]) - 508) ** 2))
        self.assertAlmostEqual(integral.agreement_pct(codes, shifted, 80, 508), 100 / excursion)


# ----------------------------------------------------------------------------
# Behavioural ring fit
# ----------------------------------------------------------------------------

class RingFitTest(unittest.TestCase):

    tail = np.array([0.760, 0.766, 0.771, 0.775, 0.780])

    def current(self, tail):
        return 640e-6 + 3.6e-3 * (tail - 0.77)

    def frequency(self, current):
        return 1e9 + 1.2e12 * (current - 640e-6) - 8e13 * (current - 640e-6) ** 2

    def test_line_and_quadratic_are_recovered(self):
        current = self.current(self.tail)
        fit = integral.RingFit(self.tail, current, self.frequency(current), middle=0.77)
        self.assertAlmostEqual(fit.load.value, 640e-6, delta=1e-12)
        self.assertAlmostEqual(fit.load.slope, 3.6e-3, delta=1e-9)
        self.assertEqual(fit.load.curvature, 0)
        self.assertAlmostEqual(fit.tuning.slope, 1.2e12, delta=1e3)
        self.assertAlmostEqual(fit.tuning.curvature, -8e13, delta=1e8)
        self.assertAlmostEqual(float(fit.frequency(0.773)), self.frequency(self.current(0.773)), delta=1)

    def test_scattered_tail_is_regressed_on_the_current(self):
        current = np.array([620e-6, 630e-6, 640e-6, 650e-6, 660e-6])
        scatter = np.array([0.5e-3, -0.5e-3, 0.5e-3, -0.5e-3, 0.0])
        tail = 0.77 + (current - 640e-6) / 4e-3 + scatter
        fit = integral.RingFit(tail, current, self.frequency(current), middle=0.77)
        self.assertAlmostEqual(1 / fit.load.slope, 1 / 4e-3 + np.polyfit(current, scatter, 1)[0], delta=1e-6)
        self.assertAlmostEqual(float(fit.current(0.77)), 640e-6 - np.mean(scatter) * fit.load.slope, delta=1e-9)

    def test_falling_load_is_refused(self):
        with self.assertRaises(integral.IntegralError):
            integral.RingFit([0.78, 0.77, 0.76], [630e-6, 640e-6, 650e-6], [0.99e9, 1.0e9, 1.01e9])

    def test_two_points_give_a_line(self):
        fit = integral.RingFit([0.76, 0.78], [630e-6, 650e-6], [0.99e9, 1.01e9], middle=0.77)
        self.assertAlmostEqual(fit.load.slope, 1e-3, delta=1e-12)
        self.assertEqual(fit.load.curvature, 0)
        self.assertAlmostEqual(float(fit.frequency(0.77)), 1e9, delta=1e-3)

    def test_outside_the_span_follows_the_end_slope(self):
        current = self.current(self.tail)
        fit = integral.RingFit(self.tail, current, self.frequency(current), middle=0.77)
        slope = fit.load.derivative(0.78)
        self.assertAlmostEqual(float(fit.current(0.80) - fit.current(0.78)), float(slope) * 0.02, delta=1e-12)
        self.assertGreater(float(fit.frequency(1.0)), float(fit.frequency(0.78)))

    def test_capacitance_is_half_the_switched_charge(self):
        fit = integral.RingFit([0.76, 0.78], [630e-6, 650e-6], [0.99e9, 1.01e9], middle=0.77)
        self.assertAlmostEqual(fit.capacitance(), 640e-6 / (2 * 1e9 * 0.77), delta=1e-18)

    def test_deck_parameters_name_the_fit(self):
        current = self.current(self.tail)
        fit = integral.RingFit(self.tail, current, self.frequency(current), middle=0.77)
        deck = fit.deck_parameters()
        self.assertEqual(set(deck), {"vmid", "vlow", "vhigh", "imid", "ione", "itwo", "ilow", "ihigh",
                                     "fmid", "fone", "ftwo", "ctail"})
        self.assertAlmostEqual(deck["fmid"], self.frequency(640e-6), delta=1)
        self.assertEqual(deck["vlow"], 0.760)

    def test_falling_curve_is_refused(self):
        with self.assertRaises(integral.IntegralError):
            integral.RingFit([0.76, 0.77, 0.78], [630e-6, 640e-6, 650e-6], [1.01e9, 1.0e9, 0.99e9])

    def test_scattered_points_are_refused(self):
        with self.assertRaises(integral.IntegralError):
            integral.fit_curve([1, 2, 3, 4, 5], [1, 5, 2, 6, 3], 3, "scatter")

    def test_one_point_is_refused(self):
        with self.assertRaises(integral.IntegralError):
            integral.fit_curve([1], [1], 1, "single")


if __name__ == "__main__":
    unittest.main()

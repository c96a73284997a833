# ============================================================================
# test_transfers.py    Known answers of the loop model's noise transfers
# ============================================================================

import cmath
import math
import os
import sys
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import loop  # noqa: E402

F_REF     = 125e6
F_OUT     = 1e9
KVCO      = 1.56e12
KP        = 0.25
GEAR      = 6
LSB_HZ    = 190e3
SIGMA     = 1e-12
QUIET     = 1.0
TOLERANCE = 1e-6

TRANSFER_KEYS = ("vco", "tail", "detector", "reference", "decision", "dac")


def parameters(**changes):
    """Both signs at the same proportional gain Kp, so that the worst sign
    is either of them: beta_dn = Kp, and beta_up / (1 + beta_up) = Kp."""
    params = {
        "f_ref_hz":         F_REF,
        "ratio":            8,
        "f_out_hz":         F_OUT,
        "alpha":            0.72,
        "tail_a":           456e-6,
        "kvco_hz_per_a":    KVCO,
        "icp_up_a":         128e-6,
        "icp_dn_a":         128e-6,
        "beta_up":          KP / (1 - KP),
        "beta_dn":          KP,
        "dac_lsb_a":        0.122e-6,
        "dac_lsb_hz":       LSB_HZ,
        "gear_k":           GEAR,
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


def checked(row):
    """A transfer row with every key present, each a finite number not
    below zero."""
    missing = [key for key in TRANSFER_KEYS if key not in row]
    if missing:
        raise AssertionError(f"transfer lacks {', '.join(missing)}")
    for key in TRANSFER_KEYS:
        value = row[key]
        if not isinstance(value, float) or not math.isfinite(value) or value < 0:
            raise AssertionError(f"transfer {key} is {value!r}")
    return row


def transfer(params, sigma, frequency):
    return checked(loop.noise_transfers(params, sigma)(frequency))


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def unit_circle(frequency):
    return cmath.exp(2j * math.pi * frequency / F_REF)


def tail_closed_form(frequency, kp=KP):
    """Proportional loop alone: L = Kp / (z - 1), so the ring sees
    S = (z - 1) / (z - 1 + Kp)."""
    z = unit_circle(frequency)
    ring = KVCO / (F_OUT * 2 * math.pi * frequency)
    return ring ** 2 * abs((z - 1) / (z - 1 + kp)) ** 2


def integral_closed_forms(frequency, latency, gear=GEAR, sigma=SIGMA):
    """Decision and DAC transfers of the whole loop, worked from its
    equations. One LSB moves the phase by c = T f_lsb / f_out a cycle, the
    decision moves the code by 2^-k a cycle D cycles later, and the
    bang-bang gain is sqrt(2 / pi) / sigma."""
    z = unit_circle(frequency)
    period = 1 / F_REF
    lsb_phase = period * LSB_HZ / F_OUT
    step = 2.0 ** -gear
    ki = math.sqrt(2 / math.pi) / sigma * step * lsb_phase
    delay = z ** (1 - latency)
    denominator = (z - 1) ** 2 + KP * (z - 1) + ki * delay
    decision = abs(step * lsb_phase * delay / denominator) ** 2
    dac = abs(lsb_phase * (z - 1) / denominator) ** 2
    return decision, dac


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

class Tail(unittest.TestCase):

    def test_proportional_loop_at_one_megahertz(self):
        params = parameters(dac_lsb_hz=1e-6)
        row = transfer(params, QUIET, 1e6)
        self.assertAlmostEqual(row["tail"] / tail_closed_form(1e6), 1, delta=TOLERANCE)

    def test_both_signs_carry_kp(self):
        gains = loop.proportional_gains(parameters())
        self.assertAlmostEqual(gains["lag"], KP, places=12)
        self.assertAlmostEqual(gains["lead"], KP, places=12)

    def test_tail_is_the_ring_gain_times_the_vco_transfer(self):
        params = parameters(dac_lsb_hz=1e-6)
        row = transfer(params, QUIET, 1e6)
        ring = KVCO / (F_OUT * 2 * math.pi * 1e6)
        self.assertAlmostEqual(row["tail"] / (ring ** 2 * row["vco"]), 1, delta=TOLERANCE)


class Integral(unittest.TestCase):

    def test_decision_and_dac_at_two_latencies(self):
        for latency in (2, 4):
            params = parameters(latency_cycles=latency)
            for frequency in (0.5e6, 5e6):
                with self.subTest(latency=latency, frequency=frequency):
                    row = transfer(params, SIGMA, frequency)
                    decision, dac = integral_closed_forms(frequency, latency)
                    self.assertAlmostEqual(row["decision"] / decision, 1, delta=TOLERANCE)
                    self.assertAlmostEqual(row["dac"] / dac, 1, delta=TOLERANCE)

    def test_latency_is_seen(self):
        decision_short, dac_short = integral_closed_forms(0.5e6, 2)
        decision_long, dac_long = integral_closed_forms(0.5e6, 4)
        self.assertGreater(abs(decision_long / decision_short - 1), 0.01)
        self.assertGreater(abs(dac_long / dac_short - 1), 0.01)


# ----------------------------------------------------------------------------
# Broken transfers
# ----------------------------------------------------------------------------

class Broken(unittest.TestCase):

    def test_every_key_is_given(self):
        row = transfer(parameters(), SIGMA, 1e6)
        self.assertEqual(set(row), set(TRANSFER_KEYS))

    def test_missing_key_fails(self):
        row = transfer(parameters(), SIGMA, 1e6)
        del row["dac"]
        with self.assertRaises(AssertionError):
            checked(row)

    def test_not_a_number_fails(self):
        row = dict(transfer(parameters(), SIGMA, 1e6), decision=float("nan"))
        with self.assertRaises(AssertionError):
            checked(row)

    def test_model_refuses_a_response_that_is_not_a_number(self):
        with mock.patch.object(loop, "integral_gain", return_value=float("nan")):
            transfers = loop.noise_transfers(parameters(), SIGMA)
        with self.assertRaises(loop.ModelError):
            transfers(1e6)


if __name__ == "__main__":
    unittest.main()

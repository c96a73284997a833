# ============================================================================
# test_flow_bench.py    Tests of the flow bench's report parsing
# ============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

from flow import (FlowError, constraint_problems, route_violations, session_power_mw,  # noqa: E402
                  total_power_mw, worst_slacks)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

class RouteViolations(unittest.TestCase):

    def test_count_from_metrics_and_report(self):
        self.assertEqual(route_violations(case("flow_route_metrics.json"), case("flow_route_drc.rpt")), 3)

    def test_clean_route_has_an_empty_report(self):
        metrics = case("flow_route_metrics.json").replace('"detailedroute__route__drc_errors": 3',
                                                          '"detailedroute__route__drc_errors": 0')
        self.assertEqual(route_violations(metrics, ""), 0)

    def test_metrics_and_report_disagree(self):
        with self.assertRaises(FlowError):
            route_violations(case("flow_route_metrics.json"), "")

    def test_count_missing(self):
        metrics = case("flow_route_metrics.json").replace('"detailedroute__route__drc_errors": 3',
                                                          '"detailedroute__route__other": 3')
        with self.assertRaises(FlowError):
            route_violations(metrics, case("flow_route_drc.rpt"))

    def test_garbled_metrics(self):
        with self.assertRaises(FlowError):
            route_violations(case("flow_route_metrics.json")[:60], case("flow_route_drc.rpt"))


# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

class WorstSlack(unittest.TestCase):

    def test_setup_from_max_and_hold_from_min(self):
        self.assertEqual(worst_slacks(case("flow_sta_fast.log")), (1.4437, 0.1226))

    def test_order_of_lines_does_not_matter(self):
        text = "worst slack min 0.1226\nworst slack max 1.4437\n"
        self.assertEqual(worst_slacks(text), (1.4437, 0.1226))

    def test_negative_slack_keeps_its_sign(self):
        text = "worst slack max -0.2750\nworst slack min -0.0310\n"
        self.assertEqual(worst_slacks(text), (-0.275, -0.031))

    def test_missing_hold_line(self):
        text = case("flow_sta_fast.log").replace("worst slack min 0.1226\n", "")
        with self.assertRaises(FlowError):
            worst_slacks(text)

    def test_unconstrained_design(self):
        with self.assertRaises(FlowError):
            worst_slacks("worst slack max INF\nworst slack min INF\n")

    def test_garbled_value(self):
        with self.assertRaises(FlowError):
            worst_slacks("worst slack max 1.44.37\nworst slack min 0.1226\n")

    def test_empty_log(self):
        with self.assertRaises(FlowError):
            worst_slacks("")


# ----------------------------------------------------------------------------
# Constraint checks
# ----------------------------------------------------------------------------

class ConstraintProblems(unittest.TestCase):

    def test_clean_check(self):
        self.assertEqual(constraint_problems(case("flow_sta_fast.log")), [])

    def test_unclocked_register(self):
        text = case("flow_sta_fast.log").replace(
            "== check_setup\n",
            "== check_setup\nWarning: There is 1 unclocked register/latch pin.\n  lock_cycle[0]$_DFF_PN0_/CLK\n")
        self.assertEqual(len(constraint_problems(text)), 2)

    def test_missing_section(self):
        text = case("flow_sta_fast.log").replace("== check_setup\n", "")
        with self.assertRaises(FlowError):
            constraint_problems(text)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

class Power(unittest.TestCase):

    def test_typical_corner_in_milliwatts(self):
        self.assertAlmostEqual(total_power_mw(case("flow_finish_power.rpt"), "typ"), 7.26, places=6)

    def test_each_corner_is_its_own(self):
        text = case("flow_finish_power.rpt")
        self.assertAlmostEqual(total_power_mw(text, "slow"), 5.81, places=6)
        self.assertAlmostEqual(total_power_mw(text, "fast"), 8.93, places=6)

    def test_typical_corner_listed_first(self):
        text = case("flow_finish_power.rpt")
        head, rest = text.split("Corner: slow\n")
        others, typical = rest.split("Corner: typ\n")
        reordered = head + "Corner: typ\n" + typical + "Corner: slow\n" + others
        self.assertAlmostEqual(total_power_mw(reordered, "typ"), 7.26, places=6)
        self.assertAlmostEqual(total_power_mw(reordered, "slow"), 5.81, places=6)

    def test_missing_corner(self):
        text = case("flow_finish_power.rpt").replace("Corner: typ", "Corner: hot")
        with self.assertRaises(FlowError):
            total_power_mw(text, "typ")

    def test_missing_section(self):
        text = case("flow_finish_power.rpt").replace("finish report_power", "finish report_area")
        with self.assertRaises(FlowError):
            total_power_mw(text, "typ")

    def test_truncated_table(self):
        text = case("flow_finish_power.rpt")
        with self.assertRaises(FlowError):
            total_power_mw(text[:text.rindex("Total")], "typ")

    def test_total_that_does_not_add_up(self):
        text = case("flow_finish_power.rpt").replace("1.01e-06   7.26e-03", "1.01e-06   3.63e-03")
        with self.assertRaises(FlowError):
            total_power_mw(text, "typ")


class LockPower(unittest.TestCase):

    def test_total_in_milliwatts(self):
        self.assertAlmostEqual(session_power_mw(case("flow_power_lock.log")), 4.056899, places=6)

    def test_group_lines_are_not_the_total(self):
        text = case("flow_power_lock.log").replace("Total                3.457075e-03",
                                                   "Overall              3.457075e-03")
        with self.assertRaises(FlowError):
            session_power_mw(text)

    def test_missing_markers(self):
        text = case("flow_power_lock.log").replace("== end\n", "")
        with self.assertRaises(FlowError):
            session_power_mw(text)

    def test_total_that_does_not_add_up(self):
        text = case("flow_power_lock.log").replace("5.304917e-07 4.056899e-03", "5.304917e-07 2.028450e-03")
        with self.assertRaises(FlowError):
            session_power_mw(text)

    def test_garbled_total(self):
        text = case("flow_power_lock.log").replace("4.056899e-03 100.0%", "4.05.899e-03 100.0%")
        with self.assertRaises(FlowError):
            session_power_mw(text)


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_ring_bench.py    Tests of the ring bench's runs and netlist swap
# ============================================================================

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import ring  # noqa: E402
import ring_plan as plan  # noqa: E402

NETLIST = """* cells
.subckt bias vdd vss
R1 vdd vss 1k
.ends
.subckt ring vdd vss tail outp outn
C1 outp vss 1.5f
C2 outn vss 1.5f
.ends
.subckt divider vdd vss
R2 vdd vss 2k
.ends
"""

SCHEMATIC = """** sch_path: cells/ring.sch
.subckt ring vdd vss tail outp outn
XM1 outp outn tail tail sg13_lv_pmos w=14u l=0.13u
.ends
"""

LOADS = "XWoutp outp vss cparasitic C=6f\n"


class Swap(unittest.TestCase):

    def test_ring_is_replaced_and_loaded(self):
        text = ring.swap_ring(NETLIST, SCHEMATIC, LOADS)
        body = text[text.index(".subckt ring"):]
        body = body[:body.index(".ends")]
        self.assertIn("XM1 outp outn tail tail", body)
        self.assertIn("XWoutp outp vss cparasitic", body)
        self.assertNotIn("C1 outp vss 1.5f", text)

    def test_other_cells_are_kept_in_place(self):
        text = ring.swap_ring(NETLIST, SCHEMATIC, LOADS)
        self.assertLess(text.index("R1 vdd vss 1k"), text.index("XM1"))
        self.assertLess(text.index("XWoutp"), text.index("R2 vdd vss 2k"))
        self.assertEqual(text.count(".ends"), 3)

    def test_missing_ring_fails(self):
        with self.assertRaises(ring.BenchError):
            ring.swap_ring(NETLIST.replace("subckt ring", "subckt loop"), SCHEMATIC, LOADS)

    def test_ring_twice_fails(self):
        with self.assertRaises(ring.BenchError):
            ring.swap_ring(NETLIST + SCHEMATIC, SCHEMATIC, LOADS)


def write_clock(path, frequency, stop, step, vdd=1.2, tail=0.7, current=4e-4):
    """A wrdata file of a sine clock, a flat tail and a flat current."""
    time = np.arange(0, stop + step / 2, step)
    clock = vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time - 1.0))
    with open(path, "w") as handle:
        for moment, value in zip(time, clock):
            handle.write(f"{moment:.6e} {value:.6e} {moment:.6e} {tail:.6e} {moment:.6e} {current:.6e}\n")


class Timing(unittest.TestCase):

    def test_estimate_scales_from_the_nearest_run(self):
        known = {(1, 16, 512): 800e6, (3, 0, 1023): 1.7e9}
        self.assertAlmostEqual(ring.estimate((1, 16, 512), known), 800e6)
        self.assertAlmostEqual(ring.estimate((1, 18, 512), known), 800e6 / ring.BAND_STEP ** 2)
        self.assertAlmostEqual(ring.estimate((3, 0, 0), known), 1.7e9 / ring.CODE_SPAN)
        self.assertAlmostEqual(ring.estimate((0, 16, 512), known), 800e6 / ring.RANGE_STEP)

    def test_estimate_starts_from_the_nominal_run(self):
        self.assertAlmostEqual(ring.estimate((1, 16, 512), {}), 700e6)

    def test_a_run_holds_its_periods_at_the_margin(self):
        for frequency in (300e6, 750e6, 2e9):
            step, stop = ring.timing(frequency)
            self.assertGreaterEqual(step, ring.STEP_MIN)
            slowest = frequency / ring.MARGIN
            self.assertGreaterEqual((stop - ring.SETTLE) * slowest, ring.PERIODS + 1 - 1e-9)
            fastest = frequency * ring.MARGIN
            self.assertTrue(step == ring.STEP_MIN or step * fastest * ring.POINTS <= 1 + 1e-9)


class Measure(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "run.txt")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_frequency_and_means(self):
        write_clock(self.path, 1e9, 8e-9, 5e-12)
        reading = ring.measure(self.path, 1.2)
        self.assertAlmostEqual(reading["frequency"] / 1e9, 1.0, places=5)
        self.assertAlmostEqual(reading["tail"], 0.7, places=6)
        self.assertEqual(reading["periods"], 4)
        self.assertTrue(ring.accepted(reading, 20e-12))

    def test_mean_over_a_window_between_time_points(self):
        time = np.arange(0, 10.5e-9, 1e-9)
        values = time * 1e9
        self.assertAlmostEqual(ring.mean_between(time, values, 2.5e-9, 6.25e-9), (2.5 + 6.25) / 2)

    def test_too_few_periods_after_settling(self):
        write_clock(self.path, 500e6, 5e-9, 10e-12)
        reading = ring.measure(self.path, 1.2)
        self.assertLess(reading["periods"], ring.PERIODS)
        self.assertFalse(ring.accepted(reading, 20e-12))
        self.assertAlmostEqual(reading["frequency"] / 500e6, 1.0, places=3)

    def test_a_coarse_step_is_refused(self):
        write_clock(self.path, 700e6, 10e-9, 5e-12)
        reading = ring.measure(self.path, 1.2)
        self.assertTrue(ring.accepted(reading, 1 / (ring.POINTS * 700e6)))
        self.assertFalse(ring.accepted(reading, 1.2 / (ring.POINTS * 700e6)))


class Runs(unittest.TestCase):
    """simulate() against a stand-in for ngspice that writes a clock for each
    run of the deck, at a frequency that the test sets."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        header = os.path.join(self.folder.name, "header.spice")
        netlist = os.path.join(self.folder.name, "cells.spice")
        with open(header, "w") as handle:
            handle.write("* tt\n")
        with open(netlist, "w") as handle:
            handle.write(".subckt current_dac vdd pbias therm[0] dump tail\n"
                         "XM2[0] segment[0] pbias vdd vdd sg13_lv_pmos w=4.8u l=5.2u ng=16 m=1\n"
                         ".ends current_dac\n")
        self.place = {"dir": self.folder.name, "vdd": 1.2, "header": header, "netlist": netlist}
        self.saved = ring.ngspice
        self.decks = []

    def tearDown(self):
        ring.ngspice = self.saved
        self.folder.cleanup()

    def stand_in(self, frequency_of, skip=()):
        def run(deck, name, directory):
            self.decks.append(deck)
            index = 0
            for line in deck.splitlines():
                if line.startswith("tran "):
                    _, step, stop, _, _ = line.split()
                    if index not in skip:
                        write_clock(os.path.join(directory, f"run{index:03d}.txt"),
                                    frequency_of(index, len(self.decks)), float(stop), float(step) / 4)
                    index += 1
        ring.ngspice = run

    def test_a_slow_run_is_run_again_longer(self):
        self.stand_in(lambda index, attempt: 300e6 if index == 0 else 700e6)
        results = {}
        counts = {"runs": 0, "again": 0}
        runs = [(1, 16, plan.CODE_MID), (1, 17, plan.CODE_MID)]
        ring.simulate(self.place, runs, "test", results, counts)
        self.assertEqual(len(self.decks), 2)
        self.assertEqual(counts, {"runs": 3, "again": 1})
        self.assertAlmostEqual(results[(1, 16, plan.CODE_MID)][0] / 300e6, 1.0, places=3)

    def test_a_run_that_never_settles_fails(self):
        self.stand_in(lambda index, attempt: 100e6 / attempt ** 2)
        with self.assertRaises(ring.BenchError):
            ring.simulate(self.place, [(1, 16, plan.CODE_MID)], "test", {}, {"runs": 0, "again": 0})

    def test_a_missing_waveform_fails(self):
        self.stand_in(lambda index, attempt: 700e6, skip=(1,))
        runs = [(1, 16, plan.CODE_MID), (1, 17, plan.CODE_MID)]
        with self.assertRaises(ring.BenchError):
            ring.simulate(self.place, runs, "test", {}, {"runs": 0, "again": 0})

    def test_known_runs_are_not_run_again(self):
        self.stand_in(lambda index, attempt: 700e6)
        results = {(1, 16, plan.CODE_MID): (700e6, 0.7, 4e-4)}
        ring.simulate(self.place, [(1, 16, plan.CODE_MID)], "test", results, {"runs": 0, "again": 0})
        self.assertEqual(self.decks, [])


if __name__ == "__main__":
    unittest.main()

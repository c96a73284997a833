# ============================================================================
# test_lumped_dac.py    Tests of the DAC segments lumped for held codes
# ============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import spice  # noqa: E402


def netlist(segments=63):
    lines = [".subckt current_dac vdd vss pbias dump tail",
             "XM1 tail pbias vdd vdd sg13_lv_pmos w=196.2u l=2u ng=654 m=1"]
    for line in range(segments):
        lines += [
            f"XM2[{line}] segment[{line}] pbias vdd vdd sg13_lv_pmos w=4.8u l=5.2u ng=16 m=1",
            f"XM7[{line}] tail thermb[{line}] segment[{line}] vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
            f"XC4[{line}] segment[{line}] vss cparasitic C=0.5f",
        ]
    lines += ["XM11[0] tail binb[0] bit[0] vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1",
              ".ends current_dac", ".subckt other a b", "XM2[3] a b b b nmos m=1", ".ends other"]
    return "\n".join(lines) + "\n"


class SegmentGroups(unittest.TestCase):

    def test_one_code_gives_an_on_and_an_off_group(self):
        groups = spice.segment_groups(495)
        self.assertEqual(sorted(len(group) for group in groups), [30, 33])
        self.assertIn(list(range(30)), groups)

    def test_free_segments_stay_apart(self):
        free = spice.free_segments(495)
        groups = spice.segment_groups(495, set(free))
        self.assertFalse(set(free) & {line for group in groups for line in group})
        self.assertIn(29, free)
        self.assertIn(30, free)

    def test_codes_split_by_their_levels(self):
        groups = spice.segment_groups([0, 512, 1023])
        self.assertEqual(groups, [list(range(32, 63)), list(range(32))])

    def test_window_check(self):
        spice.check_window([495, 500, 447], 495, ValueError)
        with self.assertRaises(ValueError):
            spice.check_window([495, 544], 495, ValueError)


class LumpSegments(unittest.TestCase):

    def test_groups_keep_their_first_segment_at_their_count(self):
        text = spice.lump_segments(netlist(), spice.segment_groups(495))
        body = text[:text.index(".ends current_dac")]
        self.assertIn("XM2[0] segment[0] pbias vdd vdd sg13_lv_pmos w=4.8u l=5.2u ng=16 m=30", body)
        self.assertIn("XM7[30] tail thermb[30] segment[30] vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=33", body)
        self.assertIn("XC4[0] segment[0] vss cparasitic C=15f", body)
        self.assertNotIn("segment[1]", body)
        self.assertEqual(sum(line.startswith("XM2[") for line in body.splitlines()), 2)

    def test_other_lines_are_untouched(self):
        text = spice.lump_segments(netlist(), spice.segment_groups(495))
        self.assertIn("XM1 tail pbias vdd vdd sg13_lv_pmos w=196.2u l=2u ng=654 m=1", text)
        self.assertIn("XM11[0] tail binb[0] bit[0] vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1", text)
        self.assertIn("XM2[3] a b b b nmos m=1", text)

    def test_a_multiplier_other_than_one_is_scaled(self):
        text = spice.lump_segments(netlist().replace("ng=16 m=1", "ng=16 m=2"), spice.segment_groups(495))
        self.assertIn("XM2[0] segment[0] pbias vdd vdd sg13_lv_pmos w=4.8u l=5.2u ng=16 m=60", text)

    def test_a_line_without_a_multiplier_fails(self):
        with self.assertRaises(ValueError):
            spice.lump_segments(netlist().replace("C=0.5f", "0.5f"), spice.segment_groups(495))


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_ring_bench.py    Tests of the ring bench's netlist swap
# ============================================================================

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import ring  # noqa: E402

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


if __name__ == "__main__":
    unittest.main()

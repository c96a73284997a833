# ============================================================================
# test_model_bench.py    Failure exits of the model bench
# ============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCH = os.path.join(ROOT, "bench", "model.py")


def run_bench(directory, header, netlist):
    environment = dict(os.environ, SIGNOFF_DIR=directory, SIGNOFF_HEADER=header,
                       SIGNOFF_NETLIST=netlist, SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, BENCH], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


class Exits(unittest.TestCase):

    def test_missing_header_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            netlist = os.path.join(directory, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write("* empty\n")
            result = run_bench(directory, os.path.join(directory, "missing.lib"), netlist)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("does not exist", result.stderr)
        self.assertNotIn("pm_deg", result.stdout)

    def test_netlist_without_the_blocks_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            header = os.path.join(directory, "header.lib")
            netlist = os.path.join(directory, "cells.spice")
            with open(header, "w") as handle:
                handle.write(".param vdd=1.2\n")
            with open(netlist, "w") as handle:
                handle.write(".subckt ring vdd vss tail outp outn\n.ends\n")
            result = run_bench(directory, header, netlist)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no subcircuit bias", result.stderr)
        self.assertNotIn("pm_deg", result.stdout)


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_logic_plant.py    Unit tests of the logic bench's plant and summary
# ============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "logic"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))

import tuning_table
from plant import REFERENCE_HZ, Corner, Plant, TuningTable
from port_list import output_ports

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

# f = 1000 MHz * (I / 464 uA)^0.75 - 10 MHz a band, exactly a power law
def power_law_rows():
    rows = ["# power law", "band,f_400ua_mhz,f_464ua_mhz,f_528ua_mhz"]
    for band in range(32):
        top = 1000.0 - 10.0 * band
        rows.append(",".join([str(band)] + [f"{top * (i / 464) ** 0.75:.6f}" for i in (400, 464, 528)]))
    return "\n".join(rows) + "\n"


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def make_plant(**settings):
    table = TuningTable(write(power_law_rows()))
    corner = Corner("tt", table, 1.0, 400e-6, 0.125e-6, (0.7, 0.88, 1.1, 1.4))
    plant = Plant(corner, **settings)
    plant.bias = corner.range_scale[2]
    return plant


def locked_plant(error_s, **settings):
    """Plant at exactly 8 times the reference at code 512, range 2 and
    band 0, with the divided edge error_s after the reference edge."""
    plant = make_plant(**settings)
    plant.scale = 8 * REFERENCE_HZ / plant.settled_hz(2, 0, 512)
    plant.phase = -error_s * REFERENCE_HZ
    return plant


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class TuningTableTest(unittest.TestCase):
    def test_measured_points(self):
        table = TuningTable(write(power_law_rows()))
        self.assertAlmostEqual(table.frequency(0, 464e-6), 1000e6, delta=1e3)
        self.assertAlmostEqual(table.frequency(31, 464e-6), 690e6, delta=1e3)

    def test_power_law_outside(self):
        table = TuningTable(write(power_law_rows()))
        self.assertAlmostEqual(table.frequency(0, 928e-6), 1000e6 * 2 ** 0.75, delta=1e4)
        self.assertAlmostEqual(table.frequency(0, 232e-6), 1000e6 * 0.5 ** 0.75, delta=1e4)

    def test_garbled(self):
        text = power_law_rows().replace("\n5,", "\n5,x")
        with self.assertRaises(ValueError):
            TuningTable(write(text))
        with self.assertRaises(ValueError):
            TuningTable(write("\n".join(power_law_rows().splitlines()[:20]) + "\n"))
        with self.assertRaises(OSError):
            TuningTable("/nonexistent/ring_tuning_tt.csv")


class PlantTest(unittest.TestCase):
    def test_one_edge_a_cycle_at_lock(self):
        plant = locked_plant(0.2e-9)
        for _ in range(10):
            _, _, edges = plant.cycle(1, 2, 0, 512, 8, 0)
            self.assertEqual([level for _, level in edges], [1, 0])

    def test_lagging_pulse(self):
        plant = locked_plant(1e-9, beta_up=0.25, beta_dn=0.1)
        early, error, _ = plant.cycle(1, 2, 0, 512, 8, 1)
        self.assertEqual(early, 0)
        self.assertAlmostEqual(error, 1e-9, delta=1e-13)
        _, error, _ = plant.cycle(1, 2, 0, 512, 8, 1)
        self.assertAlmostEqual(error, 1e-9 / 1.25, delta=1e-13)

    def test_leading_pulse(self):
        plant = locked_plant(-1e-9, beta_up=0.1, beta_dn=0.25)
        early, error, _ = plant.cycle(1, 2, 0, 512, 8, 1)
        self.assertEqual(early, 1)
        self.assertAlmostEqual(error, -1e-9, delta=1e-13)
        _, error, _ = plant.cycle(1, 2, 0, 512, 8, 1)
        self.assertAlmostEqual(error, -0.75e-9, delta=1e-13)

    def test_pump_disabled_keeps_error(self):
        plant = locked_plant(1e-9)
        plant.cycle(1, 2, 0, 512, 8, 0)
        _, error, _ = plant.cycle(1, 2, 0, 512, 8, 0)
        self.assertAlmostEqual(error, 1e-9, delta=1e-13)

    def test_faster_code_leads(self):
        plant = locked_plant(0.0)
        plant.phase = 0.5
        errors = [plant.cycle(1, 2, 0, 600, 8, 0)[1] for _ in range(3)]
        self.assertLess(errors[2], errors[1])

    def test_bias_settling(self):
        plant = make_plant(settle_tau_s=1e-6)
        plant.bias = 0.0
        for _ in range(125):
            plant.cycle(1, 2, 0, 512, 8, 0)
        self.assertAlmostEqual(plant.bias, 1.1 * (1 - 2.718281828 ** -1), delta=1e-3)


class TuningLogTest(unittest.TestCase):
    LOG = ("noise\nband   f at 400 / 464 / 528 uA (MHz)   tail at 528 uA (V)   phase (deg)\n"
           + "".join(f"{b}     {900 - b}  {1000 - b}  {1100 - b}     0.7     180 180 180\n"
                     for b in range(32)) + "\nmore\n")

    def test_parse(self):
        currents, rows = tuning_table.parse(self.LOG)
        self.assertEqual(currents, [400, 464, 528])
        self.assertEqual(rows[31], [31, 869.0, 969.0, 1069.0])

    def test_garbled(self):
        with self.assertRaises(ValueError):
            tuning_table.parse(self.LOG.replace("7     893", "7     ?"))
        with self.assertRaises(ValueError):
            tuning_table.parse("no table here\n")
        with self.assertRaises(ValueError):
            tuning_table.parse(self.LOG.replace("30     870", "33     870"))


class PortListTest(unittest.TestCase):
    HEADER = ("module pll_control #(parameter int N = 2) (\n"
              "    input  logic       clk,  // reference\n"
              "    output logic [3:0] code,\n"
              "                       spare,\n"
              "    /* lines */ output logic [0:14] lines,\n"
              "    output logic       done\n"
              ");\nendmodule\n")

    def test_product_ports(self):
        rtl = os.path.join(os.path.dirname(HERE), "rtl", "pll_control.sv")
        ports = dict(output_ports(rtl))
        self.assertEqual(ports["therm"], 63)
        self.assertEqual(ports["bin"], 4)
        self.assertNotIn("dac_msb", ports)
        self.assertEqual(ports["prdata"], 16)
        self.assertNotIn("clk", ports)

    def test_header(self):
        self.assertEqual(output_ports(write(self.HEADER)),
                         [("code", 4), ("spare", 4), ("lines", 15), ("done", 1)])

    def test_unread_declaration(self):
        with self.assertRaises(ValueError):
            output_ports(write(self.HEADER.replace("output logic [3:0] code", "output logic signed [3:0] code")))
        with self.assertRaises(ValueError):
            output_ports(write(self.HEADER.replace("pll_control", "other")))


class SummaryTest(unittest.TestCase):
    def test_counts(self):
        import logic
        records = [{"case": "a", "check": "x", "ok": True, "detail": ""},
                   {"case": "a", "check": "y", "ok": False, "detail": ""},
                   {"case": "reset", "reset_unknown_bits": 3}]
        checks, missing, failures, unknown = logic.summarise(
            records, ["t1", "t2"], ["t2"], ["t1", "t2", "t3"])
        self.assertEqual(len(checks), 2)
        self.assertEqual(missing, ["t3"])
        self.assertEqual(failures, 3)
        self.assertEqual(unknown, [3])

    def test_missing_simulator_fails(self):
        script = os.path.join(os.path.dirname(HERE), "bench", "logic.py")
        with tempfile.TemporaryDirectory() as place:
            result = subprocess.run([sys.executable, script], capture_output=True, text=True,
                                    env={"PATH": place, "SIGNOFF_DIR": place})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures = 0", result.stdout)

    def test_missing_library_fails(self):
        script = os.path.join(os.path.dirname(HERE), "bench", "logic.py")
        with tempfile.TemporaryDirectory() as place:
            environment = dict(os.environ, SIGNOFF_DIR=place,
                               LIBOVESTA=os.path.join(place, "libovesta.so"))
            result = subprocess.run([sys.executable, script], capture_output=True, text=True,
                                    env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("libovesta.so is missing", result.stdout)
        self.assertNotIn("failures = 0", result.stdout)

    def test_garbled_records(self):
        import logic
        with self.assertRaises(ValueError):
            logic.read_records(write('{"case": "a", "check": "x", "ok": true}\n{"case": \n'))


if __name__ == "__main__":
    unittest.main()

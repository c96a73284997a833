# ============================================================================
# test_detector_deck.py    Known answers for the detector bench's searches
# ============================================================================

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "detector.spice")
VDD = 1.2

# Stand-ins with a known sampler threshold and a known PFD zero. The sampler
# integrates div minus ref, which for two equal ramps is exactly -lag * vdd,
# so early flips at lag = threshold. Its latch nodes set_n and reset_n fall
# 60 ps after both clocks are high, set_n when early is high, as in the
# sampler.
# The PFD sees ref through a delay line 20 ps longer than that of div, so its
# widths are equal at lag = zero, and the pump's two halves carry equal
# currents, so its net charge vanishes there. It has no memory, so its
# outputs are cut off before the falling clock edges, where a lag longer
# than its reset would pulse them again. The pump's current follows up and
# dn through equal RC delays, linearly, because edges as sharp as the time
# step would make its charge jump from run to run. UP grows by tail_ratio
# per volt of tail above 0.5 V, which moves the zero between the two tail
# ends. The clocks reach ref and div through unity amplifiers, so the
# buffers' skew is zero.
STAND_INS = """
vdd   vdd  0  {vdd}
eref  ref  0  ref_in  0  1
ediv  div  0  div_in  0  1

xsampler  ref div early sampler_stand_in
.subckt sampler_stand_in ref div early
bsense  0 acc  i = 1e-3 * (v(div) - v(ref))
cacc    acc 0  1p
bearly  early 0  v = {vdd} / 2 * (1 + tanh((v(acc) + 1e9 * {vdd} * {threshold}) / 1e-4))
bgate   gate_src 0  v = {vdd} * high(v(ref)) * high(v(div))
rgate   gate_src gate_line 50
tgate   gate_line 0 gate_late 0 z0=50 td=60p
rgate_end gate_late 0 50
bset    set_n 0    v = {vdd} - v(early) * high(v(gate_late))
breset  reset_n 0  v = {vdd} - ({vdd} - v(early)) * high(v(gate_late))
.ends

bref_out  ref_line_in 0  v = v(ref)
rref_line ref_line_in ref_line 50
tref      ref_line 0 ref_late 0 z0=50 td={20p + zero}
rref_late ref_late 0 50
bdiv_out  div_line_in 0  v = v(div)
rdiv_line div_line_in div_line 50
tdiv      div_line 0 div_late 0 z0=50 td=20p
rdiv_late div_late 0 50
bboth     both_src 0  v = {vdd} * high(v(ref_late)) * high(v(div_late))
rboth     both_src both_line 50
tboth     both_line 0 both_late 0 z0=50 td=100p
rboth_end both_late 0 50
bup  up 0  v = time < 3n ? {vdd} * high(v(ref_late)) * (1 - high(v(both_late))) : 0
bdn  dn 0  v = time < 3n ? {vdd} * high(v(div_late)) * (1 - high(v(both_late))) : 0

rup_slow  up up_slow  1k
cup_slow  up_slow 0  10f
rdn_slow  dn dn_slow  1k
cdn_slow  dn_slow 0  10f
vtail     tail 0  0.7
vsense    tail pump_tail 0
bpump     pump_tail 0  i = 100u / {vdd} * (v(dn_slow) - ({up_ratio} + {tail_ratio} * (v(pump_tail) - 0.5)) * v(up_slow)) + {leak}
.func high(x) = 0.5 * (1 + tanh((x - {vdd} / 4) / 0.02))
"""


def deck_parts():
    """Return the source lines and the analysis of the detector deck."""
    with open(DECK) as handle:
        text = handle.read()
    params = re.findall(r"^\.(?:cs)?param .*$", text, re.M)
    sources = re.findall(r"^[vr](?:ref|div)\s.*$", text, re.M)
    options = re.findall(r"^\.(?:option|tran) .*$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not (params and len(sources) == 4 and options and control):
        raise ValueError("detector deck lacks its parameters, sources or control block")
    return params, sources, options, control.group(0)


def run_deck(threshold, zero, stand_ins=STAND_INS, up_ratio=1, leak=0, tail_ratio=0):
    """Run the deck's searches on the stand-ins and return exit code and figures."""
    params, sources, options, control = deck_parts()
    lines = ["detector search test", f".param vdd = {VDD}",
             f".param threshold = {threshold}", f".param zero = {zero}",
             f".param up_ratio = {up_ratio}", f".param leak = {leak}",
             f".param tail_ratio = {tail_ratio}"]
    lines += params + sources + [stand_ins] + options + [control, ".end", ""]
    folder = tempfile.mkdtemp(prefix="detector_test_")
    try:
        path = os.path.join(folder, "test.spice")
        with open(path, "w") as handle:
            handle.write("\n".join(lines))
        result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    finally:
        shutil.rmtree(folder)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return result.returncode, figures


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is needed")
class DetectorSearch(unittest.TestCase):

    def check(self, threshold, zero):
        code, figures = run_deck(threshold, zero)
        self.assertEqual(code, 0)
        self.assertEqual(figures["detector_failures"], 0)
        self.assertAlmostEqual(figures["offset_signed_ps"], threshold * 1e12, delta=0.2)
        self.assertAlmostEqual(figures["offset_ps"], abs(threshold) * 1e12, delta=0.2)
        self.assertAlmostEqual(figures["buffer_skew_ps"], 0, delta=0.1)
        for end in ("low", "high"):
            self.assertAlmostEqual(figures[f"pfd_zero_{end}_tail_ps"], zero * 1e12, delta=0.3)
            self.assertAlmostEqual(figures[f"gap_{end}_tail_ps"], (threshold - zero) * 1e12, delta=0.4)
        self.assertAlmostEqual(figures["pfd_zero_ps"], zero * 1e12, delta=0.3)
        self.assertAlmostEqual(figures["gap_ps"], (threshold - zero) * 1e12, delta=0.4)

    def test_div_lagging(self):
        self.check(7e-12, 3e-12)

    def test_div_leading(self):
        self.check(-7e-12, 12e-12)

    def test_window_widens(self):
        self.check(300e-12, 0)

    def test_idle_current_cancels(self):
        code, figures = run_deck(5e-12, 2e-12, leak=2e-6)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pfd_zero_ps"], 2, delta=0.3)

    # With UP 10% stronger, a 100 ps reset pulse balances a 10 ps lead of div,
    # so the zero moves 10 ps towards div leading while the widths stay equal
    # at the old zero.
    def test_zero_follows_charge(self):
        code, figures = run_deck(-10e-12, 2e-12, up_ratio=1.1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pfd_zero_ps"], -8, delta=0.5)
        self.assertAlmostEqual(figures["pump_gain_low_tail_ua"], 100, delta=5)

    # UP 10% stronger at 0.5 V than at 0.85 V moves the zero 10 ps towards
    # div leading at the low end alone.
    def test_zero_at_both_tail_ends(self):
        code, figures = run_deck(0, 2e-12, up_ratio=1.1, tail_ratio=-0.1 / 0.35)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pfd_zero_low_tail_ps"], -8, delta=0.5)
        self.assertAlmostEqual(figures["pfd_zero_high_tail_ps"], 2, delta=0.5)
        self.assertAlmostEqual(figures["gap_low_tail_ps"], 8, delta=0.6)

    def test_dead_pump_fails(self):
        dead = re.sub(r"^bpump .*$", "bpump pump_tail 0 i = 0", STAND_INS, flags=re.M)
        code, figures = run_deck(0, 0, dead)
        self.assertNotEqual(code, 0)
        self.assertNotIn("gap_ps", figures)

    def test_reversed_pump_fails(self):
        reversed_pump = re.sub(r"^bpump\s+(\S+)\s+(\S+)\s+i = ", r"bpump \2 \1 i = ", STAND_INS, flags=re.M)
        code, figures = run_deck(0, 0, reversed_pump)
        self.assertNotEqual(code, 0)
        self.assertNotIn("gap_ps", figures)

    def test_stuck_sampler_fails(self):
        stuck = re.sub(r"^bearly .*$", "bearly early 0 v = 0", STAND_INS, flags=re.M)
        code, figures = run_deck(0, 0, stuck)
        self.assertNotEqual(code, 0)
        self.assertNotIn("offset_ps", figures)

    def test_missing_output_fails(self):
        missing = re.sub(r"^bearly .*$", "", STAND_INS, flags=re.M)
        code, figures = run_deck(0, 0, missing)
        self.assertNotIn("offset_ps", figures)


if __name__ == "__main__":
    unittest.main()

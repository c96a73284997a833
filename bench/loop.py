#!/usr/bin/env python3
# ============================================================================
# loop.py    Ring preset and closed transistor loop at one corner
# ============================================================================

import argparse
import os
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.lock_report import CONTROL_LINES, LOOP_COLUMNS, SOURCE_EDGE, analyse, print_figures, write_cycles  # noqa: E402
from model.netlist import device_count  # noqa: E402
from model.waveform import (MeasurementError, average_power, frequency, read_wrdata,  # noqa: E402
                            reversals, rising_edges)
from model import loop as model_loop, measure, rtl, spice  # noqa: E402
from model.spur import SpurError, dsm_fraction, spur_dbc, tone_level  # noqa: E402

REFERENCE_HZ   = 125e6
RATIO          = 8
GAIN_K         = 5
LAG            = 1e-9
LOOP_CYCLES    = 84
STEP           = 10e-12
TRTOL          = 7
BAND_BITS      = 5
MIDDLE_BAND    = 16
MIDDLE_CODE    = 512
SLOPE_SPAN     = 128
BAND_STEP      = 0.0143
RING_STOP      = 30e-9
RING_SETTLE    = 12e-9
PRESET_STOP    = 40e-9
PRESET_SETTLE  = 20e-9
FIRST_EDGE_BY  = 12e-9
PROBE_EDGE     = 10.5e-9
LOCK_WINDOW    = 32
STEP_CYCLES    = 32
PEAK_CYCLES    = 8
FLOOR_CYCLES   = 40
FRACTION_STEPS = 256

BAND_LINES     = [f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1)]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner and run folder
# ----------------------------------------------------------------------------

def corner():
    return spice.corner(BenchError)


def ngspice(deck, name, directory):
    spice.run(deck, name, directory, BenchError)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def control_levels(code):
    return spice.code_levels(code, BenchError)


def band_levels(band):
    return spice.band_levels(band, BenchError)


def range_levels(setting):
    return spice.range_levels(setting, BenchError)


def ratio_levels():
    ratio = RATIO - 6
    return {"ratio1": (ratio >> 1) & 1, "ratio0": ratio & 1}


def static_sources(levels):
    return "\n".join(f"V{name} {name} 0 {'{vdd}' if level else '0'}"
                     for name, level in levels.items())


def deck_head(place, title, netlist=None):
    return "\n".join([
        title,
        f".include {place['header']}",
        f".include {netlist or place['netlist']}",
        f".include {spice.stdcell_netlist()}",
        f".include {os.path.join(ROOT, 'spice', 'pll_core.spice')}",
        "",
        "Vdd vdd 0 {vdd}",
        "Venable enable 0 {vdd}",
        "",
    ])


def ring_deck(place, setting, band, code, tail, detectors=False, step=STEP, trtol=TRTOL, stop=RING_STOP,
              extra="", records=()):
    """The oscillator at a fixed band and code, with tail and the pump's dump
    node starting at the given running level. With detectors, the PFD is fed
    div on both inputs and drives the pump, so the pump sees the reset pulse
    of every cycle as it does in lock."""
    pump = ["up", "upb", "dn", "dnb"] if detectors else ["0", "vdd", "0", "vdd"]
    nodes = ["vdd", "0", "enable", "range1", "range0"] + pump + BAND_LINES + CONTROL_LINES \
        + ["ratio1", "ratio0", "clk_out", "div_raw"]
    lines = [
        deck_head(place, f"Ovesta ring at range {setting}, band {band} and code {code}",
                  spice.lumped_netlist(place, code, error=BenchError)),
        static_sources(range_levels(setting)),
        static_sources(band_levels(band)),
        static_sources(control_levels(code)),
        static_sources(ratio_levels()),
        "xosc " + " ".join(nodes) + " pll_oscillator",
        "xdivbuf div div_raw vdd 0 sg13g2_buf_8",
        "Cload clk_out 0 200f",
    ]
    if detectors:
        lines += [
            "xpfd vdd 0 vdd div div up upb dn dnb pfd",
            "xw_up up 0 cparasitic c=3f",
            "xw_upb upb 0 cparasitic c=3f",
            "xw_dn dn 0 cparasitic c=3f",
            "xw_dnb dnb 0 cparasitic c=3f",
            pfd_start("xpfd"),
        ]
    lines += [
        ring_kick("xosc"),
        tail_start("xosc", tail),
        extra,
        f".option method=trap trtol={trtol:g}",
        ".control",
        "save v(clk_out) v(xosc.tail)" + "".join(f" {' '.join(vectors)}" for _, vectors in records),
        f"tran {step:g} {stop:g} 0 {step:g}",
        "wrdata ring.txt v(clk_out) v(xosc.tail)",
        *[f"wrdata {name} {' '.join(vectors)}" for name, vectors in records],
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


class Mode:
    """Time step of every deck of the bench, the preset's ring runs among
    them, and whether the loop is closed. The ring's period carries an
    integration error that grows as the square of the step, so a preset
    taken at one step and a loop run at another start the integral path
    LSBs from its lock. The floor deck holds the pump idle and freezes the
    DAC at the preset code, so only the simulation is left in the spur
    record."""

    def __init__(self, name, step=STEP, trtol=TRTOL, closed=True):
        self.name = name
        self.step = step
        self.trtol = trtol
        self.closed = closed


MODES = {
    "normal": Mode("normal"),
    "halved": Mode("halved", step=STEP / 2, trtol=TRTOL / 2),
    "floor":  Mode("floor", closed=False),
    "hold":   Mode("hold"),
}


def loop_deck(place, setting, band, code, tail, ref_delay, stop, vvp, mode=MODES["normal"], starts="",
              records=()):
    """The whole core on transistors with pll_control in d_cosim. starts
    adds initial conditions, and records adds wrdata files as (file,
    vectors) pairs."""
    period = 1 / REFERENCE_HZ
    nodes = ["vdd", "0", "ref_in", "enable", "pump_enable", "range1", "range0"] + BAND_LINES \
        + CONTROL_LINES + ["ratio1", "ratio0", "clk_out", "early", "div"]
    analog = " ".join(CONTROL_LINES)
    if mode.closed:
        control = logic_lines(setting, band, code, vvp)
    else:
        control = static_sources({**control_levels(code), **band_levels(band),
                                  **range_levels(setting), "pump_enable": 0})
    return "\n".join([
        deck_head(place, f"Ovesta closed loop at range {setting}, band {band} and preset code {code}",
                  spice.lumped_netlist(place, code, spice.free_segments(code), BenchError)),
        static_sources(ratio_levels()),
        "* reference through a 100 Ohm source with 50 ps edges",
        f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} {SOURCE_EDGE:g} {SOURCE_EDGE:g}"
        f" {period / 2 - SOURCE_EDGE:.6e} {period:.6e})",
        "Rref ref_source ref_in 100",
        "",
        "xcore " + " ".join(nodes) + " pll_core",
        "Cload clk_out 0 200f",
        "",
        control,
        "",
        ring_kick("xcore.xosc"),
        tail_start("xcore.xosc", tail),
        divider_start("xcore.xosc.xdivider", "xcore.div_raw"),
        pfd_start("xcore.xpfd"),
        starts,
        "* rshunt mends the floor deck's collapse of the time step at a ref edge at ss",
        f".option method=trap trtol={mode.trtol:g} rshunt=1e12",
        ".control",
        f"save {' '.join(LOOP_VECTORS)} " + analog + "".join(f" {' '.join(vectors)}" for _, vectors in records),
        f"tran {mode.step:g} {stop:.6e} 0 {mode.step:g}",
        f"wrdata loop.txt {' '.join(LOOP_VECTORS)}",
        "wrdata code.txt " + analog,
        *[f"wrdata {name} {' '.join(vectors)}" for name, vectors in records],
        ".endc",
        ".end",
        "",
    ])


LOOP_VECTORS = ["v(xcore.ref)", "v(div)", "i(vdd)", "v(xcore.xosc.tail)", "v(early)",
                "v(clk_out)", "v(ref_source)", "v(xcore.up)"]


LOGIC_LINES = CONTROL_LINES + ["pump_enable"] + BAND_LINES + ["range1", "range0", "logic_locked"]


def logic_lines(setting, band, code, vvp):
    """pll_control in d_cosim, clocked by the reference, with its lines
    through the bridges into the core. The logic counts the core's divided
    clock div, as calibration and lock detection do on the chip.

    d_cosim drives its outputs low at the operating point and runs Icarus only
    after the first step, so each line passes a latch that holds the preset
    until hold rises at 50 ps.
    """
    levels = {**control_levels(code), **band_levels(band), **range_levels(setting),
              "pump_enable": 1, "logic_locked": 0}
    digital = " ".join(f"d{name}" for name in LOGIC_LINES)
    raw = " ".join(f"r{name}" for name in LOGIC_LINES)
    lines = [
        ".model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        ".model toline dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        f".model control d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=20p",
        ".model hold0 d_dlatch(ic=0 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
        " rise_delay=1p fall_delay=1p)",
        ".model hold1 d_dlatch(ic=1 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
        " rise_delay=1p fall_delay=1p)",
        "Vhold hold 0 pwl(0 0 40p 0 50p {vdd})",
        "Alogic_in [ref_in early div hold] [dclock dearly ddiv dhold] tobit",
        f"Alogic [dclock dearly ddiv] [{raw}] control",
    ]
    lines += [f"Ahold_{name} r{name} dhold null null d{name} null hold{levels[name]}"
              for name in LOGIC_LINES]
    lines.append(f"Alines [{digital}] [{' '.join(LOGIC_LINES)}] toline")
    return "\n".join(lines)


def ring_kick(path):
    """Initial conditions that start the ring in its differential mode, which
    a symmetric operating point would never leave in simulation."""
    ring = f"{path}.xring"
    return (f".ic v({ring}.ap)=0.6 v({ring}.an)=0 v({ring}.bp)=0 v({ring}.bn)=0.6"
            f" v({path}.outp)=0.6 v({path}.outn)=0")


def tail_start(path, tail):
    """tail and the pump's dump node at the running ring's mean. From the
    operating point of a ring that is not yet running, tail would step by
    tens of millivolts, and the base source's gate-drain capacitance would
    carry that step onto the filtered pbias line, which takes microseconds to
    recover."""
    return f".ic v({path}.tail)={tail:.5f} v({path}.dump)={tail:.5f}"


def pfd_start(path):
    """Both PFD flip-flops clear. Their internal nodes hold a level on their own
    capacitance, so the operating point could leave one set and turn a 1 ns
    lag into a 7 ns lead."""
    return f".ic v({path}.br)={{vdd}} v({path}.bd)={{vdd}}"


DIVIDER_HIGH = ("count_a", "a_stage1", "b_stage2", "toggle")
DIVIDER_LOW  = ("count_b", "count_a_n", "a_stage2", "b_stage1", "toggle_stage1", "toggle_stage2")


def divider_start(path, output):
    """The divider's state just after div falls, so that its first rising
    edge comes N/2 clock cycles into the run. A run that starts with div
    high lets the PFD take the level for an edge: at ss, -40 C, 1.14 V with
    best-case passives DN was set from the first nanosecond."""
    levels = [f"v({path}.{node})={{vdd}}" for node in DIVIDER_HIGH]
    levels += [f"v({path}.{node})=0" for node in DIVIDER_LOW]
    levels.append(f"v({output})=0")
    return "\n".join(f".ic {level}" for level in levels)


# ----------------------------------------------------------------------------
# Preset: range, band and lock code
# ----------------------------------------------------------------------------

def ring_frequency(place, name, deck, settle=RING_SETTLE):
    """Frequency and mean tail voltage of a ring run after settle."""
    ngspice(deck, name, place["dir"])
    columns = read_wrdata(os.path.join(place["dir"], "ring.txt"), ["clk", "tail"])
    edges = rising_edges(columns["time"], columns["clk"], place["vdd"] / 2)
    edges = edges[edges > settle]
    if len(edges) < 3:
        raise BenchError(f"{name}: the ring did not run")
    inside = (columns["time"] >= edges[0]) & (columns["time"] <= edges[-1])
    level = np.trapezoid(columns["tail"][inside], columns["time"][inside]) / (edges[-1] - edges[0])
    return frequency(edges), level


def reset_corrected_code(lock_code, idle_hz, detector_hz, lsb_hz):
    """Lock code with the pull of the PFD's reset pulses taken out. The ring
    runs faster when the pump sees a reset pulse every cycle, so the loop
    locks that many LSB lower than an idle-pump run says."""
    if lsb_hz <= 0:
        raise BenchError(f"DAC LSB of {lsb_hz:.3e} Hz does not raise the frequency")
    shift = (detector_hz - idle_hz) / lsb_hz
    corrected = lock_code - shift
    if not 0 <= corrected <= 1023:
        raise BenchError(f"corrected lock code {corrected:.1f} is outside the DAC")
    return corrected, shift


def settled_code(code, detector_hz, target_hz, lsb_hz):
    """Code of lock from a ring run at a nearby code with the PFD resetting
    every cycle, one LSB step per dac_lsb_hz of frequency error."""
    if lsb_hz <= 0:
        raise BenchError(f"DAC LSB of {lsb_hz:.3e} Hz does not raise the frequency")
    settled = code + (target_hz - detector_hz) / lsb_hz
    if not 0 <= settled <= 1023:
        raise BenchError(f"code of lock {settled:.1f} is outside the DAC")
    return settled


class RingRuns:
    """Idle-pump ring runs at one corner, each kept so that no setting runs
    twice. A run starts tail at the given level or else at the last run's,
    because a start a few millivolts off kicks the filtered pbias line and
    moves the frequency by about an LSB for microseconds."""

    def __init__(self, place, mode):
        self.place = place
        self.mode = mode
        self.runs = {}
        self.tail = measure.TAIL_GUESS

    def __call__(self, setting, band, code, start=None):
        key = (setting, band, code)
        if key not in self.runs:
            tail = self.tail if start is None else start
            name = f"ring_r{setting}_b{band}_c{code}"
            deck = ring_deck(self.place, setting, band, code, tail, step=self.mode.step, trtol=self.mode.trtol)
            self.runs[key] = ring_frequency(self.place, name, deck)
            self.tail = self.runs[key][1]
            print(f"ring range {setting} band {band} code {code}: {self.runs[key][0] / 1e6:.3f} MHz, "
                  f"tail {self.tail:.4f} V", file=sys.stderr)
        return self.runs[key]


def nearest_range(frequency, target):
    """Calibration's range: the one whose middle band at mid-code runs
    nearest the target. The frequency rises with the range, so only the
    neighbours of the crossing are run."""
    if frequency(2) <= target:
        candidates = (2, 3)
    elif frequency(1) >= target:
        candidates = (0, 1)
    else:
        candidates = (1, 2)
    return min(candidates, key=lambda setting: abs(frequency(setting) - target))


def band_guess(band, frequency, target, step=BAND_STEP):
    """Band at which the target falls, from one run and the period that
    each band adds as a fraction of that run's period."""
    guess = band + (frequency / target - 1) / step
    return int(min(max(np.floor(guess), 0), 2 ** BAND_BITS - 1))


def nearest_band(frequency, target):
    """Calibration's band: the last band still at or above the target at
    mid-code, or its slower neighbour if that is nearer. The search steps a
    band at a time from a guess, so it gives the bisection's answer on a
    monotonic bank in fewer runs."""
    band = band_guess(MIDDLE_BAND, frequency(MIDDLE_BAND), target)
    last = 2 ** BAND_BITS - 1
    for _ in range(2 ** BAND_BITS):
        if band > 0 and frequency(band) < target:
            band -= 1
        elif band < last and frequency(band + 1) >= target:
            band += 1
        else:
            break
    else:
        raise BenchError("the band search did not settle")
    candidates = [band] + ([band + 1] if band < last else [])
    return min(candidates, key=lambda candidate: abs(frequency(candidate) - target))


def line_code(first, second, target):
    """Code at which the target falls on the line through two (code, hz)
    runs, and the slope in Hz per LSB."""
    (code_a, hz_a), (code_b, hz_b) = first, second
    lsb_hz = (hz_b - hz_a) / (code_b - code_a)
    if lsb_hz <= 0:
        raise BenchError(f"DAC codes {code_a} and {code_b} do not raise the frequency")
    return code_a + (target - hz_a) / lsb_hz, lsb_hz


def model_parameters(place, setting, idle, code, tail, latency):
    """The loop model's parameters from the two idle runs (code, hz, tail),
    the DAC and pump currents at the same tail voltages and the pump's
    net-charge runs near lock, measured as the model bench measures them."""
    low, high = sorted(idle)
    cases = {
        "low":  (low[0], "idle", low[2]),
        "lock": (code, "idle", tail),
        "high": (high[0], "idle", high[2]),
        "up":   (code, "up", tail),
        "dn":   (code, "dn", tail),
    }
    currents = measure.ngspice(measure.current_deck(place, setting, cases), "currents", place["dir"], list(cases))
    if not currents["high"] > currents["low"] > 0:
        raise BenchError(f"the tail current does not rise with the DAC code: {currents['low']:.4e}, "
                         f"{currents['high']:.4e} A")
    widths = measure.ngspice(measure.pfd_deck(place, setting, tail), "pfd", place["dir"],
                             ["up_width_s", "dn_width_s"])
    rows = measure.charge_runs(place, setting, tail)
    pull = measure.small_error_pull(rows, *measure.pump_currents(currents))

    codes = high[0] - low[0]
    kvco = (high[1] - low[1]) / (currents["high"] - currents["low"])
    frequency = low[1] + (code - low[0]) * (high[1] - low[1]) / codes
    return measure.build_parameters(kvco, currents, frequency, (currents["high"] - currents["low"]) / codes,
                                    (high[1] - low[1]) / codes, latency, widths, pull)


def idle_line(place, mode):
    """Range and band as calibration picks them, from idle-pump ring runs at
    mid-code, and the idle line through mid-code and a second run
    SLOPE_SPAN codes towards the target."""
    if not measure.has_range(place):
        raise BenchError("the bias has no range input")
    target = RATIO * REFERENCE_HZ
    runs = RingRuns(place, mode)

    # range and band at mid-code
    setting = nearest_range(lambda value: runs(value, MIDDLE_BAND, MIDDLE_CODE)[0], target)
    band = nearest_band(lambda value: runs(setting, value, MIDDLE_CODE)[0], target)

    # idle line through mid-code and a second code
    middle_hz, middle_tail = runs(setting, band, MIDDLE_CODE)
    second = MIDDLE_CODE + (SLOPE_SPAN if middle_hz < target else -SLOPE_SPAN)
    second_hz, second_tail = runs(setting, band, second, start=middle_tail)
    idle = [(MIDDLE_CODE, middle_hz, middle_tail), (second, second_hz, second_tail)]
    idle_code, lsb_hz = line_code((MIDDLE_CODE, middle_hz), (second, second_hz), target)
    if not 0 <= int(round(idle_code)) <= 1023:
        raise BenchError(f"the idle line puts the lock at code {idle_code:.1f}, outside the DAC")

    def tail_at(code):
        return middle_tail + (code - MIDDLE_CODE) * (second_tail - middle_tail) / (second - MIDDLE_CODE)

    return runs, setting, band, idle, idle_code, lsb_hz, tail_at


def preset(place, mode):
    """The idle line's range, band and code, then the code of lock from one
    longer run with the PFD resetting every cycle at the code that the idle
    line gives."""
    target = RATIO * REFERENCE_HZ
    runs, setting, band, idle, idle_code, lsb_hz, tail_at = idle_line(place, mode)
    middle_hz = idle[0][1]
    code = int(round(idle_code))
    tail = tail_at(code)

    # the pump sees the reset pulse of every cycle, as in lock
    detector_hz, detector_tail = ring_frequency(
        place, "preset_detectors",
        ring_deck(place, setting, band, code, tail, detectors=True, step=mode.step, trtol=mode.trtol,
                  stop=PRESET_STOP),
        settle=PRESET_SETTLE)
    idle_hz = middle_hz + (code - MIDDLE_CODE) * lsb_hz
    _, shift = reset_corrected_code(idle_code, idle_hz, detector_hz, lsb_hz)
    lock_code = settled_code(code, detector_hz, target, lsb_hz)

    latency = rtl.integral_latency(place["dir"])
    params = model_parameters(place, setting, idle, code, tail, latency)
    print(f"preset_range = {setting}")
    print(f"preset_band = {band}")
    print(f"idle_code = {idle_code:.2f}")
    print(f"reset_shift_codes = {shift:.2f}")
    print(f"settled_code = {lock_code:.2f}")
    print(f"preset_code = {int(round(lock_code))}")
    print(f"dac_lsb_mhz = {lsb_hz / 1e6:.4f}")
    print(f"ring_runs = {len(runs.runs) + 1}")
    print(f"preset_tail_v = {detector_tail:.4f}")
    print(f"model_beta_up_near = {params['beta_up_near']:.4f}")
    print(f"model_beta_dn_near = {params['beta_dn_near']:.4f}")
    return params, setting, band, lock_code, detector_tail


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def compile_logic(place, setting, band, code, fraction=0, **schedule):
    vvp = os.path.join(place["dir"], "pll_control_cosim.vvp")
    parameters = {"PRESET_RANGE": setting, "PRESET_BAND": band, "PRESET_CODE": code,
                  "PRESET_FRACTION": fraction, "GEAR_K": GAIN_K, "RATIO": RATIO, **schedule}
    command = ["iverilog", "-g2012", "-s", "pll_control_cosim", "-o", vvp]
    for name, value in parameters.items():
        command += ["-P", f"pll_control_cosim.{name}={value}"]
    command += [os.path.join(ROOT, "bench", "cosim", "pll_control_cosim.sv")]
    command += [os.path.join(ROOT, "rtl", name)
                for name in ("pll_control.sv", "divided_count.sv", "integral_path.sv")]
    # Icarus warns at length about constant selects in always blocks, so its
    # output is shown only when the build fails.
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"pll_control's RTL did not compile: {build.stderr.strip()[-600:]}")
    return vvp


def preset_value(lock_code):
    """DAC code and accumulator fraction nearest the code of lock. Both the
    normal and the halved deck then start the same distance from their own
    lock, which an integer preset rounds differently."""
    steps = int(round(lock_code * FRACTION_STEPS))
    code, fraction = divmod(steps, FRACTION_STEPS)
    if code >= 1023:
        return 1023, 0
    return code, fraction


def open_loop_edges(place, setting, band, code, tail, vvp, mode, starts=""):
    """First rising edge of div with the loop still open, and the delay of
    the reference path from the source to the detectors.

    A single probe edge of the reference comes after the divided edge, so
    the pump has not yet acted on the ring when div rises.
    """
    ngspice(loop_deck(place, setting, band, code, tail, PROBE_EDGE, FIRST_EDGE_BY, vvp, mode, starts),
            "first_edge", place["dir"])
    columns = read_wrdata(os.path.join(place["dir"], "loop.txt"), LOOP_COLUMNS)
    threshold = place["vdd"] / 2
    div = rising_edges(columns["time"], columns["div"], threshold)
    ref = rising_edges(columns["time"], columns["ref"], threshold)
    source = rising_edges(columns["time"], columns["source"], threshold)
    if len(div) == 0 or div[0] >= PROBE_EDGE:
        raise BenchError(f"div did not rise before the probe edge at {PROBE_EDGE * 1e9:.1f} ns")
    if len(ref) != 1 or len(source) != 1:
        raise BenchError("the probe edge did not reach the detectors exactly once")
    return div[0], ref[0] - source[0]


def count_devices(place):
    texts = []
    for path in (place["netlist"], os.path.join(ROOT, "spice", "pll_core.spice"), spice.stdcell_netlist()):
        with open(path) as handle:
            texts.append(handle.read())
    return device_count("\n".join(texts), "pll_core")


def step_mismatch(params, errors, start_code_fraction):
    """100 times the rms difference of model and transistor phase errors over
    the cycles after the step, over the rms of the transistor response."""
    if len(errors) < STEP_CYCLES:
        raise BenchError(f"{len(errors)} cycles, fewer than the {STEP_CYCLES} of the step response")
    measured = np.asarray(errors[:STEP_CYCLES], dtype=float)
    model = model_loop.step_response(params, measured[0], STEP_CYCLES, gear_k=GAIN_K,
                                     start_code_fraction=start_code_fraction)
    return 100 * np.sqrt(np.mean((model - measured) ** 2)) / np.sqrt(np.mean(measured ** 2))


def tail_peak(time, tail, up, ref_edges, threshold, cycles=PEAK_CYCLES):
    """Highest tail voltage while UP is asserted in the first cycles after
    the first reference edge, where the lag's UP pulses are widest."""
    if len(ref_edges) <= cycles:
        raise BenchError(f"{len(ref_edges)} reference edges, fewer than the {cycles + 1} of the first UP pulses")
    inside = (time >= ref_edges[0]) & (time < ref_edges[cycles]) & (up > threshold)
    if not np.any(inside):
        raise BenchError(f"UP was never asserted in the first {cycles} cycles")
    return float(np.max(tail[inside]))


def edge_steps(time, edges):
    """Mean length of the time steps that hold the given crossings."""
    index = np.clip(np.searchsorted(time, edges), 1, len(time) - 1)
    return float(np.mean(time[index] - time[index - 1]))


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def closed_loop(place, cycles, mode):
    started = time.time()
    params, setting, band, lock_code, tail = preset(place, mode)
    code, preset_fraction = preset_value(lock_code) if mode.closed else (int(round(lock_code)), 0)
    preset_seconds = time.time() - started
    preset_cpu = child_seconds()

    vvp = compile_logic(place, setting, band, code, preset_fraction)
    open_div, ref_path = open_loop_edges(place, setting, band, code, tail, vvp, mode)
    ref_delay = open_div - LAG - ref_path - SOURCE_EDGE / 2
    if ref_delay < 1e-9:
        raise BenchError(f"first divided edge at {open_div * 1e9:.2f} ns leaves no room for the lag")
    print(f"ref_path_ps = {ref_path * 1e12:.1f}")

    stop = ref_delay + cycles / REFERENCE_HZ
    loop_started = time.time()
    loop_cpu = child_seconds()
    ngspice(loop_deck(place, setting, band, code, tail, ref_delay, stop, vvp, mode), "loop", place["dir"])
    loop_seconds = time.time() - loop_started
    loop_cpu = child_seconds() - loop_cpu

    period = 1 / REFERENCE_HZ
    threshold = place["vdd"] / 2
    columns = read_wrdata(os.path.join(place["dir"], "loop.txt"), LOOP_COLUMNS)
    ref_edges = rising_edges(columns["time"], columns["ref"], threshold)
    if mode.closed:
        lines = read_wrdata(os.path.join(place["dir"], "code.txt"), CONTROL_LINES)
        result = analyse(columns, period, threshold, lines)
        write_cycles(os.path.join(place["dir"], "cycles.csv"), result)
        spice.check_window(result["codes"], code, BenchError)
        window_start = result["times"][-LOCK_WINDOW]
    elif len(ref_edges) < LOCK_WINDOW:
        raise BenchError(f"{len(ref_edges)} reference edges, fewer than the lock window")
    else:
        window_start = ref_edges[-LOCK_WINDOW]
    power = average_power(columns["time"], columns["idd"], place["vdd"], window_start, columns["time"][-1])

    clock = rising_edges(columns["time"], columns["clk"], threshold)
    record = clock[-(LOCK_WINDOW * RATIO + 1):]
    if len(record) and record[0] < window_start - 2 / (RATIO * REFERENCE_HZ):
        raise BenchError("the spur record reaches back before the lock window")
    spur, harmonic = spur_dbc(record, RATIO, LOCK_WINDOW)
    edge_step = edge_steps(columns["time"], record)
    inside = columns["time"] >= window_start
    window_step = np.mean(np.diff(columns["time"][inside]))
    half_tone = tone_level(record, RATIO, 0.5, LOCK_WINDOW)

    if mode.closed:
        mismatch = step_mismatch(params, result["errors"], code + preset_fraction / FRACTION_STEPS - lock_code)
        fraction = dsm_fraction(result["codes"][-LOCK_WINDOW:])
        fraction_tone = tone_level(record, RATIO, fraction, LOCK_WINDOW, search=1)
        peak = tail_peak(columns["time"], columns["tail"], columns["up"], ref_edges, threshold)
        print_figures(result)
        print(f"preset_fraction = {preset_fraction}")
        print(f"lag_ps = {(open_div - ref_edges[0]) * 1e12:.1f}")
        print(f"first_error_ps = {result['errors'][0] * 1e12:.1f}")
        print(f"final_code = {result['codes'][-1]}")
        print(f"tail_peak_v = {peak:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"tone_half_ref_dbc = {half_tone:.2f}")
    if mode.closed:
        print(f"dsm_fraction = {fraction:.4f}")
        print(f"tone_fraction_dbc = {fraction_tone:.2f}")
        print(f"step_mismatch_pct = {mismatch:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"window_step_ps = {window_step * 1e12:.2f}")
    print(f"edge_step_ps = {edge_step * 1e12:.2f}")
    print(f"devices = {count_devices(place)}")
    print(f"preset_seconds = {preset_seconds:.0f}")
    print(f"preset_cpu_seconds = {preset_cpu:.0f}")
    print(f"loop_seconds = {loop_seconds:.0f}")
    print(f"loop_cpu_seconds = {loop_cpu:.0f}")
    print(f"cycle_cpu_seconds = {loop_cpu / cycles:.2f}")
    print(f"bench_seconds = {time.time() - started:.0f}")

# ----------------------------------------------------------------------------
# Lock held through the bias lines' settling
# ----------------------------------------------------------------------------

HOLD_CYCLES    = 400
HOLD_SCHEDULE  = {"GEAR_HOLD": 0, "LOCKED_GEAR": 8, "PULL_IN": 32}
GEARS          = (2, 4, 5, 6, 8)
GEAR_REVERSALS = 4
BIAS_LINES     = ("pbias", "nbias")
LEVEL_STEP     = 5e-3
DRIFT_STOP     = 300e-9
DRIFT_FROM     = 100e-9
HOLD_TAIL      = 128
HOLD_MEAN      = 64
DRIFT_CYCLES   = 48
BIAS_WINDOW    = 1e-6


def calibration_code(idle_code):
    """Calibration's code: the middle of the 16-LSB segment that holds the
    idle line's code of lock."""
    return 16 * int(np.floor(idle_code / 16)) + 8


def bias_start(path, levels):
    return ".ic " + " ".join(f"v({path}.{line})={levels[line]:.6f}" for line in BIAS_LINES)


def operating_levels(place, setting, band, code, tail, mode):
    records = [("levels.txt", [f"v(xosc.{line})" for line in BIAS_LINES])]
    deck = ring_deck(place, setting, band, code, tail, step=mode.step, trtol=mode.trtol, stop=1e-9,
                     records=records)
    ngspice(deck, "bias_operating_point", place["dir"])
    columns = read_wrdata(os.path.join(place["dir"], "levels.txt"), list(BIAS_LINES))
    return {line: float(columns[line][0]) for line in BIAS_LINES}


def open_loop_drift(place, name, setting, band, code, tail, levels, mode):
    """Drift of both lines, started at the given levels, with the ring
    running open-loop, pump idle and nothing holding them. tail's start
    kicks both lines, as it does in the loop deck, so the fit starts after
    DRIFT_FROM."""
    records = [("drift.txt", [f"v(xosc.{line})" for line in BIAS_LINES])]
    deck = ring_deck(place, setting, band, code, tail, step=mode.step, trtol=mode.trtol, stop=DRIFT_STOP,
                     extra=bias_start("xosc", levels), records=records)
    ngspice(deck, f"drift_{name}", place["dir"])
    columns = read_wrdata(os.path.join(place["dir"], "drift.txt"), list(BIAS_LINES))
    inside = columns["time"] >= DRIFT_FROM
    drifts = np.array([np.polyfit(columns["time"][inside], columns[line][inside], 1)[0] for line in BIAS_LINES])
    for line, drift in zip(BIAS_LINES, drifts):
        print(f"{line}_{name}_drift_mv_per_us = {drift * 1e-3:.4f}")
    return drifts


def settled_levels(place, setting, band, code, tail, mode):
    """Levels of pbias and nbias at which neither line drifts with the ring
    running open-loop, from free runs started LEVEL_STEP either side of the
    bias block's operating point. A source holding a line would be simpler,
    but it also takes away the ripple that the ring couples onto the line,
    and at ss its zero-current level lay 2.5 times further from the
    operating point than the zero-drift level. Each line hangs on its own
    diode through its own filter resistor, so both are stepped together and
    each line's drift is fitted against its own level."""
    start = operating_levels(place, setting, band, code, tail, mode)
    below = open_loop_drift(place, "below", setting, band, code, tail,
                            {line: start[line] - LEVEL_STEP for line in BIAS_LINES}, mode)
    above = open_loop_drift(place, "above", setting, band, code, tail,
                            {line: start[line] + LEVEL_STEP for line in BIAS_LINES}, mode)
    levels = {}
    for index, line in enumerate(BIAS_LINES):
        slope = (above[index] - below[index]) / (2 * LEVEL_STEP)
        if slope >= 0:
            raise BenchError(f"{line} does not drift back towards its settled level")
        levels[line] = start[line] - LEVEL_STEP - below[index] / slope
        print(f"{line}_operating_v = {start[line]:.6f}")
        print(f"{line}_settled_v = {levels[line]:.6f}")
        print(f"{line}_offset_mv = {(levels[line] - start[line]) * 1e3:.3f}")
        print(f"{line}_time_constant_us = {-1e6 / slope:.2f}")
    return start, levels


def replayed_gear(early, pull_in=HOLD_SCHEDULE["PULL_IN"]):
    """Gear of the schedule at the end of the record and the cycle at which
    the locked gear was reached, replayed from the per-cycle samples of
    early. The logic steps a gear at every GEAR_REVERSALS reversals after the
    pull-in, and the cosim wrapper does not bring the gear out."""
    index, count, reached = 0, 0, None
    for cycle in range(pull_in + 1, len(early)):
        if early[cycle] != early[cycle - 1]:
            count += 1
            if count == GEAR_REVERSALS and index < len(GEARS) - 1:
                index, count = index + 1, 0
                if index == len(GEARS) - 1:
                    reached = cycle
            count %= GEAR_REVERSALS
    return GEARS[index], reached


def line_edges(time, voltage, threshold):
    rises = rising_edges(time, voltage, threshold)
    falls = rising_edges(time, -np.asarray(voltage, dtype=float), -threshold)
    return rises, falls


def hold_loop(place, cycles, mode):
    started = time.time()
    _, setting, band, _, idle_code, _, tail_at = idle_line(place, mode)
    code = calibration_code(idle_code)
    tail = tail_at(code)
    print(f"preset_range = {setting}")
    print(f"preset_band = {band}")
    print(f"idle_code = {idle_code:.2f}")
    print(f"calibration_code = {code}")

    operating, levels = settled_levels(place, setting, band, code, tail, mode)
    open_loop_drift(place, "operating", setting, band, code, tail, operating, mode)
    open_loop_drift(place, "settled", setting, band, code, tail, levels, mode)
    starts = bias_start("xcore.xosc", levels)

    # the divided clock leads by LAG at the detector inputs
    vvp = compile_logic(place, setting, band, code, 0, **HOLD_SCHEDULE)
    open_div, ref_path = open_loop_edges(place, setting, band, code, tail, vvp, mode, starts)
    ref_delay = open_div + LAG - ref_path - SOURCE_EDGE / 2
    print(f"ref_path_ps = {ref_path * 1e12:.1f}")

    stop = ref_delay + cycles / REFERENCE_HZ
    records = [("hold.txt", ["v(logic_locked)", "v(pump_enable)"]
                + [f"v(xcore.xosc.{line})" for line in BIAS_LINES])]
    loop_cpu = child_seconds()
    ngspice(loop_deck(place, setting, band, code, tail, ref_delay, stop, vvp, mode, starts, records),
            "loop", place["dir"])
    loop_cpu = child_seconds() - loop_cpu

    period = 1 / REFERENCE_HZ
    threshold = place["vdd"] / 2
    columns = read_wrdata(os.path.join(place["dir"], "loop.txt"), LOOP_COLUMNS)
    lines = read_wrdata(os.path.join(place["dir"], "code.txt"), CONTROL_LINES)
    result = analyse(columns, period, threshold, lines)
    write_cycles(os.path.join(place["dir"], "cycles.csv"), result)
    spice.check_window(result["codes"], code, BenchError)
    if len(result["errors"]) < HOLD_TAIL:
        raise BenchError(f"{len(result['errors'])} cycles, fewer than the {HOLD_TAIL} that are judged")
    ref_edges = rising_edges(columns["time"], columns["ref"], threshold)
    div_edges = rising_edges(columns["time"], columns["div"], threshold)

    # locked against pump_enable
    held = read_wrdata(os.path.join(place["dir"], "hold.txt"), ["locked", "pump_enable"] + list(BIAS_LINES))
    moment = held["time"]
    if held["pump_enable"][0] > threshold:
        pump_on = float(moment[0])
    else:
        pump_rises = rising_edges(moment, held["pump_enable"], threshold)
        if len(pump_rises) == 0:
            raise BenchError("pump_enable never rose")
        pump_on = float(pump_rises[0])
    rises, falls = line_edges(moment, held["locked"], threshold)
    rises = rises[rises > pump_on]
    if len(rises):
        print(f"locked_first_us = {(rises[0] - pump_on) * 1e6:.3f}")
        drops = int(np.count_nonzero(falls > rises[0]))
    else:
        print("locked_first_us = miss")
        drops = 0
    print(f"locked_end = {int(held['locked'][-1] > threshold)}")
    print(f"locked_drops = {drops}")

    # last cycles
    errors = np.asarray(result["errors"][-HOLD_TAIL:], dtype=float)
    codes = np.asarray(result["codes"][-HOLD_TAIL:])
    slope = np.polyfit(np.arange(HOLD_TAIL), errors, 1)[0]
    print(f"lead_ps = {(ref_edges[0] - div_edges[0]) * 1e12:.1f}")
    print(f"first_error_ps = {result['errors'][0] * 1e12:.2f}")
    print(f"reversals_last128 = {reversals(result['early'][-HOLD_TAIL:])}")
    print(f"mean_error_last64_ps = {np.mean(result['errors'][-HOLD_MEAN:]) * 1e12:.3f}")
    print(f"error_drift_ps_per_48 = {slope * DRIFT_CYCLES * 1e12:.3f}")
    print(f"code_min_last128 = {codes.min()}")
    print(f"code_max_last128 = {codes.max()}")
    print(f"final_code = {result['codes'][-1]}")
    gear, reached = replayed_gear(result["early"])
    print(f"gear_replayed = {gear}")
    print(f"locked_gear_cycle = {reached if reached is not None else -1}")
    print_figures(result)

    # bias lines over the run
    late = moment >= moment[-1] - BIAS_WINDOW
    for line in BIAS_LINES:
        drift = np.polyfit(moment[late], held[line][late], 1)[0]
        print(f"{line}_start_v = {held[line][0]:.6f}")
        print(f"{line}_end_v = {held[line][-1]:.6f}")
        print(f"{line}_drift_mv_per_us = {drift * 1e-3:.4f}")
    print(f"loop_cpu_seconds = {loop_cpu:.0f}")
    print(f"cycle_cpu_seconds = {loop_cpu / cycles:.2f}")
    print(f"bench_seconds = {time.time() - started:.0f}")


def main():
    parser = argparse.ArgumentParser(description="Closed transistor loop at one corner")
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--mode", choices=sorted(MODES), default="normal",
                        help="halved: half the time step and truncation tolerance; "
                             "floor: pump idle and DAC frozen; "
                             "hold: calibration's code, gear schedule free and bias lines started settled")
    args = parser.parse_args()
    mode = MODES[args.mode]
    if mode.name == "hold":
        cycles = args.cycles or HOLD_CYCLES
        if cycles < HOLD_TAIL:
            raise BenchError(f"{cycles} cycles, fewer than the {HOLD_TAIL} that are judged")
        place = corner()
        spice.write_spiceinit(place["dir"])
        hold_loop(place, cycles, mode)
        return
    cycles = args.cycles or (LOOP_CYCLES if mode.closed else FLOOR_CYCLES)
    if cycles < (LOCK_WINDOW + STEP_CYCLES if mode.closed else FLOOR_CYCLES):
        raise BenchError(f"{cycles} cycles leave no room for the settling and the lock window")
    place = corner()
    spice.write_spiceinit(place["dir"])
    closed_loop(place, cycles, mode)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, SpurError, measure.MeasureError, model_loop.ModelError,
            rtl.LatencyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

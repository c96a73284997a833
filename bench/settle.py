#!/usr/bin/env python3
# ============================================================================
# settle.py    Gear schedule on a behavioural ring at one corner
# ============================================================================

import json
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.lock_report import CONTROL_LINES, dac_codes  # noqa: E402
from model.waveform import MeasurementError, phase_errors, read_wrdata, rising_edges, samples  # noqa: E402
from model import integral, loop as model_loop, measure, rtl, spice  # noqa: E402

REFERENCE_HZ   = 125e6
RATIO          = 8
TARGET_HZ      = RATIO * REFERENCE_HZ
LOCKED_GEAR    = measure.LOCKED_GEAR
GEARS          = list(model_loop.GEAR_SCHEDULE) + [LOCKED_GEAR]
MIDDLE_BAND    = measure.MIDDLE_BAND
MIDDLE_CODE    = 512
FIRST_RANGE    = 2
BAND_BITS      = 5
PRESET_OFFSET  = -8
LAG            = 1e-9

# The comparison reads each cycle's gear one cycle late, so the run goes on
# one cycle past the 64 that it needs after both lock and the locked gear.
AFTER_LOCK     = 65
MAX_CYCLES     = 640
SOURCE_EDGE    = 50e-12
FIRST_DIV_EDGE = 6e-9
PROBE_EDGE     = 10.5e-9
PROBE_STOP     = 12e-9
GATE_DELAY     = 2e-9

# The ring runs are 18 ns against the model bench's 30 ns, to fit the bench's
# time. Each starts tail from the band's earlier runs, which keeps the kick
# on pbias small.
RING_STEP      = 20e-12
RING_STOP      = 18e-9
RING_SETTLE    = 6e-9
TAIL_GUESS     = measure.TAIL_GUESS
LSB_GUESS      = 3.5e-4
FIT_BELOW      = 24
FIT_ABOVE      = 16
FIT_SPAN       = 64

LOOP_STEP      = 2e-12
LOOP_MAX_STEP  = 100e-12

# div_raw edges of about 40 ps from 10 to 90%, near the divider's own
SHARPNESS      = 70

BAND_LINES     = [f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1)]
LOGIC_LINES    = CONTROL_LINES + ["pump_enable", "locked", "gear3", "gear2", "gear1", "gear0", "done"]
HELD_LINES     = CONTROL_LINES + ["pump_enable"]
LOOP_VECTORS   = ["v(xcore.ref)", "v(div)", "v(early)", "v(tail)", "v(ref_source)", "v(xosc.dphase)"]
LOOP_COLUMNS   = ["ref", "div", "early", "tail", "source", "phase"]
STATE_LINES    = ["locked", "gear3", "gear2", "gear1", "gear0"]


class BenchError(Exception):
    pass


def ngspice(deck, name, directory):
    spice.run(deck, name, directory, BenchError)


def static_sources(levels):
    return "\n".join(f"V{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in levels.items())


def ratio_levels():
    ratio = RATIO - 6
    return {"ratio1": (ratio >> 1) & 1, "ratio0": ratio & 1}


def deck_head(place, title, core, netlist=None):
    return "\n".join([
        title,
        f".include {place['header']}",
        f".include {netlist or place['netlist']}",
        f".include {spice.stdcell_netlist()}",
        f".include {os.path.join(ROOT, core)}",
        "",
        "Vdd vdd 0 {vdd}",
        "Venable enable 0 {vdd}",
        "",
    ])


# ----------------------------------------------------------------------------
# Extracted ring runs
# ----------------------------------------------------------------------------

def ring_deck(place, setting, band, code, tail):
    """The extracted ring on the real bias and DAC with the pump idle, tail
    and the pump's dump node starting at the given level."""
    nodes = ["vdd", "0", "enable", "range1", "range0", "0", "vdd", "0", "vdd"] + BAND_LINES \
        + CONTROL_LINES + ["ratio1", "ratio0", "clk_out", "div_raw"]
    return "\n".join([
        deck_head(place, f"Ovesta ring at range {setting}, band {band} and code {code}",
                  os.path.join("spice", "pll_core.spice"), spice.lumped_netlist(place, code, error=BenchError)),
        static_sources(spice.range_levels(setting, BenchError)),
        static_sources(spice.band_levels(band, BenchError)),
        static_sources(spice.code_levels(code, BenchError)),
        static_sources(ratio_levels()),
        "xosc " + " ".join(nodes) + " pll_oscillator",
        "xdivbuf div div_raw vdd 0 sg13g2_buf_8",
        "Cload clk_out 0 200f",
        "* start in the differential mode, tail and dump at the running level",
        ".ic v(xosc.xring.ap)=0.6 v(xosc.xring.an)=0 v(xosc.xring.bp)=0 v(xosc.xring.bn)=0.6"
        " v(xosc.outp)=0.6 v(xosc.outn)=0",
        f".ic v(xosc.tail)={tail:.5f} v(xosc.dump)={tail:.5f}",
        ".option method=trap",
        ".control",
        "save v(clk_out) v(xosc.tail)",
        f"tran {RING_STEP:g} {RING_STOP:g} 0 {RING_STEP:g}",
        "wrdata ring.txt v(clk_out) v(xosc.tail)",
        ".endc",
        ".end",
        "",
    ])


class Ring:
    """Ring runs at one corner, each kept, so that no setting runs twice."""

    def __init__(self, place):
        self.place = place
        self.runs = {}

    def __call__(self, setting, band, code, tail=TAIL_GUESS):
        key = (setting, band, code)
        if key not in self.runs:
            name = f"ring_r{setting}_b{band}_c{code}"
            ngspice(ring_deck(self.place, setting, band, code, tail), name, self.place["dir"])
            columns = read_wrdata(os.path.join(self.place["dir"], "ring.txt"), ["clk", "tail"])
            edges = rising_edges(columns["time"], columns["clk"], self.place["vdd"] / 2)
            edges = edges[edges > RING_SETTLE]
            if len(edges) < 3:
                self.runs[key] = (0.0, tail)
            else:
                inside = (columns["time"] >= edges[0]) & (columns["time"] <= edges[-1])
                level = np.trapezoid(columns["tail"][inside], columns["time"][inside]) / (edges[-1] - edges[0])
                self.runs[key] = ((len(edges) - 1) / (edges[-1] - edges[0]), float(level))
            frequency, level = self.runs[key]
            print(f"ring range {setting} band {band} code {code}: {frequency / 1e6:.3f} MHz, "
                  f"tail {level:.4f} V", file=sys.stderr)
        return self.runs[key]

    def level(self, setting, band, code):
        """Tail level to start a run from, interpolated in code from the
        runs already made at that band."""
        known = sorted((key[2], value[1]) for key, value in self.runs.items()
                       if key[:2] == (setting, band) and value[0] > 0)
        if not known:
            return TAIL_GUESS
        codes, levels = zip(*known)
        if len(codes) == 1:
            return levels[0]
        return float(np.polyval(np.polyfit(codes, levels, 1), code))


def choose_range(ring):
    """The range whose middle band at mid-code is nearest the target, found
    by walking from the typical range towards the target."""
    setting = FIRST_RANGE
    frequency, _ = ring(setting, MIDDLE_BAND, MIDDLE_CODE)
    direction = 1 if frequency < TARGET_HZ else -1
    while 0 <= setting + direction <= 3:
        following, _ = ring(setting + direction, MIDDLE_BAND, MIDDLE_CODE)
        if (following - TARGET_HZ) * direction >= 0:
            if abs(following - TARGET_HZ) < abs(frequency - TARGET_HZ):
                setting += direction
            break
        setting, frequency = setting + direction, following
    if ring(setting, MIDDLE_BAND, MIDDLE_CODE)[0] == 0:
        raise BenchError(f"every range runs the ring too slowly to measure at band {MIDDLE_BAND}")
    return setting


def choose_band(ring, setting):
    """The band nearest the target at mid-code. The period is nearly linear
    in the band, so a second band predicts it, and the predicted band is
    compared with its neighbour on the far side of the target."""
    middle, _ = ring(setting, MIDDLE_BAND, MIDDLE_CODE)
    other_band = MIDDLE_BAND // 2 if middle < TARGET_HZ else MIDDLE_BAND + MIDDLE_BAND // 2
    other, _ = ring(setting, other_band, MIDDLE_CODE, ring.level(setting, MIDDLE_BAND, MIDDLE_CODE))
    if other == 0:
        raise BenchError(f"band {other_band} runs too slowly to measure")
    slope = (1 / other - 1 / middle) / (other_band - MIDDLE_BAND)
    predicted = MIDDLE_BAND + (1 / TARGET_HZ - 1 / middle) / slope
    band = int(np.clip(round(predicted), 0, 2 ** BAND_BITS - 1))
    start = ring.level(setting, MIDDLE_BAND, MIDDLE_CODE)
    frequency, _ = ring(setting, band, MIDDLE_CODE, start)
    neighbour = band + 1 if frequency >= TARGET_HZ else band - 1
    if 0 <= neighbour < 2 ** BAND_BITS:
        other, _ = ring(setting, neighbour, MIDDLE_CODE, start)
        if other > 0 and abs(other - TARGET_HZ) < abs(frequency - TARGET_HZ):
            band = neighbour
    return band


def fit_runs(ring, setting, band):
    """Runs about the lock code at the chosen band: a first guess from the
    mid-code run, a secant through it, then runs below and above the secant's
    code that span the settling run's start."""
    middle, _ = ring(setting, band, MIDDLE_CODE)

    # LSB_GUESS, the DAC's step as a fraction of the frequency, only places
    # the first run
    first = int(np.clip(round(MIDDLE_CODE + (TARGET_HZ / middle - 1) / LSB_GUESS), FIT_BELOW, 1023 - FIT_ABOVE))
    if first != MIDDLE_CODE:
        frequency, _ = ring(setting, band, first, ring.level(setting, band, first))
        secant = first + (TARGET_HZ - frequency) * (first - MIDDLE_CODE) / (frequency - middle)
    else:
        secant = first
    guess = int(np.clip(round(secant), FIT_BELOW, 1023 - FIT_ABOVE))
    for code in (guess - FIT_BELOW, guess + FIT_ABOVE):
        ring(setting, band, code, ring.level(setting, band, code))
    runs = {key[2]: value for key, value in ring.runs.items() if key[:2] == (setting, band)}
    return {code: run for code, run in runs.items() if abs(code - guess) <= FIT_SPAN}


def lock_code(runs):
    """Code at the target frequency, from a fit of frequency against code
    through the runs about it."""
    codes = np.array(sorted(runs), dtype=float)
    frequencies = np.array([runs[code][0] for code in sorted(runs)])
    if not frequencies.min() <= TARGET_HZ <= frequencies.max():
        raise BenchError(f"the runs at codes {codes.astype(int).tolist()} "
                         f"({frequencies.min() / 1e6:.2f} to {frequencies.max() / 1e6:.2f} MHz) "
                         f"do not bracket {TARGET_HZ / 1e6:.0f} MHz")
    curve = integral.fit_curve(codes, frequencies, float(np.median(codes)), "frequency against code")
    grid = np.linspace(codes.min(), codes.max(), 4001)
    return float(np.interp(TARGET_HZ, curve(grid), grid))


# ----------------------------------------------------------------------------
# Loop parameters at the lock point
# ----------------------------------------------------------------------------

def ring_model(place, setting, runs, code):
    """The behavioural ring fitted to the runs, and what the loop parameters
    take from it at the lock code: the ring's gain, the tail currents with
    the pump's halves on the same tail, the DAC's step in A and Hz, and the
    lock tail voltage."""
    codes = sorted(runs)
    cases = {f"c{index}": (value, "idle", runs[value][1]) for index, value in enumerate(codes)}
    tail = float(np.interp(code, codes, [runs[value][1] for value in codes]))
    nearest = int(round(code))
    cases.update({"lock": (nearest, "idle", tail), "up": (nearest, "up", tail), "dn": (nearest, "dn", tail)})
    currents = measure.ngspice(measure.current_deck(place, setting, cases), "currents", place["dir"],
                               list(cases))
    fit = integral.RingFit([runs[value][1] for value in codes],
                           [currents[f"c{index}"] for index in range(len(codes))],
                           [runs[value][0] for value in codes],
                           middle=tail)
    kvco = integral.tuning_slope(fit, tail)
    measure.pump_currents(currents)
    frequencies = [runs[value][0] for value in codes]
    slope_hz = np.polyfit(codes, frequencies, min(2, len(codes) - 1))
    lsb_hz = float(np.polyval(np.polyder(slope_hz), code))
    slope_a = np.polyfit(codes, [currents[f"c{index}"] for index in range(len(codes))], 1)[0]
    return fit, {"kvco": kvco, "currents": currents, "dac_lsb_a": float(slope_a), "dac_lsb_hz": lsb_hz}, tail


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def compile_logic(place, setting, band, code):
    vvp = os.path.join(place["dir"], "settle_cosim.vvp")
    parameters = {"PRESET_RANGE": setting, "PRESET_BAND": band, "PRESET_CODE": code,
                  "LOCKED_GEAR": LOCKED_GEAR, "RATIO": RATIO, "AFTER_LOCK": AFTER_LOCK}
    command = ["iverilog", "-g2012", "-s", "settle_cosim", "-o", vvp]
    for name, value in parameters.items():
        command += ["-P", f"settle_cosim.{name}={value}"]
    command += [os.path.join(ROOT, "bench", "settle_cosim.sv"),
                os.path.join(ROOT, "bench", "cosim", "pll_control_cosim.sv")]
    command += [os.path.join(ROOT, "rtl", name)
                for name in ("pll_control.sv", "divided_count.sv", "integral_path.sv")]
    # Icarus warns at length about constant selects in always blocks, so its
    # output is shown only when the build fails.
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"pll_control's RTL did not compile: {build.stderr.strip()[-600:]}")
    return vvp


def logic_lines(code, vvp, gate_at):
    """pll_control in d_cosim, clocked by the reference, counting div, with
    its DAC lines and pump_enable held at the preset by latches until the
    logic has reported it, as in the loop bench.

    early reaches the logic through an AND gate that opens after the first
    reference edge, so the gear schedule's first comparison sees a late
    decision before the run and not the sampler's arbitrary starting state.
    """
    levels = {**spice.code_levels(code, BenchError), "pump_enable": 1}
    raw = " ".join(f"r{name}" for name in LOGIC_LINES)
    lines = [
        ".model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        ".model toline dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        f".model control d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=20p",
        ".model gate d_and(rise_delay=1p fall_delay=1p)",
        ".model hold0 d_dlatch(ic=0 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
        " rise_delay=1p fall_delay=1p)",
        ".model hold1 d_dlatch(ic=1 data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
        " rise_delay=1p fall_delay=1p)",
        "Vhold hold 0 pwl(0 0 40p 0 50p {vdd})",
        f"Vgate gate 0 pwl(0 0 {gate_at:.6e} 0 {gate_at + 50e-12:.6e} {{vdd}})",
        "Alogic_in [ref_in early div hold gate] [dclock dearly_raw ddiv dhold dgate] tobit",
        "Aearly [dearly_raw dgate] dearly gate",
        f"Alogic [dclock dearly ddiv] [{raw}] control",
    ]
    lines += [f"Ahold_{name} r{name} dhold null null d{name} null hold{levels[name]}" for name in HELD_LINES]
    digital = [f"d{name}" if name in HELD_LINES else f"r{name}" for name in LOGIC_LINES]
    lines.append(f"Alines [{' '.join(digital)}] [{' '.join(LOGIC_LINES)}] toline")
    return "\n".join(lines)


def oscillator_line(fit, first_edge, tail):
    """The behavioural oscillator, its phase set so that div_raw first rises
    at first_edge had it run at its starting frequency."""
    parameters = fit.deck_parameters()
    start = float(fit.frequency(tail))
    phase = -first_edge * (start - TARGET_HZ) / RATIO
    parameters.update({"fref": REFERENCE_HZ, "ratio": RATIO, "high": (RATIO // 2) / RATIO,
                       "sharp": SHARPNESS, "vdd": "{vdd}"})
    values = " ".join(f"{name}={value:.9e}" if isinstance(value, float) else f"{name}={value}"
                      for name, value in parameters.items())
    # the divided phase is counted from time x fref, so a rising edge at
    # first_edge needs the departure to make up the fraction first_edge x fref
    phase += -first_edge * REFERENCE_HZ % 1
    return f"xosc 0 tail div_raw settle_oscillator {values}", phase


def settle_deck(place, setting, code, fit, tail, ref_delay, stop, vvp, probe=False):
    period = 1 / REFERENCE_HZ
    nodes = ["vdd", "0", "ref_in", "enable", "pump_enable", "range1", "range0"] + CONTROL_LINES \
        + ["early", "tail", "div_raw", "div"]
    oscillator, phase = oscillator_line(fit, FIRST_DIV_EDGE, tail)
    if probe:
        reference = f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} {SOURCE_EDGE:g} {SOURCE_EDGE:g} 1n 1)"
    else:
        reference = (f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} {SOURCE_EDGE:g} {SOURCE_EDGE:g}"
                     f" {period / 2 - SOURCE_EDGE:.6e} {period:.6e})")
    state = " ".join(f"v({name})" for name in STATE_LINES)
    analog = " ".join(CONTROL_LINES)
    return "\n".join([
        deck_head(place, f"Ovesta settling run at range {setting} and preset code {code}",
                  os.path.join("bench", "settle_core.spice"),
                  spice.lumped_netlist(place, code, spice.free_segments(code), BenchError)),
        static_sources(spice.range_levels(setting, BenchError)),
        "* reference through a 100 Ohm source with 50 ps edges",
        reference,
        "Rref ref_source ref_in 100",
        "",
        "xcore " + " ".join(nodes) + " settle_core",
        oscillator,
        "",
        logic_lines(code, vvp, ref_delay + GATE_DELAY),
        "",
        f".ic v(xosc.dphase)={phase:.9f}",
        f".ic v(xcore.dump)={tail:.5f}",
        ".ic v(xcore.xpfd.br)={vdd} v(xcore.xpfd.bd)={vdd}",
        ".option method=trap",
        ".control",
        f"save {' '.join(LOOP_VECTORS)} {state} v(done) {analog}",
        "stop when v(done) > 0.5",
        # d_cosim holds trtol at 1. A 100 ps maximum step kept the divided
        # phase within 2 ps of a 20 ps run over 10 cycles with 60% fewer
        # points, while trtol at 7 let it drift by 30 ps.
        f"tran {LOOP_STEP:g} {stop:.6e} 0 {LOOP_MAX_STEP:g}",
        f"wrdata loop.txt {' '.join(LOOP_VECTORS)}",
        f"wrdata state.txt {state}",
        f"wrdata code.txt {analog}",
        ".endc",
        ".end",
        "",
    ])


def probe_edges(place, setting, code, fit, tail, vvp):
    """First divided edge at the detectors with the loop open, and the delay
    of the reference path from its source to the detectors. One reference
    edge comes well after the divided edge, so the pump has not yet acted."""
    ngspice(settle_deck(place, setting, code, fit, tail, PROBE_EDGE, PROBE_STOP, vvp, probe=True),
            "probe", place["dir"])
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


def cycle_records(place, period):
    """Per-cycle phase error, early, DAC code, locked and gear, each read
    half a period after its reference edge."""
    threshold = place["vdd"] / 2
    columns = read_wrdata(os.path.join(place["dir"], "loop.txt"), LOOP_COLUMNS)
    state = read_wrdata(os.path.join(place["dir"], "state.txt"), STATE_LINES)
    lines = read_wrdata(os.path.join(place["dir"], "code.txt"), CONTROL_LINES)
    ref = rising_edges(columns["time"], columns["ref"], threshold)
    div = rising_edges(columns["time"], columns["div"], threshold)
    times, errors = phase_errors(ref, div, period)
    keep = times + period / 2 <= columns["time"][-1]
    times, errors = times[keep], errors[keep]
    instants = times + period / 2
    gear = sum(samples(state["time"], state[f"gear{bit}"], instants, threshold) << bit for bit in range(4))
    return {
        "times": times,
        "errors": errors,
        "early": samples(columns["time"], columns["early"], instants, threshold),
        "codes": dac_codes(lines, instants, threshold),
        "locked": samples(state["time"], state["locked"], instants, threshold),
        "gear_lines": gear,
    }


def settling_run(place):
    started = time.time()

    # preset and the fitted ring
    ring = Ring(place)
    setting = choose_range(ring)
    band = choose_band(ring, setting)
    runs = fit_runs(ring, setting, band)
    lock = lock_code(runs)
    fit, gains, tail = ring_model(place, setting, runs, lock)
    code = int(round(lock)) + PRESET_OFFSET
    start_tail = float(np.interp(code, sorted(runs), [runs[value][1] for value in sorted(runs)]))

    # model parameters not in the fit
    widths = measure.ngspice(measure.pfd_deck(place, setting, tail), "pfd", place["dir"],
                             ["up_width_s", "dn_width_s"])
    rows = measure.charge_runs(place, setting, tail)
    pull = measure.small_error_pull(rows, *measure.pump_currents(gains["currents"]))
    gap, _ = measure.detector_gap(place)
    params = measure.build_parameters(gains["kvco"], gains["currents"], TARGET_HZ, gains["dac_lsb_a"],
                                      gains["dac_lsb_hz"], rtl.integral_latency(place["dir"]), widths,
                                      pull, gap)
    model_loop.check_parameters(params)
    measured = time.time()

    # settling run from the preset, 1 ns late at the detectors
    vvp = compile_logic(place, setting, band, code)
    open_div, ref_path = probe_edges(place, setting, code, fit, start_tail, vvp)
    ref_delay = open_div - LAG - ref_path - SOURCE_EDGE / 2
    if ref_delay < 1e-9:
        raise BenchError(f"first divided edge at {open_div * 1e9:.2f} ns leaves no room for the lag")

    period = 1 / REFERENCE_HZ
    stop = ref_delay + MAX_CYCLES * period
    ngspice(settle_deck(place, setting, code, fit, start_tail, ref_delay, stop, vvp), "settle", place["dir"])
    record = cycle_records(place, period)
    spice.check_window(record["codes"], code, BenchError)
    ran = time.time()

    # lock and gear schedule
    locked = np.nonzero(record["locked"] == 1)[0]
    geared = np.nonzero(record["gear_lines"] == LOCKED_GEAR)[0]
    print(f"settle_range = {setting}")
    print(f"settle_band = {band}")
    print(f"fit_lock_code = {lock:.2f}")
    print(f"preset_code = {code}")
    print(f"ring_runs = {len(ring.runs)}")
    print(f"kvco_mhz_per_ua = {params['kvco_hz_per_a'] * 1e-12:.4f}")
    print(f"beta_up = {params['beta_up']:.4f}")
    print(f"beta_dn = {params['beta_dn']:.4f}")
    print(f"beta_up_near = {params['beta_up_near']:.4f}")
    print(f"beta_dn_near = {params['beta_dn_near']:.4f}")
    print(f"excess_up_ps = {params['excess_up_s'] * 1e12:.2f}")
    print(f"excess_dn_ps = {params['excess_dn_s'] * 1e12:.2f}")
    print(f"charge_zero_ps = {pull['zero_s'] * 1e12:.2f}")
    print(f"dac_lsb_khz = {params['dac_lsb_hz'] * 1e-3:.2f}")
    print(f"ring_tail_ff = {fit.capacitance() * 1e15:.1f}")
    print(f"sampler_gap_ps = {gap * 1e12:.2f}")
    print(f"reset_delay_ps = {params['reset_delay_s'] * 1e12:.1f}")
    print(f"lag_ps = {(open_div - record['times'][0]) * 1e12:.1f}")
    print(f"first_error_ps = {record['errors'][0] * 1e12:.1f}")
    print(f"cycles = {len(record['codes'])}")
    if len(locked) == 0 or np.any(record["locked"][locked[0]:] == 0) or len(geared) == 0:
        print("locked = 0")
    if len(geared) == 0:
        raise BenchError(f"the gear schedule never reached gear {LOCKED_GEAR} within {MAX_CYCLES} cycles")
    print(f"locked_gear_cycle = {geared[0]}")
    if len(locked) == 0:
        raise BenchError(f"locked never rose within {MAX_CYCLES} cycles")
    print(f"locked_cycle = {locked[0]}")
    if np.any(record["locked"][locked[0]:] == 0):
        raise BenchError(f"locked fell again after cycle {locked[0]}")
    print("locked = 1")

    # integral agreement; the update shown at cycle c used the gear read half
    # a cycle before edge c
    gears = np.concatenate([[GEARS[0]], record["gear_lines"][:-1]])
    measured_run = {"codes": record["codes"], "early": record["early"], "gears": gears}
    result = integral.compare(params, measured_run, code, lock, record["errors"][0], GEARS)
    print(f"latency_cycles = {result['latency_cycles']}")
    print(f"model_latency_cycles = {params['latency_cycles']}")
    for gear, slope in result["slopes"].items():
        print(f"slope_gear{gear}_lsb = {slope:.4f}")
        if slope > 0:
            print(f"slope_gear{gear}_k = {-np.log2(slope):.2f}")
    print(f"settle_cycles = {result['settle_cycles']}")
    print(f"final_code = {result['final_code']:.2f}")
    print(f"model_lock_code = {result['model_lock_code']:.2f}")
    print(f"integral_agreement_pct = {result['agreement_pct']:.2f}")

    # the same comparison with the pump at its DC current at every error
    direct = dict(params, beta_up_near=params["beta_up"], beta_dn_near=params["beta_dn"],
                  excess_up_s=0.0, excess_dn_s=0.0)
    direct_result = integral.compare(direct, measured_run, code, lock, record["errors"][0], GEARS)
    print(f"integral_agreement_dc_pull_pct = {direct_result['agreement_pct']:.2f}")

    write_trajectories(os.path.join(place["dir"], "trajectory.csv"), record, gears, result["model_codes"])
    with open(os.path.join(place["dir"], "parameters.json"), "w") as handle:
        json.dump({"params": {key: float(value) for key, value in params.items()},
                   "start_code": code, "lock_code": lock, "first_error_s": float(record["errors"][0])},
                  handle, indent=1)
    print(f"measure_seconds = {measured - started:.0f}")
    print(f"loop_seconds = {ran - measured:.0f}")
    print(f"bench_seconds = {time.time() - started:.0f}")


def write_trajectories(path, record, gears, model_codes):
    with open(path, "w") as handle:
        handle.write("ref_edge_s,phase_error_s,early,code,gear,locked,model_code\n")
        for index in range(len(record["codes"])):
            handle.write(f"{record['times'][index]:.6e},{record['errors'][index]:.6e},"
                         f"{record['early'][index]},{record['codes'][index]},{gears[index]},"
                         f"{record['locked'][index]},{model_codes[index]}\n")


def main():
    place = spice.corner(BenchError)
    spice.write_spiceinit(place["dir"])
    if sys.argv[1:]:
        raise BenchError(f"unknown arguments: {' '.join(sys.argv[1:])}")
    settling_run(place)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, integral.IntegralError, measure.MeasureError,
            model_loop.ModelError, rtl.LatencyError, OSError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)

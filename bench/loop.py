#!/usr/bin/env python3
# ============================================================================
# loop.py    Ring preset and closed transistor loop at one corner
# ============================================================================

import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lock_report import CONTROL_LINES, analyse, print_figures, write_cycles  # noqa: E402
from netlist import device_count  # noqa: E402
from waveform import (MeasurementError, average_power, frequency, read_wrdata,  # noqa: E402
                      rising_edges)
from model import loop as model_loop, measure, rtl, spice  # noqa: E402
from model.spur import SpurError, dsm_fraction, spur_dbc, tone_level  # noqa: E402

REFERENCE_HZ  = 125e6
RATIO         = 8
GAIN_K        = 5
LAG           = 1e-9
LOOP_CYCLES   = 128
STEP          = 20e-12
BAND_BITS     = 5
RING_STOP     = 30e-9
RING_SETTLE   = 12e-9
PRESET_STOP   = 40e-9
PRESET_SETTLE = 20e-9
FIRST_EDGE_BY = 12e-9
PROBE_EDGE    = 10.5e-9
SOURCE_EDGE   = 50e-12
LOCK_WINDOW   = 32
STEP_CYCLES   = 64
FLOOR_CYCLES  = 32

BAND_LINES    = [f"band{bit}" for bit in range(BAND_BITS - 1, -1, -1)]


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


def deck_head(place, title):
    return "\n".join([
        title,
        f".include {place['header']}",
        f".include {place['netlist']}",
        f".include {spice.stdcell_netlist()}",
        f".include {os.path.join(ROOT, 'spice', 'pll_core.spice')}",
        "",
        "Vdd vdd 0 {vdd}",
        "Venable enable 0 {vdd}",
        "",
    ])


def ring_deck(place, setting, band, code, tail, detectors=False, step=STEP, stop=RING_STOP):
    """The oscillator at a fixed band and code, with tail and the pump's dump
    node starting at the given running level. With detectors, the PFD is fed
    div on both inputs and drives the pump, so the pump sees the reset pulse
    of every cycle as it does in lock."""
    pump = ["up", "upb", "dn", "dnb"] if detectors else ["0", "vdd", "0", "vdd"]
    nodes = ["vdd", "0", "enable", "range1", "range0"] + pump + BAND_LINES + CONTROL_LINES \
        + ["ratio1", "ratio0", "clk_out", "div_raw"]
    lines = [
        deck_head(place, f"Ovesta ring at range {setting}, band {band} and code {code}"),
        static_sources(range_levels(setting)),
        static_sources(band_levels(band)),
        static_sources(control_levels(code)),
        static_sources(ratio_levels()),
        "xosc " + " ".join(nodes) + " pll_oscillator",
        "xdivbuf div div_raw vdd 0 sg13g2_buf_2",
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
        ".option method=trap",
        ".control",
        "save v(clk_out) v(xosc.tail)",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "wrdata ring.txt v(clk_out) v(xosc.tail)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def loop_deck(place, setting, band, code, tail, ref_delay, stop, vvp):
    """The whole core on transistors with pll_control in d_cosim."""
    period = 1 / REFERENCE_HZ
    nodes = ["vdd", "0", "ref_in", "enable", "pump_enable", "range1", "range0"] + BAND_LINES \
        + CONTROL_LINES + ["ratio1", "ratio0", "clk_out", "early"]
    analog = " ".join(CONTROL_LINES)
    return "\n".join([
        deck_head(place, f"Ovesta closed loop at range {setting}, band {band} and preset code {code}"),
        static_sources(ratio_levels()),
        "* reference through a 100 Ohm source with 50 ps edges",
        f"Vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} {SOURCE_EDGE:g} {SOURCE_EDGE:g}"
        f" {period / 2 - SOURCE_EDGE:.6e} {period:.6e})",
        "Rref ref_source ref_in 100",
        "",
        "xcore " + " ".join(nodes) + " pll_core",
        "Cload clk_out 0 200f",
        "",
        logic_lines(setting, band, code, vvp),
        "",
        ring_kick("xcore.xosc"),
        tail_start("xcore.xosc", tail),
        divider_start("xcore.xosc.xdivider", "xcore.div_raw"),
        pfd_start("xcore.xpfd"),
        ".option method=trap",
        ".control",
        f"save {' '.join(LOOP_VECTORS)} " + analog,
        f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
        f"wrdata loop.txt {' '.join(LOOP_VECTORS)}",
        "wrdata code.txt " + analog,
        ".endc",
        ".end",
        "",
    ])


LOOP_VECTORS = ["v(xcore.ref)", "v(xcore.div)", "i(vdd)", "v(xcore.xosc.tail)", "v(early)",
                "v(clk_out)", "v(ref_source)"]
LOOP_COLUMNS = ["ref", "div", "idd", "tail", "early", "clk", "source"]


LOGIC_LINES = CONTROL_LINES + ["pump_enable"] + BAND_LINES + ["range1", "range0", "logic_locked"]


def logic_lines(setting, band, code, vvp):
    """pll_control in d_cosim, clocked by the reference, with its lines
    through the bridges into the core. div is tied low, which only keeps the
    logic's own locked output low.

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
        "Alogic_in [ref_in early hold] [dclock dearly dhold] tobit",
        "Adiv_low ddiv dzero",
        ".model dzero d_pulldown(load=1p)",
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
    return f".ic v({path}.tail)={tail:.5f} v({path}.xpump.dump)={tail:.5f}"


def pfd_start(path):
    """Both PFD flip-flops clear. Their internal nodes hold a level on their own
    capacitance, so the operating point could leave one set and turn a 1 ns
    lag into a 7 ns lead."""
    return f".ic v({path}.br)={{vdd}} v({path}.bd)={{vdd}}"


DIVIDER_HIGH = ("count_a", "a_stage1", "b_stage2", "toggle_stage2")
DIVIDER_LOW  = ("count_b", "count_a_n", "toggle", "a_stage2", "b_stage1", "toggle_stage1")


def divider_start(path, output):
    """The divider's state just after div rises, so that its first rising
    edge comes N clock cycles into the run."""
    levels = [f"v({path}.{node})={{vdd}}" for node in DIVIDER_HIGH]
    levels += [f"v({path}.{node})=0" for node in DIVIDER_LOW]
    levels.append(f"v({output})={{vdd}}")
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


def preset(place):
    """Range, band and a first code from the model's block measurements, then
    the code of lock from two longer ring runs at that code, one with the pump
    idle and one with the PFD resetting every cycle.

    The model's code comes from a quadratic through codes 256, 512 and 768,
    which misses the ring by several LSB with the wider DAC, so the preset
    takes the detector run's own frequency and the measured LSB instead.
    """
    latency = rtl.integral_latency(place["dir"])
    params, measured = measure.loop_parameters(place, latency)
    if measured["range"] < 0:
        raise BenchError("the bias has no range input")
    setting = measured["range"]
    band = measured["band"]
    code = int(round(measured["lock_code"]))
    tail = measured["tail_v"]
    target = params["f_out_hz"]
    lsb_hz = params["dac_lsb_hz"]
    idle_hz, _ = ring_frequency(place, "preset_idle",
                                ring_deck(place, setting, band, code, tail, stop=PRESET_STOP),
                                settle=PRESET_SETTLE)
    detector_hz, tail = ring_frequency(place, "preset_detectors",
                                       ring_deck(place, setting, band, code, tail, detectors=True,
                                                 stop=PRESET_STOP),
                                       settle=PRESET_SETTLE)
    _, shift = reset_corrected_code(measured["lock_code"], idle_hz, detector_hz, lsb_hz)
    lock_code = settled_code(code, detector_hz, target, lsb_hz)
    print(f"preset_range = {setting}")
    print(f"preset_band = {band}")
    print(f"interpolated_code = {measured['lock_code']:.2f}")
    print(f"idle_code = {settled_code(code, idle_hz, target, lsb_hz):.2f}")
    print(f"reset_shift_codes = {shift:.2f}")
    print(f"settled_code = {lock_code:.2f}")
    print(f"preset_code = {int(round(lock_code))}")
    print(f"dac_lsb_mhz = {lsb_hz / 1e6:.4f}")
    print(f"ring_runs = {measured['ring_runs'] + 2}")
    print(f"preset_tail_v = {tail:.4f}")
    return params, setting, band, lock_code, tail


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def compile_logic(place, setting, band, code):
    vvp = os.path.join(place["dir"], "pll_control_cosim.vvp")
    parameters = {"PRESET_RANGE": setting, "PRESET_BAND": band, "PRESET_CODE": code,
                  "GEAR_K": GAIN_K, "RATIO": RATIO}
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


def open_loop_edges(place, setting, band, code, tail, vvp):
    """First rising edge of div with the loop still open, and the delay of
    the reference path from the source to the detectors.

    A single probe edge of the reference comes after the divided edge, so
    the pump has not yet acted on the ring when div rises.
    """
    ngspice(loop_deck(place, setting, band, code, tail, PROBE_EDGE, FIRST_EDGE_BY, vvp), "first_edge",
            place["dir"])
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


def spur_floor(place):
    """Spur measurement of a free-running ring at the loop's step, which shows
    the floor set by the simulation alone."""
    started = time.time()
    target = RATIO * REFERENCE_HZ
    ring = measure.Ring(place)
    setting = measure.choose_range(ring, target)
    band = measure.MIDDLE_BAND
    frequency_hz, tail, _ = ring(band, 512, setting)
    stop = RING_SETTLE + (FLOOR_CYCLES * RATIO + 4) / frequency_hz
    ngspice(ring_deck(place, setting, band, 512, tail, stop=stop), "floor", place["dir"])
    columns = read_wrdata(os.path.join(place["dir"], "ring.txt"), ["clk", "tail"])
    edges = rising_edges(columns["time"], columns["clk"], place["vdd"] / 2)
    level, harmonic = spur_dbc(edges[edges > RING_SETTLE], RATIO, FLOOR_CYCLES)
    print(f"floor_range = {setting}")
    print(f"floor_band = {band}")
    print(f"floor_frequency_mhz = {frequency_hz / 1e6:.3f}")
    print(f"spur_floor_dbc = {level:.2f}")
    print(f"spur_floor_harmonic = {harmonic}")
    print(f"bench_seconds = {time.time() - started:.0f}")


def step_mismatch(params, errors, start_code_fraction):
    """100 times the rms difference of model and transistor phase errors over
    the cycles after the step, over the rms of the transistor response."""
    if len(errors) < STEP_CYCLES:
        raise BenchError(f"{len(errors)} cycles, fewer than the {STEP_CYCLES} of the step response")
    measured = np.asarray(errors[:STEP_CYCLES], dtype=float)
    model = model_loop.step_response(params, measured[0], STEP_CYCLES, gear_k=GAIN_K,
                                     start_code_fraction=start_code_fraction)
    return 100 * np.sqrt(np.mean((model - measured) ** 2)) / np.sqrt(np.mean(measured ** 2))


def closed_loop(place):
    started = time.time()
    params, setting, band, lock_code, tail = preset(place)
    code = int(round(lock_code))
    preset_seconds = time.time() - started

    vvp = compile_logic(place, setting, band, code)
    open_div, ref_path = open_loop_edges(place, setting, band, code, tail, vvp)
    ref_delay = open_div - LAG - ref_path - SOURCE_EDGE / 2
    if ref_delay < 1e-9:
        raise BenchError(f"first divided edge at {open_div * 1e9:.2f} ns leaves no room for the lag")
    print(f"ref_path_ps = {ref_path * 1e12:.1f}")

    stop = ref_delay + LOOP_CYCLES / REFERENCE_HZ
    loop_started = time.time()
    ngspice(loop_deck(place, setting, band, code, tail, ref_delay, stop, vvp), "loop", place["dir"])
    loop_seconds = time.time() - loop_started

    period = 1 / REFERENCE_HZ
    threshold = place["vdd"] / 2
    columns = read_wrdata(os.path.join(place["dir"], "loop.txt"), LOOP_COLUMNS)
    lines = read_wrdata(os.path.join(place["dir"], "code.txt"), CONTROL_LINES)
    result = analyse(columns, period, threshold, lines)
    write_cycles(os.path.join(place["dir"], "cycles.csv"), result)
    window_start = result["times"][-LOCK_WINDOW]
    power = average_power(columns["time"], columns["idd"], place["vdd"], window_start, columns["time"][-1])

    clock = rising_edges(columns["time"], columns["clk"], threshold)
    record = clock[-(LOCK_WINDOW * RATIO + 1):]
    if len(record) and record[0] < window_start - 2 / (RATIO * REFERENCE_HZ):
        raise BenchError("the spur record reaches back before the lock window")
    spur, harmonic = spur_dbc(record, RATIO, LOCK_WINDOW)
    fraction = dsm_fraction(result["codes"][-LOCK_WINDOW:])
    half_tone = tone_level(record, RATIO, 0.5, LOCK_WINDOW)
    fraction_tone = tone_level(record, RATIO, fraction, LOCK_WINDOW, search=1)
    mismatch = step_mismatch(params, result["errors"], code - lock_code)

    ref_edges = rising_edges(columns["time"], columns["ref"], threshold)
    print_figures(result)
    print(f"lag_ps = {(open_div - ref_edges[0]) * 1e12:.1f}")
    print(f"first_error_ps = {result['errors'][0] * 1e12:.1f}")
    print(f"final_code = {result['codes'][-1]}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"tone_half_ref_dbc = {half_tone:.2f}")
    print(f"dsm_fraction = {fraction:.4f}")
    print(f"tone_fraction_dbc = {fraction_tone:.2f}")
    print(f"step_mismatch_pct = {mismatch:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"devices = {count_devices(place)}")
    print(f"preset_seconds = {preset_seconds:.0f}")
    print(f"loop_seconds = {loop_seconds:.0f}")
    print(f"bench_seconds = {time.time() - started:.0f}")


def main():
    place = corner()
    spice.write_spiceinit(place["dir"])
    if sys.argv[1:] == ["--floor"]:
        spur_floor(place)
    elif sys.argv[1:]:
        raise BenchError(f"unknown arguments: {' '.join(sys.argv[1:])}")
    else:
        closed_loop(place)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, SpurError, measure.MeasureError, model_loop.ModelError,
            rtl.LatencyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

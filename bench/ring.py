#!/usr/bin/env python3
# ============================================================================
# ring.py    Frequency plan of the ring on the real bias and DAC
# ============================================================================

import argparse
import os
import re
import sys
import time

import numpy as np

import ring_plan as plan
from netlist import device_count
from waveform import MeasurementError, read_wrdata, rising_edges

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import spice  # noqa: E402

# 20 ps rather than 50 points a cycle keeps the bench to its time. Against a
# 10 ps step it read 0.15% low at 1360 MHz and 0.03% low at 620 MHz (tt).
STEP      = 20e-12
STOP_FAST = 11e-9
STOP_SLOW = 14e-9
SETTLE    = 3e-9
TAIL_FROM = 0.70
OUTER     = (0, plan.MIDDLE_BAND, plan.BANDS - 1)

BAND_LINES    = [f"band{bit}" for bit in range(4, -1, -1)]
CONTROL_LINES = [f"msb{bit}" for bit in range(14, -1, -1)] + [f"lsb{bit}" for bit in range(5, -1, -1)]
CELLS         = ("bias", "current_dac", "ring", "output_buffer", "divider")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner and simulator
# ----------------------------------------------------------------------------

def corner():
    return spice.corner(BenchError)


def ngspice(deck, name, directory):
    """Any simulator error fails the bench, and so does a time step that
    ngspice found too small, because such a run stops early."""
    spice.run(deck, name, directory, BenchError, also_fatal=("too small",))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def levels(range_code, band, code, vdd):
    """Source levels of the static control lines for one run."""
    if not (0 <= range_code < plan.RANGES and 0 <= band < plan.BANDS and 0 <= code <= 1023):
        raise BenchError(f"run out of range: range {range_code}, band {band}, code {code}")
    values = {**spice.range_levels(range_code, BenchError), **spice.band_levels(band, BenchError),
              **spice.code_levels(code, BenchError)}
    return {name: vdd * level for name, level in values.items()}


def deck(place, runs, title):
    """The oscillator without its pump: bias, DAC, ring, both buffers and the
    divider with the wire loads of the core. Every run alters the static
    lines and starts its transient from a fresh operating point."""
    first = levels(*runs[0], place["vdd"])
    lines = [
        f"Ovesta ring bench, {title}",
        f".include {place['header']}",
        f".include {place['netlist']}",
        f".include {spice.stdcell_netlist()}",
        "",
        "Vdd     vdd    0 {vdd}",
        "Venable enable 0 {vdd}",
        "Vratio1 ratio1 0 {vdd}",
        "Vratio0 ratio0 0 0",
    ]
    lines += [f"V{name} {name} 0 {value:.4f}" for name, value in first.items()]
    lines += [
        "",
        "xbias    vdd 0 enable range1 range0 pbias nbias nbuffer bias",
        "xdac     vdd 0 pbias " + " ".join(CONTROL_LINES) + " dac_out current_dac",
        "Vsense   dac_out tail 0",
        "xring    vdd 0 tail " + " ".join(BAND_LINES) + " outp outn ring",
        "xbufout  vdd 0 nbuffer outp outn clk_out output_buffer",
        "xbufdiv  vdd 0 nbuffer outp outn clk_div output_buffer",
        "xdivider vdd 0 clk_div ratio1 ratio0 div_raw divider",
        "xdivbuf  div div_raw vdd 0 sg13g2_buf_2",
        "Cload    clk_out 0 200f",
        "",
        "xw_tail    tail    0 cparasitic c=8f",
        "xw_outp    outp    0 cparasitic c=3f",
        "xw_outn    outn    0 cparasitic c=3f",
        "xw_clkdiv  clk_div 0 cparasitic c=3f",
        "xw_divraw  div_raw 0 cparasitic c=1.5f",
        "xw_pbias   pbias   0 cparasitic c=15f",
        "xw_nbias   nbias   0 cparasitic c=8f",
        "xw_nbuffer nbuffer 0 cparasitic c=6f",
        "",
        "* differential start; a symmetric operating point would never leave",
        ".ic v(xring.ap)=0.6 v(xring.an)=0 v(xring.bp)=0 v(xring.bn)=0.6 v(outp)=0.6 v(outn)=0",
        f".ic v(tail)={TAIL_FROM}",
        "",
        "* the divider's operating point does not converge at ss, -40 C without it",
        ".option method=trap rshunt=1e12",
        ".control",
        "save v(clk_out) v(tail) i(vsense)",
    ]
    for index, run in enumerate(runs):
        for name, value in levels(*run, place["vdd"]).items():
            lines.append(f"alter V{name} dc={value:.4f}")
        stop = STOP_FAST if run[1] < plan.MIDDLE_BAND else STOP_SLOW
        lines.append(f"tran {STEP:g} {stop:g} 0 {STEP:g}")
        lines.append(f"wrdata run{index:03d}.txt v(clk_out) v(tail) i(vsense)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def measure(path, vdd):
    columns = read_wrdata(path, ["clk", "tail", "current"])
    edges = rising_edges(columns["time"], columns["clk"], vdd / 2)
    edges = edges[edges > SETTLE]
    if len(edges) < 2:
        raise MeasurementError(f"{path}: {len(edges)} output edges after settling")
    inside = (columns["time"] >= edges[0]) & (columns["time"] <= edges[-1])
    span = edges[-1] - edges[0]
    tail = np.trapezoid(columns["tail"][inside], columns["time"][inside]) / span
    current = np.trapezoid(columns["current"][inside], columns["time"][inside]) / span
    return (len(edges) - 1) / span, tail, current


def simulate(place, runs, name, results):
    for index in range(len(runs)):
        path = os.path.join(place["dir"], f"run{index:03d}.txt")
        if os.path.exists(path):
            os.remove(path)
    ngspice(deck(place, runs, name), name, place["dir"])
    for index, run in enumerate(runs):
        path = os.path.join(place["dir"], f"run{index:03d}.txt")
        if not os.path.exists(path):
            raise BenchError(f"{name}: run {index} {run} wrote no waveform")
        results[run] = measure(path, place["vdd"])
        os.rename(path, os.path.join(place["dir"], f"{name}_r{run[0]}_b{run[1]}_c{run[2]}.txt"))


RING_SUBCIRCUIT = re.compile(r"^\.subckt\s+ring\s.*?^\.ends\b[^\n]*$", re.I | re.M | re.S)


def swap_ring(netlist, schematic, loads):
    """The netlist with its ring subcircuit replaced by the schematic's,
    which takes the load lines just before its .ends."""
    if len(RING_SUBCIRCUIT.findall(netlist)) != 1 or len(RING_SUBCIRCUIT.findall(schematic)) != 1:
        raise BenchError("the ring subcircuit is not found exactly once in the netlist and the schematic")
    body = RING_SUBCIRCUIT.search(schematic).group(0)
    body = re.sub(r"^\.ends\b", lambda match: loads.rstrip("\n") + "\n.ends", body, flags=re.I | re.M)
    return RING_SUBCIRCUIT.sub(lambda match: body, netlist)


def wire_loaded_schematic(place):
    """The run's netlist with the ring taken back to its schematic and the
    wire loads that it carried before it was drawn."""
    texts = []
    for path in (place["netlist"], os.path.join(ROOT, "build", "cells", "ring.spice"),
                 os.path.join(ROOT, "bench", "ring_wire_loads.spice")):
        with open(path) as handle:
            texts.append(handle.read())
    path = os.path.join(place["dir"], "ring_wire_loaded.spice")
    with open(path, "w") as handle:
        handle.write(swap_ring(*texts))
    return {**place, "netlist": path}


def extraction_ratio(place, results):
    """Outer bands at both DAC ends at every range, on the wire-loaded
    schematic, against the same runs of the netlist under test."""
    runs = [(range_code, band, code) for range_code in range(plan.RANGES)
            for band in OUTER for code in (plan.CODE_LOW, plan.CODE_HIGH)]
    schematic = {}
    simulate(wire_loaded_schematic(place), runs, "ring_schematic", schematic)
    ratios = {run: results[run][0] / schematic[run][0] for run in runs}
    for band in OUTER:
        print(f"extraction_ratio_b{band} = {min(ratio for run, ratio in ratios.items() if run[1] == band):.4f}")
    for (range_code, band, code), ratio in sorted(ratios.items()):
        print(f"f_schematic_r{range_code}_b{band}_c{code}_mhz = {schematic[(range_code, band, code)][0] / 1e6:.2f}")
        print(f"extraction_ratio_r{range_code}_b{band}_c{code} = {ratio:.4f}")
    print(f"extraction_ratio_min = {min(ratios.values()):.4f}")
    print(f"extraction_ratio_max = {max(ratios.values()):.4f}")
    print(f"fmax_schematic_mhz = {max(values[0] for values in schematic.values()) / 1e6:.2f}")


def count_devices(place):
    with open(place["netlist"]) as handle:
        text = handle.read()
    return {cell: device_count(text, cell) for cell in ("bias", "ring")}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def short_form(place, results):
    """Outer bands at every range, then calibration's own bisection at mid-scale
    for every N, and the chosen band at both DAC ends."""
    table = {run: values[0] for run, values in results.items()}
    picks = {ratio: {"target": ratio * plan.REFERENCE_HZ,
                     "range": plan.pick_range(table, ratio * plan.REFERENCE_HZ), "band": 0}
             for ratio in plan.RATIOS}
    for bit in range(4, -1, -1):
        trials = {ratio: (pick["range"], pick["band"] | (1 << bit), plan.CODE_MID)
                  for ratio, pick in picks.items()}
        missing = sorted({run for run in trials.values() if run not in results})
        if missing:
            simulate(place, missing, f"ring_bit{bit}", results)
        for ratio, run in trials.items():
            if results[run][0] >= picks[ratio]["target"]:
                picks[ratio]["band"] = run[1]
    final = []
    for ratio, pick in picks.items():
        for band in (pick["band"], pick["band"] + 1):
            if band < plan.BANDS:
                final += [(pick["range"], band, code)
                          for code in (plan.CODE_LOW, plan.CODE_MID, plan.CODE_HIGH)]
    missing = sorted({run for run in final if run not in results})
    if missing:
        simulate(place, missing, "ring_chosen", results)
    return {run: values[0] for run, values in results.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--all", action="store_true", help="every band at every range")
    parser.add_argument("--short", action="store_true",
                        help="outer bands and calibration's own runs, for the crossings")
    arguments = parser.parse_args()
    sweep = arguments.all or os.environ.get("RING_SWEEP") == "1"
    short = arguments.short or os.environ.get("RING_SHORT") == "1"

    place = corner()
    spice.write_spiceinit(place["dir"])
    started = time.time()
    results = {}

    # outer bands at every range, and mid-scale for the gain
    outer = [(range_code, band, code) for range_code in range(plan.RANGES)
             for band in OUTER for code in (plan.CODE_LOW, plan.CODE_HIGH)]
    outer += [(range_code, plan.MIDDLE_BAND, plan.CODE_MID) for range_code in range(plan.RANGES)]
    simulate(place, outer, "ring_outer", results)
    table = {run: values[0] for run, values in results.items()}

    if short:
        table = short_form(place, results)
        full = []
    else:
        # every band at the ranges that calibration picks
        chosen = sorted({plan.pick_range(table, ratio * plan.REFERENCE_HZ) for ratio in plan.RATIOS})
        full = list(range(plan.RANGES)) if sweep else chosen
        bank = [(range_code, band, code) for range_code in full for band in range(plan.BANDS)
                for code in (plan.CODE_LOW, plan.CODE_HIGH) if (range_code, band, code) not in results]
        simulate(place, bank, "ring_bank", results)
        table = {run: values[0] for run, values in results.items()}

    # figures
    fmin, fmax = plan.coverage(table)
    print(f"fmin_mhz = {fmin / 1e6:.2f}")
    print(f"fmax_mhz = {fmax / 1e6:.2f}")
    if full:
        spans, overlaps = zip(*[plan.band_figures(table, range_code) for range_code in full])
        print(f"overlap_pct = {min(overlaps):.2f}")
        print(f"span_min_pct = {min(spans):.2f}")
        for range_code, span, overlap in zip(full, spans, overlaps):
            print(f"span_min_pct_range{range_code} = {span:.2f}")
            print(f"overlap_pct_range{range_code} = {overlap:.2f}")

    distances = []
    for ratio in plan.RATIOS:
        pick = plan.calibrate(table, ratio)
        distances.append(pick["edge_distance"])
        low = table[(pick["range"], pick["band"], plan.CODE_LOW)]
        high = table[(pick["range"], pick["band"], plan.CODE_HIGH)]
        print(f"calibration_range_n{ratio} = {pick['range']}")
        print(f"calibration_band_n{ratio} = {pick['band']}")
        print(f"band_edge_distance_n{ratio} = {pick['edge_distance']}")
        print(f"calibration_bracketed_n{ratio} = {int(pick['bracketed'])}")
        print(f"calibration_span_pct_n{ratio} = {plan.span_pct(low, high):.2f}")
    print(f"band_edge_distance_min = {min(distances)}")

    pick = plan.calibrate(table, 8)
    low = results[(pick["range"], pick["band"], plan.CODE_LOW)]
    high = results[(pick["range"], pick["band"], plan.CODE_HIGH)]
    tail = plan.interpolate_at(pick["target"], low[0], high[0], low[1], high[1])
    current = plan.interpolate_at(pick["target"], low[0], high[0], low[2], high[2])
    print(f"tail_1000_v = {tail:.4f}")
    print(f"tail_current_1000_ua = {current * 1e6:.1f}")
    print(f"gain_1000_mhz_per_ua = {(high[0] - low[0]) / (high[2] - low[2]) / 1e12:.4f}")
    print(f"alpha_1000 = {np.log(high[0] / low[0]) / np.log(high[2] / low[2]):.4f}")

    for range_code in range(plan.RANGES):
        middle = [results[(range_code, plan.MIDDLE_BAND, code)]
                  for code in (plan.CODE_LOW, plan.CODE_MID, plan.CODE_HIGH)]
        print(f"midscale_fraction_range{range_code} = {plan.midscale_fraction(table, range_code):.4f}")
        print(f"alpha_middle_range{range_code} = "
              f"{np.log(middle[2][0] / middle[0][0]) / np.log(middle[2][2] / middle[0][2]):.4f}")
        print(f"tail_current_range{range_code}_ua = {middle[0][2] * 1e6:.1f}")
        for band in OUTER:
            for code in (plan.CODE_LOW, plan.CODE_HIGH):
                print(f"f_r{range_code}_b{band}_c{code}_mhz = {table[(range_code, band, code)] / 1e6:.2f}")

    if not short:
        extraction_ratio(place, results)

    with open(os.path.join(place["dir"], "ring_table.csv"), "w") as handle:
        handle.write("range,band,code,frequency_hz,tail_v,current_a\n")
        for (range_code, band, code), values in sorted(results.items()):
            handle.write(f"{range_code},{band},{code},{values[0]:.6e},{values[1]:.5f},{values[2]:.6e}\n")

    for cell, count in count_devices(place).items():
        print(f"devices_{cell} = {count}")
    print(f"ring_runs = {len(results)}")
    print(f"bench_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, plan.PlanError, OSError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)

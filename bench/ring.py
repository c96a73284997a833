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

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import spice  # noqa: E402
from model.netlist import device_count  # noqa: E402
from model.waveform import MeasurementError, read_wrdata, rising_edges  # noqa: E402

# Each run settles for 3 ns and is then measured over one whole period or
# more, to keep the sign-off within its time. The step is 20 ps, or 50 points
# a cycle below 1 GHz. Against a 10 ps step, 20 ps read 0.15% low at
# 1360 MHz and 0.03% low at 620 MHz (tt).
STEP_MIN  = 20e-12
POINTS    = 50
SETTLE    = 3e-9
PERIODS   = 1
TAIL_FROM = 0.70
RETRIES   = 2

# A run's length and step follow from a frequency estimated from the runs
# already made. A run whose estimate was too far off is run again, so a
# wrong estimate costs time and never a figure.
BAND_STEP  = 1.02
CODE_SPAN  = 1.35
RANGE_STEP = 1.2
MARGIN     = 1.25
NOMINAL    = {(1, plan.MIDDLE_BAND, plan.CODE_MID): 700e6}

BAND_LINES    = [f"band{bit}" for bit in range(4, -1, -1)]
CONTROL_LINES = [f"therm{line}" for line in range(62, -1, -1)] + [f"bin{bit}" for bit in range(3, -1, -1)]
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


def timing(frequency):
    """Step and stop time of a run from its estimated frequency."""
    step = max(STEP_MIN, 1 / (POINTS * MARGIN * frequency))
    stop = SETTLE + (PERIODS + 1) * MARGIN / frequency
    return step, stop


def deck(place, runs, title):
    """The oscillator without its pump: bias, DAC, ring, both buffers and the
    divider with the wire loads of the core. Every run alters the static
    lines and starts its transient from a fresh operating point. Each entry
    of runs is (run, step, stop)."""
    first = levels(*runs[0][0], place["vdd"])
    lines = [
        f"Ovesta ring bench, {title}",
        f".include {place['header']}",
        f".include {spice.lumped_netlist(place, [run[2] for run, _, _ in runs], error=BenchError)}",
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
        "xdac     vdd 0 pbias " + " ".join(CONTROL_LINES) + " dump dac_out current_dac",
        "Vsense   dac_out tail 0",
        "* the pump's holder, taken as ideal, keeps dump at the tail voltage",
        "Edump    dump 0 tail 0 1",
        "xring    vdd 0 tail " + " ".join(BAND_LINES) + " outp outn ring",
        "xbufout  vdd 0 nbuffer outp outn clk_out output_buffer",
        "xbufdiv  vdd 0 nbuffer outp outn clk_div output_buffer",
        "xdivider vdd 0 clk_div ratio1 ratio0 div_raw divider",
        "xdivbuf  div div_raw vdd 0 sg13g2_buf_8",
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
        "* Set the outputs apart, or the symmetric operating point would never",
        "* leave. Setting the inner nodes too read within 0.1% and cost 2 s more",
        "* of operating point a run.",
        ".ic v(outp)=0.6 v(outn)=0",
        f".ic v(tail)={TAIL_FROM}",
        "",
        "* the divider's operating point does not converge at ss, -40 C without it",
        ".option method=trap rshunt=1e12",
        ".control",
        "save v(clk_out) v(tail) i(vsense)",
    ]
    for index, (run, step, stop) in enumerate(runs):
        for name, value in levels(*run, place["vdd"]).items():
            lines.append(f"alter V{name} dc={value:.4f}")
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        lines.append(f"wrdata run{index:03d}.txt v(clk_out) v(tail) i(vsense)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def estimate(run, known):
    """Frequency of a run, scaled from the nearest run already measured."""
    known = known or NOMINAL
    nearest = min(known, key=lambda other: (abs(other[0] - run[0]),
                                            abs(other[1] - run[1]) + abs(other[2] - run[2]) / 512))
    return (known[nearest] * RANGE_STEP ** (run[0] - nearest[0]) * BAND_STEP ** (nearest[1] - run[1])
            * CODE_SPAN ** ((run[2] - nearest[2]) / 1023))


def measure(path, vdd):
    """Frequency, mean tail voltage and mean tail current over the whole
    periods after settling, and the number of those periods."""
    columns = read_wrdata(path, ["clk", "tail", "current"])
    edges = rising_edges(columns["time"], columns["clk"], vdd / 2)
    settled = edges[edges > SETTLE]
    if len(settled) < 2:
        frequency = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 2 else None
        return {"frequency": frequency, "periods": max(len(settled) - 1, 0)}
    span = settled[-1] - settled[0]
    return {
        "frequency": (len(settled) - 1) / span,
        "tail": mean_between(columns["time"], columns["tail"], settled[0], settled[-1]),
        "current": mean_between(columns["time"], columns["current"], settled[0], settled[-1]),
        "periods": len(settled) - 1,
    }


def mean_between(time, values, start, stop):
    """Time average from start to stop, with both ends interpolated, so that
    a short window is not biased by the time points next to its edges."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(samples, moments) / (stop - start)


def accepted(reading, step):
    """Enough periods after settling, at 50 points a cycle or the 20 ps step."""
    if reading["periods"] < PERIODS:
        return False
    return step <= STEP_MIN * 1.001 or step * POINTS * reading["frequency"] <= 1.001


def frequencies(results):
    return {run: values[0] for run, values in results.items()}


def simulate(place, runs, name, results, counts):
    """Run every run that results lacks, each as long as its estimate needs,
    and run again those whose estimate was too far off."""
    known = frequencies(results)
    pending = {run: estimate(run, known) for run in sorted(set(runs)) if run not in results}
    for attempt in range(RETRIES + 1):
        if not pending:
            return
        batch = [(run, *timing(frequency)) for run, frequency in sorted(pending.items())]
        title = name if attempt == 0 else f"{name}_again{attempt}"
        for index in range(len(batch)):
            path = os.path.join(place["dir"], f"run{index:03d}.txt")
            if os.path.exists(path):
                os.remove(path)
        ngspice(deck(place, batch, title), title, place["dir"])
        counts["runs"] += len(batch)
        counts["again"] += len(batch) if attempt else 0
        again = {}
        for index, (run, step, stop) in enumerate(batch):
            path = os.path.join(place["dir"], f"run{index:03d}.txt")
            if not os.path.exists(path):
                raise BenchError(f"{title}: run {index} {run} wrote no waveform")
            reading = measure(path, place["vdd"])
            os.rename(path, os.path.join(place["dir"], f"{title}_r{run[0]}_b{run[1]}_c{run[2]}.txt"))
            if accepted(reading, step):
                results[run] = (reading["frequency"], reading["tail"], reading["current"])
            else:
                again[run] = reading["frequency"] or pending[run] / 2
        pending = again
    raise BenchError(f"{name}: runs {sorted(pending)} never held {PERIODS} periods after settling")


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


def extraction_ratio(place, results, counts):
    """Bands 0, 16 and 31 at both DAC ends at every range, on the wire-loaded
    schematic, against the same runs of the netlist under test."""
    bands = (0, plan.MIDDLE_BAND, plan.BANDS - 1)
    runs = [(range_code, band, code) for range_code in range(plan.RANGES)
            for band in bands for code in (plan.CODE_LOW, plan.CODE_HIGH)]
    schematic = {}
    simulate(wire_loaded_schematic(place), runs, "ring_schematic", schematic, counts)
    ratios = {run: results[run][0] / schematic[run][0] for run in runs}
    for band in bands:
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
# Calibration
# ----------------------------------------------------------------------------

def bisection(place, results, counts):
    """Calibration's own runs at mid-scale: the range at the middle band, the
    five band bits and the comparison with the slower neighbour, every N in
    step."""
    simulate(place, [(range_code, plan.MIDDLE_BAND, plan.CODE_MID) for range_code in range(plan.RANGES)],
             "ring_ranges", results, counts)
    table = frequencies(results)
    picks = {ratio: {"target": ratio * plan.REFERENCE_HZ,
                     "range": plan.pick_range(table, ratio * plan.REFERENCE_HZ), "band": 0}
             for ratio in plan.RATIOS}
    for bit in range(4, -1, -1):
        trials = {ratio: (pick["range"], pick["band"] | (1 << bit), plan.CODE_MID)
                  for ratio, pick in picks.items()}
        simulate(place, trials.values(), f"ring_bit{bit}", results, counts)
        for ratio, run in trials.items():
            if results[run][0] >= picks[ratio]["target"]:
                picks[ratio]["band"] = run[1]
    neighbours = [(pick["range"], pick["band"] + 1, plan.CODE_MID) for pick in picks.values()
                  if pick["band"] + 1 < plan.BANDS]
    simulate(place, neighbours, "ring_neighbours", results, counts)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--all", action="store_true", help="every band at every range")
    parser.add_argument("--short", action="store_true",
                        help="the ends and calibration's own runs, for the crossings")
    arguments = parser.parse_args()
    sweep = arguments.all or os.environ.get("RING_SWEEP") == "1"
    short = (arguments.short or os.environ.get("RING_SHORT") == "1") and not sweep

    place = corner()
    spice.write_spiceinit(place["dir"])
    started = time.time()
    results = {}
    counts = {"runs": 0, "again": 0}

    # calibration for every N, then the slowest and fastest settings
    bisection(place, results, counts)
    table = frequencies(results)
    picks = {ratio: plan.calibrate(table, ratio) for ratio in plan.RATIOS}
    chosen = sorted({pick["range"] for pick in picks.values()})
    ends = [plan.SLOWEST, plan.FASTEST]
    bracket = [(pick["range"], pick["band"], code) for ratio, pick in picks.items()
               if ratio == 8 or sweep for code in (plan.CODE_LOW, plan.CODE_HIGH)]
    simulate(place, ends + bracket, "ring_ends", results, counts)

    # pairs of adjacent bands in the chosen ranges, or the whole bank
    ranges = range(plan.RANGES) if sweep else chosen
    pairs = range(plan.BANDS - 1) if sweep else plan.OVERLAP_PAIRS
    if not short:
        bank = [(range_code, band, plan.CODE_LOW) for range_code in ranges for band in pairs]
        bank += [(range_code, band + 1, plan.CODE_HIGH) for range_code in ranges for band in pairs]
        if sweep:
            bank += [(range_code, band, code) for range_code in ranges
                     for band in (0, plan.BANDS - 1) for code in (plan.CODE_LOW, plan.CODE_HIGH)]
        simulate(place, bank, "ring_bank", results, counts)
    table = frequencies(results)

    # reach
    fmin, fmax = plan.coverage(table)
    print(f"fmin_mhz = {fmin / 1e6:.2f}")
    print(f"fmax_mhz = {fmax / 1e6:.2f}")
    print(f"ends_at_plan_corners = {int(table[ends[0]] == fmin and table[ends[1]] == fmax)}")

    # overlap
    if not short:
        overlaps = {range_code: plan.pair_overlaps(table, range_code, pairs) for range_code in ranges}
        print(f"overlap_pct = {min(min(overlaps[code].values()) for code in chosen):.2f}")
        for range_code, values in overlaps.items():
            least = min(values, key=values.get)
            print(f"overlap_pct_range{range_code} = {values[least]:.2f}")
            print(f"overlap_least_band_range{range_code} = {least}")
        if sweep:
            spans = [plan.band_figures(table, range_code)[0] for range_code in ranges]
            print(f"span_min_pct = {min(spans):.2f}")
            for range_code, span in zip(ranges, spans):
                print(f"span_min_pct_range{range_code} = {span:.2f}")
            pairs_only = min(min(value for band, value in overlaps[code].items() if band in plan.OVERLAP_PAIRS)
                           for code in chosen)
            print(f"overlap_pairs_pct = {pairs_only:.2f}")

    # calibration
    distances = []
    for ratio, pick in picks.items():
        distances.append(pick["edge_distance"])
        print(f"calibration_range_n{ratio} = {pick['range']}")
        print(f"calibration_band_n{ratio} = {pick['band']}")
        print(f"band_edge_distance_n{ratio} = {pick['edge_distance']}")
        if all((pick["range"], pick["band"], code) in table for code in (plan.CODE_LOW, plan.CODE_HIGH)):
            low = table[(pick["range"], pick["band"], plan.CODE_LOW)]
            high = table[(pick["range"], pick["band"], plan.CODE_HIGH)]
            print(f"calibration_bracketed_n{ratio} = {int(plan.bracketed(table, pick))}")
            print(f"calibration_span_pct_n{ratio} = {plan.span_pct(low, high):.2f}")
    print(f"band_edge_distance_min = {min(distances)}")

    # tail at 1000 MHz
    pick = picks[8]
    low = results[(pick["range"], pick["band"], plan.CODE_LOW)]
    high = results[(pick["range"], pick["band"], plan.CODE_HIGH)]
    tail = plan.interpolate_at(pick["target"], low[0], high[0], low[1], high[1])
    current = plan.interpolate_at(pick["target"], low[0], high[0], low[2], high[2])
    print(f"tail_1000_v = {tail:.4f}")
    print(f"tail_current_1000_ua = {current * 1e6:.1f}")
    print(f"gain_1000_mhz_per_ua = {(high[0] - low[0]) / (high[2] - low[2]) / 1e12:.4f}")
    print(f"alpha_1000 = {np.log(high[0] / low[0]) / np.log(high[2] / low[2]):.4f}")
    for range_code in range(plan.RANGES):
        middle = results[(range_code, plan.MIDDLE_BAND, plan.CODE_MID)]
        print(f"f_midscale_range{range_code}_mhz = {middle[0] / 1e6:.2f}")
        print(f"tail_current_midscale_range{range_code}_ua = {middle[2] * 1e6:.1f}")

    if sweep:
        extraction_ratio(place, results, counts)

    with open(os.path.join(place["dir"], "ring_table.csv"), "w") as handle:
        handle.write("range,band,code,frequency_hz,tail_v,current_a\n")
        for (range_code, band, code), values in sorted(results.items()):
            handle.write(f"{range_code},{band},{code},{values[0]:.6e},{values[1]:.5f},{values[2]:.6e}\n")

    for cell, count in count_devices(place).items():
        print(f"devices_{cell} = {count}")
    print(f"ring_runs = {counts['runs']}")
    print(f"ring_runs_again = {counts['again']}")
    print(f"bench_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, plan.PlanError, OSError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)

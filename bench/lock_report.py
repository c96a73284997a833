#!/usr/bin/env python3
# ============================================================================
# lock_report.py    Phase error and lock of a closed-loop run
# ============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.spur import SpurError, spur_dbc  # noqa: E402

from waveform import (MeasurementError, first_lock_cycle, lock_verdict, loop_lock, phase_errors,  # noqa: E402
                      read_wrdata, rising_edges, samples)

CONTROL_LINES = [f"therm{line}" for line in range(62, -1, -1)] + [f"bin{bit}" for bit in range(3, -1, -1)]
LOOP_COLUMNS  = ["ref", "div", "idd", "tail", "early", "clk", "source", "up"]
SOURCE_EDGE   = 50e-12


def dac_codes(lines, instants, threshold):
    """DAC code at each instant, from the thermometer and binary control lines."""
    bits = {name: samples(lines["time"], lines[name], instants, threshold) for name in CONTROL_LINES}
    thermometer = np.array([bits[f"therm{line}"] for line in range(63)])
    top = thermometer.sum(axis=0)
    for index, count in enumerate(top):
        if not np.all(thermometer[:count, index] == 1):
            raise MeasurementError(f"control lines at {instants[index]:.4e} s are not a thermometer code")
    low = sum(bits[f"bin{bit}"] << bit for bit in range(4))
    return 16 * top + low


def analyse(columns, period, threshold, lines=None):
    """Per-cycle phase error of div against ref, and the lock verdict.

    With the DAC's control lines and early, the verdict is the closed loop's
    whole rule; without them it is the phase rule alone.
    """
    ref_edges = rising_edges(columns["time"], columns["ref"], threshold)
    div_edges = rising_edges(columns["time"], columns["div"], threshold)
    times, errors = phase_errors(ref_edges, div_edges, period)
    result = {"times": times, "errors": errors, "settle_cycle": first_lock_cycle(errors)}
    if lines is None:
        locked, mean, deviation = lock_verdict(errors)
        result.update(locked=locked, mean=mean, deviation=deviation)
        return result
    instants = times + period / 2
    result["early"] = samples(columns["time"], columns["early"], instants, threshold)
    result["codes"] = dac_codes(lines, instants, threshold)
    result.update(loop_lock(errors, result["early"], result["codes"]))
    return result


def first_cycles(columns, cycles, period, threshold, start=None):
    """The record cut after its first cycles reference cycles: at start plus
    that many periods, or else a quarter period past the last cycle's
    sampling instant."""
    ref_edges = rising_edges(columns["time"], columns["ref"], threshold)
    if len(ref_edges) < cycles:
        raise MeasurementError(f"{len(ref_edges)} reference edges, fewer than {cycles} cycles")
    stop = ref_edges[0] + (cycles - 0.25) * period if start is None else start + cycles * period
    keep = columns["time"] <= stop
    return {name: values[keep] for name, values in columns.items()}


def write_cycles(path, result):
    names = ["ref_edge_s", "phase_error_s"] + (["early", "code"] if "codes" in result else [])
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for index, (time, error) in enumerate(zip(result["times"], result["errors"])):
            fields = [f"{time:.6e}", f"{error:.6e}"]
            if "codes" in result:
                fields += [str(result["early"][index]), str(result["codes"][index])]
            handle.write(",".join(fields) + "\n")


def print_figures(result):
    print(f"locked = {int(result['locked'])}")
    print(f"phase_error_ps = {result['mean'] * 1e12:.3f}")
    print(f"deviation_ps = {result['deviation'] * 1e12:.3f}")
    if "codes" in result:
        print(f"code_move = {result['code_move']}")
        print(f"early_reversals = {result['reversals']}")
    print(f"cycles = {len(result['errors'])}")
    cycle = result["settle_cycle"]
    print(f"settle_cycle = {cycle if cycle is not None else -1}")


def main():
    parser = argparse.ArgumentParser(description="Phase error and lock of a closed-loop run")
    parser.add_argument("wrdata", help="ngspice wrdata file of v(ref) and v(div)")
    parser.add_argument("--period", type=float, default=8e-9)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--csv", help="per-cycle phase error")
    parser.add_argument("--loop", action="store_true",
                        help="the loop bench's loop.txt, read with code.txt beside it for the whole rule")
    parser.add_argument("--cycles", type=int, help="judge the first cycles of the record only")
    parser.add_argument("--ratio", type=int, default=8)
    args = parser.parse_args()
    threshold = args.vdd / 2
    try:
        columns = read_wrdata(args.wrdata, LOOP_COLUMNS if args.loop else ["ref", "div"])
        lines = None
        if args.loop:
            lines = read_wrdata(os.path.join(os.path.dirname(args.wrdata), "code.txt"), CONTROL_LINES)
        if args.cycles:
            # The loop bench stops its run whole periods after the reference
            # source starts to rise, half an edge before it crosses mid-supply.
            start = None
            if args.loop:
                start = rising_edges(columns["time"], columns["source"], threshold)[0] - SOURCE_EDGE / 2
            columns = first_cycles(columns, args.cycles, args.period, threshold, start)
            if lines is not None:
                lines = {name: values[lines["time"] <= columns["time"][-1]] for name, values in lines.items()}
        result = analyse(columns, args.period, threshold, lines)
        if args.loop:
            clock = rising_edges(columns["time"], columns["clk"], threshold)
            spur, harmonic = spur_dbc(clock[-(32 * args.ratio + 1):], args.ratio, 32)
    except (MeasurementError, SpurError, OSError) as error:
        print(f"lock_report: {error}", file=sys.stderr)
        return 1
    if args.csv:
        write_cycles(args.csv, result)
    if lines is None:
        print("# phase rule only: early and the DAC code are not in this record")
    print_figures(result)
    if args.loop:
        print(f"spur_dbc = {spur:.2f}")
        print(f"spur_harmonic = {harmonic}")
    return 0

if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# lock_report.py    Phase error and lock of a closed-loop run
# ============================================================================

import argparse
import sys


from waveform import (MeasurementError, first_lock_cycle, lock_verdict, phase_errors,
                      read_wrdata, rising_edges)


def analyse(columns, period, threshold):
    """Per-cycle phase error of div against ref, and the lock verdict."""
    ref_edges = rising_edges(columns["time"], columns["ref"], threshold)
    div_edges = rising_edges(columns["time"], columns["div"], threshold)
    times, errors = phase_errors(ref_edges, div_edges, period)
    locked, mean, deviation = lock_verdict(errors)
    return {
        "times": times,
        "errors": errors,
        "locked": locked,
        "mean": mean,
        "deviation": deviation,
        "lock_cycle": first_lock_cycle(errors),
    }


def write_cycles(path, result):
    with open(path, "w") as handle:
        handle.write("ref_edge_s,phase_error_s\n")
        for time, error in zip(result["times"], result["errors"]):
            handle.write(f"{time:.6e},{error:.6e}\n")


def print_figures(result):
    print(f"locked = {int(result['locked'])}")
    print(f"phase_error_ps = {result['mean'] * 1e12:.3f}")
    print(f"deviation_ps = {result['deviation'] * 1e12:.3f}")
    print(f"cycles = {len(result['errors'])}")
    cycle = result["lock_cycle"]
    print(f"lock_cycle = {cycle if cycle is not None else -1}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="ngspice wrdata file of v(ref) and v(div)")
    parser.add_argument("--period", type=float, default=8e-9)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--csv", help="per-cycle phase error")
    args = parser.parse_args()
    try:
        result = analyse(read_wrdata(args.wrdata, ["ref", "div"]), args.period, args.vdd / 2)
    except (MeasurementError, OSError) as error:
        print(f"lock_report: {error}", file=sys.stderr)
        return 1
    if args.csv:
        write_cycles(args.csv, result)
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

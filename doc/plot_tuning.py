#!/usr/bin/env python3
# ============================================================================
# plot_tuning.py    Tuning curves over bands and ranges
# ============================================================================

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")


def read_table(path):
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (int(row["range"]), int(row["band"]), int(row["code"]))
            table[key] = float(row["frequency_hz"]) / 1e6
    if not table:
        raise ValueError(f"{path}: no runs")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="ring_table.csv of a ring bench run")
    parser.add_argument("--label", required=True, help="the run that made the table")
    parser.add_argument("--output", default="doc/tuning_curves.png")
    arguments = parser.parse_args()
    table = read_table(arguments.table)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for range_code in range(4):
        bands = sorted({band for (code_range, band, code) in table
                        if code_range == range_code and (range_code, band, 0) in table
                        and (range_code, band, 1023) in table})
        if not bands:
            raise ValueError(f"range {range_code} has no band at both DAC ends")
        low = [table[(range_code, band, 0)] for band in bands]
        high = [table[(range_code, band, 1023)] for band in bands]
        colour = COLOURS[range_code]
        axes.fill_between(bands, low, high, color=colour, alpha=0.25, linewidth=0)
        axes.plot(bands, low, "o-" if len(bands) < 32 else "-", color=colour, markersize=3,
                  linewidth=1, label=f"range {range_code}, code 0 and 1023")
        axes.plot(bands, high, "o-" if len(bands) < 32 else "-", color=colour, markersize=3, linewidth=1)
    for target in (750, 875, 1000):
        axes.axhline(target, color="grey", linewidth=0.6, linestyle="--")
    for limit in (712, 1350):
        axes.axhline(limit, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("band")
    axes.set_ylabel("output frequency (MHz)")
    axes.set_xlim(0, 31)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(arguments.label, fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        sys.exit(1)

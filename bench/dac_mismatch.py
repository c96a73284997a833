#!/usr/bin/env python3
# ============================================================================
# dac_mismatch.py    Carry spread of the DAC from kit mismatch
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

# one segment and the four binary sources, as netlisted from the schematic
SOURCES = ("XM2[0]", "XM3", "XM4", "XM5", "XM6")


def source_sizes(netlist):
    sizes = {}
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] in SOURCES:
                sizes[words[0]] = " ".join(word for word in words if "=" in word)
    missing = [name for name in SOURCES if name not in sizes]
    if missing:
        sys.exit(f"{netlist} has no {', '.join(missing)}")
    return [sizes[name] for name in SOURCES]


def deck(sizes, samples, corner, reference):
    """Every copy draws its own mismatch, so one operating point holds all
    the samples. The gates sit on a diode of the pbias unit at its own
    current, and every drain on 0.7 V."""
    lines = [
        "DAC carry mismatch",
        f".lib {KIT}/models/cornerMOSlv.lib mos_{corner}_mismatch",
        "Vdd vdd 0 1.2",
        f"Iref pbias 0 {reference}",
        "Xdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "Vdrain drain 0 0.7",
    ]
    for sample in range(samples):
        for index, size in enumerate(sizes):
            lines.append(f"V{index}_{sample} drain d{index}_{sample} 0")
            lines.append(f"X{index}_{sample} d{index}_{sample} pbias vdd vdd sg13_lv_pmos {size}")
    lines += [".control", "op"]
    lines.append(f"let segment = vector({samples})")
    lines.append(f"let binary = vector({samples})")
    for sample in range(samples):
        lines.append(f"let segment[{sample}] = i(v0_{sample})")
        lines.append(f"let binary[{sample}] = " + " + ".join(f"i(v{index}_{sample})" for index in range(1, 5)))
    lines += [
        "let lsb = mean(segment)/16",
        "let carry = (segment - binary)/lsb",
        "let carry_mean_lsb = mean(carry)",
        "let carry_sigma_lsb = sqrt(mean((carry - carry_mean_lsb)^2))",
        "let gm_over_id = @n.x0_0.nsg13_lv_pmos[gm]/@n.x0_0.nsg13_lv_pmos[ids]",
        "print carry_mean_lsb carry_sigma_lsb gm_over_id",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "cells", "current_dac.spice"))
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--reference", default="10u", help="current of the pbias unit")
    args = parser.parse_args()

    text = deck(source_sizes(args.netlist), args.samples, args.corner, args.reference)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "mismatch.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(f"set num_threads=1\nosdi '{KIT}/osdi/psp103.osdi'\n")
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(carry_mean_lsb|carry_sigma_lsb|gm_over_id) = (\S+)", done.stdout))
    if done.returncode or len(figures) != 3:
        sys.exit(done.stdout[-2000:] + done.stderr[-2000:])
    for name, value in figures.items():
        print(f"{name} = {float(value):.4f}")


if __name__ == "__main__":
    main()

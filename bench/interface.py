#!/usr/bin/env python3
# ============================================================================
# interface.py    Nets between pll_control and the analog core pll_core
# ============================================================================

"""Every port of pll_control that faces the core must be a port of pll_core,
bit for bit, so that an integrator can wire the two. The remaining ports of
pll_control are the reference clock, the reset, the APB bus and the outputs
that the user reads; the remaining ports of pll_core are its supplies, the
reference input and the output clock."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LOGIC_SOURCE = os.path.join(ROOT, "rtl", "pll_control.sv")
CORE_SOURCE  = os.path.join(ROOT, "spice", "pll_core.spice")

# ports of pll_control that do not reach pll_core
LOGIC_OWN = {
    "clk":     "the reference clock, taken from the pin that also feeds ref_in",
    "rst_n":   "the reset",
    "psel":    "APB", "penable": "APB", "pwrite": "APB", "paddr": "APB",
    "pwdata":  "APB", "prdata": "APB", "pready": "APB", "pslverr": "APB",
    "dac":     "the code that the registers read; the core takes it as therm and bin",
    "locked":  "the lock indicator, read by the user",
}

# ports of pll_core that do not reach pll_control
CORE_OWN = {"vdd", "vss", "ref_in", "clk_out"}

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$")


class InterfaceError(Exception):
    pass


def logic_ports(path):
    """Bit names of pll_control's ports, range[1:0] as range1 and range0."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise InterfaceError(f"{path}: {error.strerror}")
    match = re.search(r"module\s+pll_control\s*\((.*?)\);", text, re.S)
    if not match:
        raise InterfaceError(f"{path}: no module pll_control")
    ports = {}
    for line in match.group(1).splitlines():
        line = line.split("//")[0]
        if not line.strip():
            continue
        port = PORT.match(line)
        if not port:
            raise InterfaceError(f"{path}: unparsed port line '{line.strip()}'")
        direction, _, high, low, name = port.groups()
        if high is None:
            bits = [name]
        else:
            bits = [f"{name}{bit}" for bit in range(int(high), int(low) - 1, -1)]
        ports[name] = (direction, bits)
    if not ports:
        raise InterfaceError(f"{path}: pll_control has no ports")
    return ports


def core_ports(path):
    """Port names of the subcircuit pll_core."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InterfaceError(f"{path}: {error.strerror}")
    words = None
    for line in lines:
        if words is None:
            if line.lower().startswith(".subckt pll_core "):
                words = line.split()[2:]
        elif line.startswith("+"):
            words += line[1:].split()
        else:
            break
    if not words:
        raise InterfaceError(f"{path}: no subcircuit pll_core")
    return words


def main():
    logic = logic_ports(LOGIC_SOURCE)
    core = core_ports(CORE_SOURCE)
    unknown = sorted(set(LOGIC_OWN) - set(logic))
    if unknown:
        raise InterfaceError(f"pll_control has no port {', '.join(unknown)}, which this bench sets aside")
    facing = {name: value for name, value in logic.items() if name not in LOGIC_OWN}
    wanted = [bit for _, bits in facing.values() for bit in bits]
    missing = [bit for bit in wanted if bit not in core]
    unmatched = [port for port in core if port not in CORE_OWN and port not in wanted]

    print(f"{'pll_control port':20s} {'direction':9s} {'bits':>4s} {'in pll_core':>11s}")
    for name, (direction, bits) in facing.items():
        present = sum(1 for bit in bits if bit in core)
        print(f"{name:20s} {direction:9s} {len(bits):4d} {present:11d}")
    for bit in missing:
        print(f"MISSING  pll_core has no port {bit} for pll_control")
    for port in unmatched:
        print(f"UNMATCHED  pll_core port {port} meets no port of pll_control")
    print(f"logic_core_bits = {len(wanted)}")
    print(f"core_nets_missing = {len(missing)}")
    print(f"core_ports_unmatched = {len(unmatched)}")


if __name__ == "__main__":
    try:
        main()
    except InterfaceError as error:
        print(f"interface: {error}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# spice.py    Corner, kit, control levels and ngspice runs of benches
# ============================================================================

import hashlib
import os
import re
import subprocess

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
BAND_BITS   = 5


def corner(error):
    """The run folder, netlists and supply that signoff gives a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error(f"not set: {' '.join(missing)}")
    place = {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "name": os.environ["SIGNOFF_CORNER"],
    }
    try:
        place["vdd"] = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise error(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    for key in ("header", "netlist"):
        if not os.path.isfile(place[key]):
            raise error(f"{place[key]} does not exist")
    return place


def code_levels(code, error):
    """The DAC lines for a code, as the logic's register drives them: a
    thermometer of the top six bits and the four low bits."""
    if not 0 <= code <= 1023:
        raise error(f"DAC code {code} is out of range")
    top = code >> 4
    levels = {f"therm{line}": int(top > line) for line in range(63)}
    levels.update({f"bin{bit}": (code >> bit) & 1 for bit in range(4)})
    return levels


# ----------------------------------------------------------------------------
# DAC segments that hold their level in a run
# ----------------------------------------------------------------------------

SEGMENT_NETS    = ("therm[", "thermb[", "segment[")
INDEXED         = re.compile(r"^(X\S+?)\[(\d+)\]\s")
MULTIPLIER      = re.compile(r"(?<=\s)m=\d+(?=\s|$)")
CAPACITANCE     = re.compile(r"(?<=\s)C=([0-9.]+)f(?=\s|$)")
FREE_WINDOW     = 48


def segment_groups(codes, free=()):
    """Segments that hold one level through every code of codes, grouped by
    that level at each code, less the segments in free, which a run may
    switch."""
    codes = [codes] if isinstance(codes, int) else list(codes)
    patterns = {}
    for line in range(63):
        if line not in free:
            patterns.setdefault(tuple((code >> 4) > line for code in codes), []).append(line)
    return [group for _, group in sorted(patterns.items())]


def free_segments(code, window=FREE_WINDOW):
    """The segments whose line can change while a closed loop keeps its code
    within window LSB of code."""
    return [line for line in range(63) if abs(16 * (line + 1) - code) <= window]


def check_window(codes, code, error, window=FREE_WINDOW):
    """A closed-loop run whose code left the window has lumped a segment that
    switched, so its figures do not hold."""
    codes = [int(value) for value in codes]
    if any(abs(value - code) > window for value in codes):
        raise error(f"the DAC code left {window} LSB about {code} ({min(codes)} to {max(codes)}), "
                    "beyond the segments simulated one by one")


def lump_segments(text, groups):
    """The netlist text with each group of DAC segments drawn as its first
    segment at the group's multiplicity. Segments of one group see the same
    nodes and, without mismatch, carry the same currents, so the lumped deck
    solves the same circuit with a fraction of the devices."""
    start = text.index(".subckt current_dac")
    end = text.index(".ends current_dac", start)
    member = {line: group for group in groups for line in group}
    lines = []
    for line in text[start:end].split("\n"):
        found = INDEXED.match(line)
        if not found or not any(f"{net}{found.group(2)}]" in line for net in SEGMENT_NETS):
            lines.append(line)
            continue
        group = member.get(int(found.group(2)))
        if group is None:
            lines.append(line)
        elif int(found.group(2)) == group[0]:
            count = len(group)
            if MULTIPLIER.search(line):
                lines.append(MULTIPLIER.sub(lambda value: f"m={int(value.group(0)[2:]) * count}", line))
            elif CAPACITANCE.search(line):
                lines.append(CAPACITANCE.sub(lambda value: f"C={float(value.group(1)) * count:g}f", line))
            else:
                raise ValueError(f"a DAC segment line has neither m= nor C=: {line}")
    return text[:start] + "\n".join(lines) + text[end:]


def lumped_netlist(place, codes, free=(), error=RuntimeError):
    """A copy of the corner's netlist for runs at the DAC codes given, with
    the segments that hold their level lumped; the segments in free stay
    apart. A run with mismatch keeps every segment, because each then has
    its own devices."""
    with open(place["header"]) as handle:
        if "_mismatch" in handle.read():
            return place["netlist"]
    groups = segment_groups(codes, set(free))
    key = hashlib.sha1(repr((os.path.abspath(place["netlist"]), groups)).encode()).hexdigest()[:10]
    path = os.path.join(place["dir"], f"cells_lumped_{key}.spice")
    if not os.path.isfile(path):
        with open(place["netlist"]) as handle:
            text = handle.read()
        try:
            text = lump_segments(text, groups)
        except ValueError as problem:
            raise error(f"lumping the DAC's segments: {problem}")
        with open(path, "w") as handle:
            handle.write(text)
    return path


def band_levels(band, error):
    if not 0 <= band < 2 ** BAND_BITS:
        raise error(f"band {band} is out of range")
    return {f"band{bit}": (band >> bit) & 1 for bit in range(BAND_BITS)}


def range_levels(setting, error):
    if not 0 <= setting <= 3:
        raise error(f"range {setting} is out of range")
    return {"range1": (setting >> 1) & 1, "range0": setting & 1}


def kit():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def stdcell_netlist():
    return os.path.join(kit(), "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def write_spiceinit(directory):
    osdi = os.path.join(kit(), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in OSDI_MODELS]
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(deck, name, directory, error, also_fatal=()):
    """Write and run one deck in the run folder and return its log. An exit
    status, an error line or any of also_fatal in the log raises error."""
    path = os.path.abspath(os.path.join(directory, f"{name}.spice"))
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(directory, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    faults = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
              or any(words in line.lower() for words in also_fatal)]
    if status != 0 or faults:
        raise error(f"{name}: ngspice exit {status}; {'; '.join(faults[:3])}; see {log}")
    return text

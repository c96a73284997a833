# ============================================================================
# spice.py    Corner, kit, control levels and ngspice runs of benches
# ============================================================================

import os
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

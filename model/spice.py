# ============================================================================
# spice.py    Kit paths and ngspice runs shared by the benches
# ============================================================================

import os
import subprocess

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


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

#!/usr/bin/env python3
# ============================================================================
# flow.py    Routed pll_control: violations, slack and power
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SDC      = os.path.join(ROOT, "flow", "constraint.sdc")
RUN      = os.path.join(ROOT, "flow", "run.sh")
DESIGN   = "pll_control"
PLATFORM = "ihp-sg13g2"
VARIANT  = "base"
DERATE   = 0.05

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"

# In lock the divided clock runs at the reference frequency (1 GHz / 8).
LOCK_DIV_PERIOD = 8.0
BUS_PORTS       = "rst_n psel penable pwrite paddr* pwdata*"
LOCK_WINDOW     = 128
SEGMENT_GROUPS  = 8


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def route_violations(metrics_text, drc_text):
    """Violations left by detailed routing, from the stage's metrics, which
    must agree with the count of entries in its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics can't be read: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors count")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != value:
        raise FlowError(f"route metrics give {value} violations but the DRC report lists {listed}")
    return value


def worst_slacks(sta_text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for side in ("max", "min"):
        matches = re.findall(rf"^worst slack {side} (\S+)\s*$", sta_text, re.MULTILINE)
        if len(matches) != 1:
            raise FlowError(f"OpenSTA printed {len(matches)} 'worst slack {side}' lines, not one")
        try:
            value = float(matches[0])
        except ValueError as error:
            raise FlowError(f"worst slack {side} is not a number: {matches[0]}") from error
        if not math.isfinite(value):
            raise FlowError(f"worst slack {side} is {matches[0]}: no constrained path")
        found[side] = value
    return found["max"], found["min"]


def constraint_problems(sta_text):
    """Lines that check_setup printed between its markers; every one is a
    register, input or output that the constraints leave untimed."""
    found = re.search(r"^== check_setup\n(.*?)^== end\n", sta_text, re.MULTILINE | re.DOTALL)
    if found is None:
        raise FlowError("OpenSTA printed no check_setup section")
    return [line.strip() for line in found.group(1).splitlines() if line.strip()]


def total_power_mw(report_text, corner):
    """Total power of one corner in the final report's report_power section."""
    start = report_text.find("finish report_power")
    if start < 0:
        raise FlowError("the final report has no report_power section")
    section = report_text[start:]
    parts = re.split(r"^Corner: (\S+)\s*$", section, flags=re.MULTILINE)
    tables = dict(zip(parts[1::2], parts[2::2]))
    if corner not in tables:
        raise FlowError(f"the final power report has no {corner} corner")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$",
                        tables[corner], re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"the {corner} power table has {len(totals)} Total lines, not one")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=2e-8):
        raise FlowError(f"the {corner} power total {total} W does not add up")
    return total * 1e3


def session_power_mw(text):
    """Total power of a one-corner OpenSTA session, from the report_power
    table printed between its markers."""
    found = re.search(r"^== report_power\n(.*?)^== end\n", text, re.MULTILINE | re.DOTALL)
    if found is None:
        raise FlowError("OpenSTA printed no report_power section")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$",
                        found.group(1), re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"the lock power table has {len(totals)} Total lines, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError as error:
        raise FlowError(f"the lock power total can't be read: {totals[0]}") from error
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=2e-8):
        raise FlowError(f"the lock power total {total} W does not add up")
    return total * 1e3


# ----------------------------------------------------------------------------
# Static timing, one corner a session
# ----------------------------------------------------------------------------

STA_HEAD = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}

set ::clock_tree_built 1
source {sdc}
"""

STA_SCRIPT = STA_HEAD + """\
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late  {late}

# The loads of the constraints are timed only once the parasitics are read again.
read_spef {spef}

puts "== check_setup"
check_setup -verbose
puts "== end"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
"""


def run_sta(work, results, platform_dir, corner):
    liberty = os.path.join(platform_dir, "lib", CORNER_LIBS[corner])
    netlist = os.path.join(results, "6_final.v")
    spef = os.path.join(results, "6_final.spef")
    for path in (liberty, netlist, spef, SDC):
        if not os.path.isfile(path):
            raise FlowError(f"{path} is missing")
    output = run_sta_script(work, f"sta_{corner}",
                            STA_SCRIPT.format(liberty=liberty, netlist=netlist, design=DESIGN,
                                              spef=spef, sdc=SDC, early=1 - DERATE,
                                              late=1 + DERATE))
    problems = constraint_problems(output)
    if problems:
        log = os.path.join(work, f"sta_{corner}.log")
        raise FlowError(f"check_setup at the {corner} corner: {problems[0]} ({len(problems)} lines), see {log}")
    return worst_slacks(output)


def run_sta_script(work, name, text):
    script = os.path.join(work, f"{name}.tcl")
    with open(script, "w") as handle:
        handle.write(text)
    sta = shutil.which("sta")
    if sta is None:
        raise FlowError("OpenSTA (sta) is not on the path")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", script], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    log = os.path.join(work, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA ({name}) failed (exit {result.returncode}), see {log}")
    return result.stdout


# ----------------------------------------------------------------------------
# Power in lock
# ----------------------------------------------------------------------------

# The routed design at the typical corner, with the divided clock redefined
# at its lock period in this session only. The bus and the reset are idle,
# and early keeps the flow's one toggle in ten reference cycles.
#
# Propagation can't see that the state register holds S_TRACK, so the clock
# gates' enables are set to their tracking values: the sequencer and register
# gates stay shut, and the window gate opens one cycle in 128. The DAC's
# segment gates are set for the worst lock code, on a segment boundary, where
# one group of segment lines is clocked on nearly every cycle. That one open
# group is spread over the eight gates as a duty of 1/8 each.
POWER_SCRIPT = STA_HEAD + """\
create_clock -name div -period {div_period} [get_ports div]
set_propagated_clock [all_clocks]
read_spef {spef}

set_power_activity -input -activity 0.1 -clock [get_clocks clk]
set_power_activity -input_ports [get_ports {{{bus}}}] -activity 0 -duty 0.5

set held    [get_pins -quiet {{*sequencer_gate*/GATE *register_gate*/GATE}}]
set window  [get_pins -quiet {{*window_gate*/GATE}}]
set segment [get_pins -quiet {{*therm_gate*/GATE}}]
if {{[llength $held] != 2 || [llength $window] != 1 || [llength $segment] != {groups}}} {{
    puts "Error: the clock gates' enable pins are not all found"
    exit 1
}}
set_power_activity -pins $held -activity 0 -duty 0
set_power_activity -pins $window -activity {window_activity} -duty {window_duty} -clock [get_clocks clk]
set_power_activity -pins $segment -activity {segment_activity} -duty {segment_duty} -clock [get_clocks clk]

puts "== report_power"
report_power -digits 6
puts "== end"
exit
"""


def lock_power(work, results, platform_dir):
    liberty = os.path.join(platform_dir, "lib", TYPICAL_LIB)
    netlist = os.path.join(results, "6_final.v")
    spef = os.path.join(results, "6_final.spef")
    for path in (liberty, netlist, spef, SDC):
        if not os.path.isfile(path):
            raise FlowError(f"{path} is missing")
    text = POWER_SCRIPT.format(liberty=liberty, netlist=netlist, design=DESIGN, spef=spef, sdc=SDC,
                               div_period=LOCK_DIV_PERIOD, bus=BUS_PORTS,
                               window_activity=2 / LOCK_WINDOW, window_duty=1 / LOCK_WINDOW,
                               groups=SEGMENT_GROUPS, segment_activity=2 / SEGMENT_GROUPS,
                               segment_duty=1 / SEGMENT_GROUPS)
    return session_power_mw(run_sta_script(work, "power_lock", text))


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def measure(work):
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    platform_dir = os.path.join(flow_home, "platforms", PLATFORM)
    if not os.path.isdir(platform_dir):
        raise FlowError(f"no {PLATFORM} platform under {flow_home}")

    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    log = os.path.join(work, "flow.log")
    with open(log, "w") as handle:
        result = subprocess.run([RUN, work], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, FLOW_HOME=flow_home))
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit {result.returncode}, see {log}")

    tail = os.path.join(PLATFORM, DESIGN, VARIANT)
    logs, reports, results = (os.path.join(work, folder, tail) for folder in ("logs", "reports", "results"))

    figures = {}
    figures["route_violations"] = route_violations(read(os.path.join(logs, "5_2_route.json")),
                                                   read(os.path.join(reports, "5_route_drc.rpt")))
    for corner in ("slow", "fast"):
        setup, hold = run_sta(work, results, platform_dir, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["power_mw"] = total_power_mw(read(os.path.join(reports, "6_finish.rpt")), "typ")
    figures["power_lock_mw"] = lock_power(work, results, platform_dir)
    return figures


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    os.makedirs(work, exist_ok=True)
    try:
        figures = measure(os.path.abspath(work))
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

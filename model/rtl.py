# ============================================================================
# rtl.py    Integral path latency counted from the RTL
# ============================================================================

import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The module that holds the accumulator, its sources and the probe's port
# connections. When pll_control takes the integral path over, only this block
# changes.
RTL_SOURCES = [os.path.join(ROOT, "rtl", "integral_path.sv")]
RTL_TOP     = "integral_path"
RTL_PORTS   = """
        .clk       (clock),
        .rst_n     (reset_n),
        .early     (early),
        .gain_k    (4'd2),
        .load      (1'b0),
        .load_code (10'd0),
        .code      (code),
        .therm     (),
        .bin       ()
"""

FIRST_FLIP = 3
LAST_FLIP  = 10
EDGES      = 20


class LatencyError(Exception):
    pass


PROBE = """`timescale 1ns / 1ps

module latency_probe;

    parameter int FLIP = -1;

    logic       clock   = 1'b0;
    logic       reset_n = 1'b1;
    logic       early   = 1'b0;
    logic [9:0] code;

    {top} dut ({ports});

    always #4 clock = ~clock;

    // early changes 1 ns after an edge, as the sampler's output does, so the
    // decision of edge FLIP is high and every other one low
    initial begin
        #1 reset_n = 1'b0;
        #1 reset_n = 1'b1;
        for (int edge_index = 0; edge_index < {edges}; edge_index++) begin
            @(posedge clock);
            #1;
            $display("edge %0d code %0d", edge_index, code);
            early = (edge_index == FLIP);
        end
        $finish;
    end

endmodule
"""


def _codes(directory, flip):
    probe = os.path.join(directory, "latency_probe.sv")
    with open(probe, "w") as handle:
        handle.write(PROBE.format(top=RTL_TOP, ports=RTL_PORTS, edges=EDGES))
    binary = os.path.join(directory, f"probe_{flip}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "latency_probe", "-P",
                               f"latency_probe.FLIP={flip}", "-o", binary, probe] + RTL_SOURCES,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LatencyError(f"the latency probe did not compile: {compiled.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    if run.returncode != 0:
        raise LatencyError(f"the latency probe failed: {run.stderr.strip()[:400]}")
    codes = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"edge (\d+) code (\d+)", line.strip())
        if match:
            codes[int(match.group(1))] = int(match.group(2))
    if sorted(codes) != list(range(EDGES)):
        raise LatencyError("the latency probe printed an incomplete code trace")
    return codes


def integral_latency(directory=None):
    """Reference cycles from the sampler's decision to the DAC code.

    A single high decision is placed at several edges and each trace is
    compared with the all-low one. The delta-sigma can hide a half-LSB
    difference for a cycle or two, so the shortest delay seen is the latency.
    """
    with tempfile.TemporaryDirectory(dir=directory) as work:
        reference = _codes(work, -1)
        delays = []
        for flip in range(FIRST_FLIP, LAST_FLIP + 1):
            codes = _codes(work, flip)
            changed = [edge for edge in range(EDGES) if codes[edge] != reference[edge]]
            if changed:
                if changed[0] <= flip:
                    raise LatencyError(f"the code moved at edge {changed[0]}, before the decision at {flip}")
                delays.append(changed[0] - flip)
    if not delays:
        raise LatencyError("no single decision ever reached the DAC code")
    return min(delays)

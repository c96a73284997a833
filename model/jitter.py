# ============================================================================
# jitter.py    Integrated jitter from sensitivities and device noise
# ============================================================================

"""Random jitter of the locked loop, estimated from simulated sensitivities
and device noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate. The ring's impulse
sensitivity comes from charge kicks in one transient, the device noise from
`.noise` at bias points held along the cycle, and the two are combined by
the impulse sensitivity function method (Hajimiri and Lee). The reference is
taken as noiseless.

The loop enters only through `transfers`, which the model bench passes from
the loop model. Called with one offset frequency (Hz) below half the
reference, it returns the power transfers |H|^2 from each injection point to
the output's timing (s):

    vco        free-running ring timing to output timing, high-pass
    tail       tail current (A) to output timing, through kvco and the loop
    detector   timing at the detector inputs to output timing, low-pass
    reference  reference timing to output timing
    decision   the sampler's +1/-1 output to output timing (optional)
    dac        DAC code in LSB to output timing (optional)

Without decision and dac, the sampler's quantization and the delta-sigma's
fraction are turned into DAC current and use the tail transfer. The
reference is noiseless, so its transfer is checked but carries no source.
The edges of the buffers, divider, PFD and sampler enter at the output and
the detector when the caller passes them (`estimate`, edges).
"""

import json
import os
import time

import numpy as np

from . import spice

BAND_HZ = (1e4, 62.5e6)

BAND_POINTS     = 4000
KICKS           = 24
KICK_SPACING    = 4
KICK_CHARGE     = 2e-15
KICK_WIDTH      = 10e-12
KICK_EDGE       = 5e-12
SETTLE_EDGES    = 1.5
START_SETTLE    = 10e-9
STEPS_PER_CYCLE = 200
PHASE_POINTS    = 12
RING_NODES      = 6
FIT_BAND_HZ     = (1e3, 1e8)
SILENT_DENSITY  = 1e-40
FREQUENCY_SLACK = 0.10
POINT_TOLERANCE = 0.01
SIGMA_TOLERANCE = 0.005
SIGMA_ROUNDS    = 20
PROBE_CYCLES    = 12
PROBE_STEPS     = 50
PROBE_CODES     = (256, 768)
RANGE_STEP      = 1.25
REPLAY_PERIODS  = 2

TRANSFER_KEYS = ("vco", "tail", "detector", "reference")
OUTPUT        = "output"
OPTIONAL_KEYS = ("decision", "dac")
PROBE_NODES   = ("ap", "bp", "an", "bn")
REPLAY_INPUT  = "clk_div"
HELD_NODES    = ("ap", "bp", "outp", "an", "bn", "outn", "tail")
TAIL_GROUPS   = ("bias", "dac", "pump")

# first operating point tried, 1001 MHz at the typical corner
DEFAULT_BAND  = 23
DEFAULT_CODE  = 464
DEFAULT_RANGE = 2
TAIL_GUESS    = 0.75


class JitterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Spectra and integration
# ----------------------------------------------------------------------------

def band_grid(band=BAND_HZ, points=BAND_POINTS):
    """Offset frequencies of the band. The top point stays a millionth below
    half the reference, where a sampled loop's transfer is not defined."""
    return np.geomspace(band[0], band[1] * (1 - 1e-6), points)


def integrate(frequencies, density):
    """Integral of a one-sided density over the grid it is given on."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or len(frequencies) < 2:
        raise JitterError("density and frequencies differ in length or are too short")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("density is negative or not finite")
    return float(np.trapezoid(density, frequencies))


def jitter_seconds(frequencies, timing_density):
    """rms jitter of an output timing density (s^2/Hz, one-sided)."""
    return np.sqrt(integrate(frequencies, timing_density))


def single_sideband_dbc(timing_density, f_out):
    phase = np.asarray(timing_density) * (2 * np.pi * f_out) ** 2
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def isf_on_grid(phases, values, points=360):
    """Periodic linear interpolation of sampled sensitivities onto a uniform
    grid of phases in cycles (0 to 1)."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values) or len(phases) < 4:
        raise JitterError("too few kicks for a sensitivity function")
    if not np.all(np.isfinite(values)):
        raise JitterError("a kick gave no finite phase shift")
    grid = np.arange(points) / points
    return grid, np.interp(grid, phases, values, period=1.0)


def isf_statistics(phases, values):
    """rms and dc of a sampled sensitivity function over one cycle."""
    _, curve = isf_on_grid(phases, values)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def edge_steps(edges, kicks, settle_edges=SETTLE_EDGES):
    """Phase steps of an oscillator's edge times at each kick.

    The edges are fitted with one period, a slow quadratic drift and a step
    after each kick, leaving out the edges that fall within settle_edges
    periods after a kick while its amplitude disturbance dies away. Returns
    (period, steps in s, rms residual in s); a positive step is a delay.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(edges) < 8 or len(kicks) == 0:
        raise JitterError("too few edges or no kicks")
    period = np.median(np.diff(edges))
    index = np.arange(len(edges), dtype=float)
    keep = np.ones(len(edges), dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + settle_edges * period))
    after = (edges[:, None] > kicks[None, :]).astype(float)
    middle = index.mean()
    scale = max(index[-1] - middle, 1.0)
    columns = [np.ones_like(index), index, ((index - middle) / scale) ** 2]
    design = np.column_stack(columns + [after[:, k] for k in range(len(kicks))])[keep]
    if design.shape[0] <= design.shape[1] or np.linalg.matrix_rank(design) < design.shape[1]:
        raise JitterError("too few settled edges between kicks to fit the steps")
    solution, _, _, _ = np.linalg.lstsq(design, edges[keep], rcond=None)
    residual = edges[keep] - design @ solution
    return float(solution[1]), solution[3:], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, reference_edges, period):
    """Phase in cycles of each kick after the last reference edge before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    phases = []
    for kick in kicks:
        before = reference_edges[reference_edges <= kick]
        if len(before) == 0:
            raise JitterError(f"no reference edge before the kick at {kick:.4e} s")
        phases.append((kick - before[-1]) / period)
    return np.mod(np.array(phases), 1.0)


def crossings(time, signal, rising=True):
    """Times at which signal crosses zero, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) * (1 if rising else -1)
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    s0, s1 = signal[index], signal[index + 1]
    return time[index] - s0 * (time[index + 1] - time[index]) / (s1 - s0)


# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------

def fit_white_flicker(frequencies, density):
    """White level W and flicker coefficient K of S(f) = W + K / f, fitted
    with equal relative weight at every frequency. Corner is K / W."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) < 3 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise JitterError("a noise spectrum is empty, zero or not finite")
    design = np.column_stack([1 / density, 1 / (frequencies * density)])
    solution, _, _, _ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    white, flicker = np.maximum(solution, 0.0)
    return float(white), float(flicker)


def ring_phase_noise(frequencies, sensitivity, white, flicker, nodes=RING_NODES):
    """Free-running ring phase noise (rad^2/Hz, one-sided), white and flicker.

    sensitivity is dphi/dq (rad/C) at each held bias point of one node, and
    white[d][p] and flicker[d][p] are device d's current noise into that node
    at point p (W in A^2/Hz, K in A^2). Every node of the ring is taken to
    contribute as the measured one does. White noise reaches the phase
    through the rms of the effective sensitivity, flicker through its mean.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if white.shape[1] != len(sensitivity) or flicker.shape != white.shape:
        raise JitterError("noise and sensitivity points differ")
    omega_squared = (2 * np.pi * frequencies) ** 2
    white_gain = nodes * np.sum(np.mean(sensitivity[None, :] ** 2 * white, axis=1))
    flicker_gain = nodes * np.sum(np.mean(sensitivity[None, :] * np.sqrt(flicker), axis=1) ** 2)
    return white_gain / omega_squared, flicker_gain / frequencies / omega_squared


# ----------------------------------------------------------------------------
# Quantization
# ----------------------------------------------------------------------------

def delta_sigma_code(frequencies, f_ref):
    """Code density (LSB^2/Hz) of a first-order delta-sigma's fraction
    error, one LSB uniform and shaped by (1 - z^-1)."""
    x = np.asarray(frequencies, dtype=float) / f_ref
    return 1 / 12 * 2 / f_ref * (2 * np.sin(np.pi * x)) ** 2


def decision_density(frequencies, f_ref):
    """Density (1/Hz) of the sampler's quantization error. The +1/-1
    decision is the bang-bang gain times the timing error plus a white error
    of variance 1 - 2/pi."""
    return np.full(np.shape(frequencies), (1 - 2 / np.pi) * 2 / f_ref)


def delta_sigma_current(frequencies, lsb_a, f_ref):
    """The delta-sigma's fraction error as DAC current (A^2/Hz), held for a
    reference period."""
    x = np.asarray(frequencies, dtype=float) / f_ref
    return lsb_a ** 2 * delta_sigma_code(frequencies, f_ref) * np.sinc(x) ** 2


def bang_bang_current(frequencies, lsb_a, gear_k, f_ref):
    """The sampler's quantization error as DAC current (A^2/Hz). The
    integral path adds 2^-k LSB of it each reference cycle, so the DAC
    carries it integrated."""
    x = np.asarray(frequencies, dtype=float) / f_ref
    step = 2.0 ** -gear_k * lsb_a
    return step ** 2 * decision_density(frequencies, f_ref) * np.sinc(x) ** 2 \
        / (2 * np.sin(np.pi * x)) ** 2


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------

def check_transfers(frequencies, transfers):
    """Transfers on the grid, one frequency at a time, so that a loop model
    evaluated point by point serves as well as a vectorized one."""
    rows = [transfers(float(frequency)) for frequency in frequencies]
    missing = [key for key in TRANSFER_KEYS if key not in rows[0]]
    if missing:
        raise JitterError(f"transfers lack {', '.join(missing)}")
    checked = {}
    for key in TRANSFER_KEYS + OPTIONAL_KEYS:
        if key not in rows[0]:
            continue
        try:
            values = np.array([float(row[key]) for row in rows])
        except (KeyError, TypeError, ValueError):
            raise JitterError(f"transfer {key} is not one number at every frequency")
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise JitterError(f"transfer {key} is negative or not finite")
        checked[key] = values
    return checked


def quantization_inputs(frequencies, transfers, params):
    """Injection points and densities of the sampler's quantization and the
    delta-sigma's fraction: through the loop model's own decision and dac
    transfers where it gives them, else as DAC current on tail."""
    f_ref = params["f_ref_hz"]
    if "decision" in transfers and "dac" in transfers:
        return {"bang_bang":   ("decision", decision_density(frequencies, f_ref)),
                "delta_sigma": ("dac", delta_sigma_code(frequencies, f_ref))}
    return {"bang_bang":   ("tail", bang_bang_current(frequencies, params["dac_lsb_a"],
                                                      params["gear_k"], f_ref)),
            "delta_sigma": ("tail", delta_sigma_current(frequencies, params["dac_lsb_a"], f_ref))}


def combine(frequencies, inputs, transfers):
    """Output timing densities, and rms jitter (s) by source and in total.
    inputs maps a source to (injection point, density at that point). A
    source injected at the output itself passes unchanged."""
    output = {name: inputs[name][1] * (1.0 if inputs[name][0] == OUTPUT else transfers[inputs[name][0]])
              for name in inputs}
    seconds = {name: jitter_seconds(frequencies, output[name]) for name in output}
    total = float(np.sqrt(np.sum([value ** 2 for value in seconds.values()])))
    return output, seconds, total


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def netlist_text(path, seen=None):
    """Text of a netlist with its .include files read in."""
    seen = seen or set()
    path = os.path.abspath(path)
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                target = os.path.join(os.path.dirname(path), words[1].strip("'\""))
                lines.append(netlist_text(target, seen))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def subckt_lines(text, name):
    """Logical lines of a subcircuit from .subckt to .ends."""
    logical = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        elif line:
            logical.append(line)
    for start, line in enumerate(logical):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            for stop in range(start + 1, len(logical)):
                if logical[stop].split()[0].lower() == ".ends":
                    return logical[start:stop + 1]
            raise JitterError(f"subcircuit {name} has no .ends")
    raise JitterError(f"subcircuit {name} is not in the netlist")


def ports(text, name):
    if name == "ring_probe":
        return ports(text, "ring") + list(PROBE_NODES)
    return [word for word in subckt_lines(text, name)[0].split()[2:] if "=" not in word]


def plain(port):
    return port.replace("[", "").replace("]", "").lower()


def instance(text, label, name, nodes):
    """An instance line whose ports are connected by name; nodes maps a port
    (brackets dropped) to its net, and any other port keeps its own name."""
    return f"{label} " + " ".join(nodes.get(plain(port), plain(port)) for port in ports(text, name)) \
        + f" {name}"


def probe_ring(text):
    """The ring with its inner stage outputs brought out as ports, so that a
    kick and the held bias points can reach them."""
    lines = subckt_lines(text, "ring")
    body = " ".join(lines[1:-1]).split()
    missing = [node for node in PROBE_NODES if node not in body]
    if missing:
        raise JitterError(f"the ring has no node {', '.join(missing)}")
    header = lines[0].split()
    header[1] = "ring_probe"
    return "\n".join([" ".join(header + list(PROBE_NODES))] + lines[1:-1] + [".ends ring_probe"])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def control_levels(code):
    return spice.code_levels(code, JitterError)


def static_levels(band, code, range_code, ratio):
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    levels.update(control_levels(code))
    levels.update({"range1": (range_code >> 1) & 1, "range0": range_code & 1})
    levels.update({"ratio1": ((ratio - 6) >> 1) & 1, "ratio0": (ratio - 6) & 1})
    levels.update({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "enable": 1})
    return levels


def sources(levels, used):
    return "\n".join(f"V{name} {name} 0 {'{vdd}' if level else '0'}"
                     for name, level in levels.items() if name in used)


def tail_blocks(text):
    return [
        instance(text, "xbias", "bias", {"vss": "0"}),
        instance(text, "xdac", "current_dac", {"vss": "0"}),
        instance(text, "xpump", "charge_pump", {"vss": "0"}),
        "xw_tail    tail    0 cparasitic c=8f",
        "xw_pbias   pbias   0 cparasitic c=15f",
        "xw_nbias   nbias   0 cparasitic c=8f",
        "xw_nbuffer nbuffer 0 cparasitic c=6f",
    ]


def used_nets(lines):
    return {word for line in lines for word in line.split()[1:]}


def kick_source(kicks, charge):
    current = charge / (KICK_WIDTH + KICK_EDGE)
    points = ["0 0"]
    for kick in kicks:
        start = kick - KICK_WIDTH / 2 - KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_WIDTH:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_WIDTH:.6e} 0"]
    return "Ikick 0 ap pwl(" + " ".join(points) + ")"


def isf_deck(header, netlist, text, levels, kicks, charge, stop, step, tail, edges=None,
             gmin_stepping=True):
    blocks = tail_blocks(text) + [
        instance(text, "xring", "ring_probe", {"vss": "0", "tail": "tail_ring"}),
        "Vtail_meter tail tail_ring 0",
        instance(text, "xbufout", "output_buffer",
                 {"vss": "0", "nbias": "nbuffer", "inp": "outp", "inn": "outn", "out": "clk_out"}),
        instance(text, "xbufdiv", "output_buffer",
                 {"vss": "0", "nbias": "nbuffer", "inp": "outp", "inn": "outn", "out": "clk_div"}),
        instance(text, "xdivider", "divider", {"vss": "0", "clk": "clk_div", "div": "div_raw"}),
        "xw_outp    outp    0 cparasitic c=3f",
        "xw_outn    outn    0 cparasitic c=3f",
        "xw_clkdiv  clk_div 0 cparasitic c=3f",
        "xw_divraw  div_raw 0 cparasitic c=1.5f",
        "Cload clk_out 0 200f",
    ]
    saved = " ".join(f"v({node})" for node in HELD_NODES) + " i(vtail_meter)"
    extra = []
    if edges is not None:
        held = oscillator_nets(text, edges)
        extra = [f"wrdata isf_edges.txt {' '.join(f'v({net})' for net in held)}"]
        saved += " " + " ".join(f"v({net})" for net in held)
    return "\n".join([
        "Ovesta ring impulse sensitivity from charge kicks",
        f".include {header}",
        f".include {netlist}",
        probe_ring(text),
        "Vdd vdd 0 {vdd}",
        sources(levels, used_nets(blocks)),
        *blocks,
        "* kicks into the first stage's output, a bench stimulus only",
        kick_source(kicks, charge) if len(kicks) else "",
        ".ic v(ap)=0.6 v(an)=0 v(bp)=0 v(bn)=0.6 v(outp)=0.6 v(outn)=0",
        f".ic v(tail)={tail:.4f} v(dump)={tail:.4f}",
        ".option method=trap" + ("" if gmin_stepping else " gminsteps=0"),
        ".control",
        f"save {saved}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata isf.txt {' '.join(f'v({node})' for node in HELD_NODES)} i(vtail_meter)",
        *extra,
        ".endc",
        ".end",
        "",
    ])


def replay_lines(text, edges):
    """The divider with the kit buffer on div and its loads."""
    return [
        instance(text, "xdivider", "divider", {"vss": "0", "clk": REPLAY_INPUT, "div": "div_raw"}),
        "xw_divraw  div_raw 0 cparasitic c=1.5f",
        *edges.lines,
    ]


def replay_nets(text, edges):
    """The edge nets that the replay holds: those of its own instances and
    nets, less the clock that drives it."""
    lines = replay_lines(text, edges)
    labels = {line.split()[0].lower() for line in lines if not line.startswith("*")}
    used = used_nets(lines)
    return [net for net in edges.nets if net != REPLAY_INPUT
            and (net.split(".")[0] in labels if "." in net else net in used)]


def oscillator_nets(text, edges):
    """The edge nets that the sensitivity run holds."""
    replayed = replay_nets(text, edges)
    return [net for net in edges.nets if net not in replayed]


def replay_deck(header, netlist, text, levels, edges, time, clock, stop, step):
    """The divided path from the recorded clk_div onwards, so that the
    PFD and sampler that load div stay out of the long sensitivity run."""
    blocks = replay_lines(text, edges)
    saved = " ".join(f"v({net})" for net in replay_nets(text, edges))
    pairs = [f"{moment:.9e}, {value:.6e}" for moment, value in zip(time, clock)]
    points = ["+ " + ", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "\n".join([
        "Ovesta divider and div loads replayed from the sensitivity run",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.stdcell_netlist()}",
        "Vdd vdd 0 {vdd}",
        sources(levels, used_nets(blocks)),
        "* a behavioural source, because a PWL source's breakpoints would cut every step to a tenth",
        f"Bclock {REPLAY_INPUT} 0 v = pwl(time,",
        *[line + "," for line in points[:-1]],
        points[-1],
        "+ )",
        *blocks,
        ".option method=trap",
        ".control",
        f"save {saved}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata replay.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


def ring_noise_deck(header, netlist, text, levels, points):
    """Ring alone with its nodes held at each bias point of the cycle; the
    current into ap is read through a unit transresistance."""
    ring = instance(text, "xring", "ring_probe", {"vss": "0"})
    lines = [
        "Ovesta ring device noise at held bias points",
        f".include {header}",
        f".include {netlist}",
        probe_ring(text),
        "Vdd vdd 0 {vdd}",
        sources(levels, used_nets([ring])),
        ring,
    ]
    first = points[0]
    for node in HELD_NODES:
        extra = " ac 1" if node == "ap" else ""
        lines.append(f"Vhold_{node} {node} 0 dc {first[node]:.5f}{extra}")
    lines += [
        "Hsense sense 0 Vhold_ap 1",
        ".control",
        "set filetype=ascii",
    ]
    for number, point in enumerate(points):
        lines += [f"alter vhold_{node} dc = {point[node]:.5f}" for node in HELD_NODES]
        lines += [
            "noise v(sense) vhold_ap dec 8 1k 1g 1",
            "setplot previous",
            f"write noise_{number}.raw",
            "ac lin 1 100meg 100meg",
            f"wrdata capacitance_{number}.txt imag(i(vhold_ap))",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tail_noise_deck(header, netlist, text, levels, tail):
    blocks = tail_blocks(text)
    return "\n".join([
        "Ovesta tail current noise of bias, DAC and pump",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        sources(levels, used_nets(blocks)),
        *blocks,
        f"Vhold_tail tail 0 dc {tail:.5f} ac 1",
        "Hsense sense 0 Vhold_tail 1",
        ".control",
        "set filetype=ascii",
        "noise v(sense) vhold_tail dec 8 1k 1g 1",
        "setplot previous",
        "write tail_noise.raw",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Simulator runs and their output
# ----------------------------------------------------------------------------

def write_spiceinit(directory):
    """The kit's compiled models and one thread, unless the caller's run
    folder already has its own start-up file."""
    if not os.path.exists(os.path.join(directory, ".spiceinit")):
        spice.write_spiceinit(directory)


def run_ngspice(deck, name, directory):
    spice.run(deck, name, directory, JitterError)


def read_columns(path, count):
    """Vectors of a wrdata file of count vectors, each after its own time
    column."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2 * count:
                    raise JitterError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
                rows.append([float(field) for field in fields])
    except ValueError:
        raise JitterError(f"{path}: unreadable number")
    except OSError as error:
        raise JitterError(f"{path}: {error.strerror}")
    if len(rows) < 1:
        raise JitterError(f"{path}: no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: a value is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file of one real plot."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise JitterError(f"{path}: {error.strerror}")
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(variables)]
        values = []
        for line in lines[lines.index("Values:") + 1:]:
            words = line.split()
            if not words:
                continue
            values.append(float(words[-1]))
    except (StopIteration, ValueError, IndexError):
        raise JitterError(f"{path}: not an ASCII raw file of one plot")
    if len(values) != variables * points or points < 3:
        raise JitterError(f"{path}: {len(values)} values for {variables} vectors of {points} points")
    table = np.array(values).reshape(points, variables)
    if not np.all(np.isfinite(table)):
        raise JitterError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_densities(vectors):
    """Frequencies and each device's output noise power density from a
    .noise plot. A device's total is the vector that no other vector names
    as its prefix; the totals must add up to the output spectrum."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise JitterError("the noise plot has no frequency or output spectrum")
    names = [name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = [name for name in names
              if not any(name[:cut] in known for cut, letter in enumerate(name) if letter == "_")]
    densities = {name: vectors["onoise_" + name] ** 2 for name in totals}
    if not densities:
        raise JitterError("the noise plot has no device contributions")
    total = sum(densities.values())
    spectrum = vectors["onoise_spectrum"] ** 2
    if np.max(np.abs(total - spectrum) / spectrum) > 0.02:
        raise JitterError("the device contributions do not add up to the output noise")
    return vectors["frequency"], densities


def group_of(device):
    """Block of a device from its instance path (n.xdac.xm3.nsg13_lv_pmos)."""
    words = device.split(".")
    if len(words) < 2:
        return "other"
    return {"xbias": "bias", "xdac": "dac", "xpump": "pump", "xring": "ring"}.get(words[1], "other")


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def oscillator_edges(header, netlist, text, levels, directory, edges, span, step):
    """Waveforms of every edge net over the last span of the sensitivity
    run, the divided path from its replay, in one wrdata file."""
    held = oscillator_nets(text, edges)
    replayed = replay_nets(text, edges)
    if REPLAY_INPUT not in held:
        raise JitterError(f"the sensitivity run holds no {REPLAY_INPUT} to replay the divider from")
    path = os.path.join(directory, "isf_edges.txt")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"{path}: unreadable ({error})")
    if data.shape[1] != 2 * len(held) or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: {data.shape[1]} columns for {len(held)} vectors, or not finite")
    time = data[:, 0]
    waves = {net: data[:, 2 * index + 1] for index, net in enumerate(held)}

    inside = time >= time[-1] - span
    shift = time[inside][0]
    run_ngspice(replay_deck(header, netlist, text, levels, edges, time[inside] - shift,
                            waves[REPLAY_INPUT][inside], time[-1] - shift, step), "replay", directory)
    replay_time, columns = read_columns(os.path.join(directory, "replay.txt"), len(replayed))
    merged_time = time[inside]
    merged = {net: waves[net][inside] for net in held}
    merged.update({net: np.interp(merged_time, replay_time + shift, column)
                   for net, column in zip(replayed, columns)})

    merged_path = os.path.join(directory, "oscillator_edges.txt")
    table = [column for net in edges.nets for column in (merged_time, merged[net])]
    np.savetxt(merged_path, np.column_stack(table), fmt="%.15e")
    return merged_path


def measure_isf(header, netlist, text, levels, directory, f_out, f_ref, edges=None):
    period = 1 / f_out
    step = period / STEPS_PER_CYCLE
    first = START_SETTLE + 3 * period
    kicks = np.array([first + (k * KICK_SPACING + k / KICKS) * period for k in range(KICKS)])
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    # Source stepping finds the held start in a quarter of the time that gmin
    # stepping takes, and the same point, so gmin stepping is only the fallback.
    try:
        run_ngspice(isf_deck(header, netlist, text, levels, kicks, KICK_CHARGE, stop, step, TAIL_GUESS, edges,
                             gmin_stepping=False), "isf", directory)
    except JitterError:
        run_ngspice(isf_deck(header, netlist, text, levels, kicks, KICK_CHARGE, stop, step, TAIL_GUESS, edges),
                    "isf", directory)
    times, columns = read_columns(os.path.join(directory, "isf.txt"), len(HELD_NODES) + 1)
    waves = dict(zip(HELD_NODES + ("tail_current",), columns))

    settled = times > START_SETTLE
    ring_edges = crossings(times, waves["outp"] - waves["outn"])
    ring_edges = ring_edges[ring_edges > START_SETTLE]
    reference = crossings(times, waves["ap"] - waves["an"])
    measured, steps, residual = edge_steps(ring_edges, kicks)
    if abs(measured * f_out - 1) > FREQUENCY_SLACK:
        raise JitterError(f"the ring runs at {1e-6 / measured:.1f} MHz, not near "
                          f"{f_out * 1e-6:.1f} MHz, so the band and code do not fit")
    phases = kick_phases(kicks, reference, measured)
    sensitivity = -2 * np.pi * steps / measured / KICK_CHARGE

    # bias points of one clean cycle before the first kick
    clean = reference[(reference > START_SETTLE) & (reference < kicks[0] - measured)]
    if len(clean) == 0:
        raise JitterError("no clean cycle of the ring before the first kick")
    start = clean[-1]
    grid = start + np.arange(PHASE_POINTS) / PHASE_POINTS * measured
    points = [{node: float(np.interp(moment, times, waves[node])) for node in HELD_NODES}
              for moment in grid]
    swing = np.ptp(waves["ap"][settled & (times < kicks[0])])
    cycle = (times >= start) & (times <= start + measured)
    tail = float(np.trapezoid(waves["tail"][cycle], times[cycle]) / np.ptp(times[cycle]))
    current = float(np.trapezoid(waves["tail_current"][cycle], times[cycle]) / np.ptp(times[cycle]))
    path = None
    if edges is not None:
        path = oscillator_edges(header, netlist, text, levels, directory, edges, REPLAY_PERIODS / f_ref, step)
    return {
        "period": measured, "phases": phases, "sensitivity": sensitivity,
        "residual": residual, "points": points, "swing": swing, "tail": tail, "tail_current": current,
        "drift": float(np.ptp(waves["tail"][settled])), "edges": path,
    }


def measure_ring_noise(header, netlist, text, levels, directory, points):
    run_ngspice(ring_noise_deck(header, netlist, text, levels, points), "ring_noise", directory)
    white, flicker, capacitance, groups = {}, {}, [], {}
    for number in range(len(points)):
        frequencies, densities = device_densities(
            read_ascii_raw(os.path.join(directory, f"noise_{number}.raw")))
        inside = (frequencies >= FIT_BAND_HZ[0]) & (frequencies <= FIT_BAND_HZ[1])
        for device, density in densities.items():
            white.setdefault(device, np.zeros(len(points)))
            flicker.setdefault(device, np.zeros(len(points)))
            if np.max(density[inside]) > SILENT_DENSITY:
                white[device][number], flicker[device][number] = \
                    fit_white_flicker(frequencies[inside], np.maximum(density[inside], SILENT_DENSITY))
        _, (current,) = read_columns(os.path.join(directory, f"capacitance_{number}.txt"), 1)
        capacitance.append(abs(current[0]) / (2 * np.pi * 1e8))
    for device in white:
        kind = "pmos" if "pmos" in device else "nmos" if "nmos" in device else None
        if kind is None:
            continue
        group = groups.setdefault(kind, [0.0, 0.0])
        group[0] += float(np.mean(white[device]))
        group[1] += float(np.mean(flicker[device]))
    return white, flicker, float(np.mean(capacitance)), groups


def measure_tail_noise(header, netlist, text, levels, directory, tail, frequencies):
    run_ngspice(tail_noise_deck(header, netlist, text, levels, tail), "tail_noise", directory)
    simulated, densities = device_densities(read_ascii_raw(os.path.join(directory, "tail_noise.raw")))
    if simulated[0] > frequencies[0] or simulated[-1] < frequencies[-1]:
        raise JitterError("the tail noise run does not span the band")
    grouped = {group: np.zeros_like(simulated) for group in TAIL_GROUPS}
    for device, density in densities.items():
        group = group_of(device)
        if group not in grouped:
            raise JitterError(f"tail noise from {device}, which is in no tail block")
        grouped[group] += density
    return {group: np.exp(np.interp(np.log(frequencies), np.log(simulated),
                                    np.log(np.maximum(density, 1e-300))))
            for group, density in grouped.items()}


def ring_frequency(header, netlist, text, directory, params, point, runs):
    """Frequency of the ring without kicks at (band, code, range)."""
    if point not in runs:
        band, code, range_code = point
        period = 1 / params["f_out_hz"]
        stop = START_SETTLE + PROBE_CYCLES * period
        levels = static_levels(band, code, range_code, params["ratio"])
        deck = isf_deck(header, netlist, text, levels, [], 0.0, stop, period / PROBE_STEPS, TAIL_GUESS)
        run_ngspice(deck, "probe", directory)
        times, columns = read_columns(os.path.join(directory, "isf.txt"), len(HELD_NODES) + 1)
        edges = crossings(times, columns[HELD_NODES.index("outp")] - columns[HELD_NODES.index("outn")])
        edges = edges[edges > START_SETTLE]
        if len(edges) < 4:
            raise JitterError(f"the ring does not run at band {band}, code {code}, range {range_code}")
        runs[point] = (len(edges) - 1) / (edges[-1] - edges[0])
    return runs[point]


def find_operating_point(header, netlist, text, directory, params):
    """Band, code and range at which the ring runs at the output frequency.

    The typical corner's point is tried first. Otherwise the band is bisected
    at mid-code (a larger band is slower), the range is stepped when the
    bank cannot reach the target, and the code is interpolated between two
    runs in the chosen band.
    """
    target = params["f_out_hz"]
    runs = {}

    def measure(band, code, range_code):
        return ring_frequency(header, netlist, text, directory, params, (band, code, range_code), runs)

    ratio = measure(DEFAULT_BAND, DEFAULT_CODE, DEFAULT_RANGE) / target
    if abs(ratio - 1) < POINT_TOLERANCE:
        return DEFAULT_BAND, DEFAULT_CODE, DEFAULT_RANGE, len(runs)

    # ranges step the current by about 25%, and the ring follows it closely
    range_code = int(np.clip(DEFAULT_RANGE - round(np.log(ratio) / np.log(RANGE_STEP)), 0, 3))
    tried = set()
    while True:
        tried.add(range_code)
        band = 0
        for bit in range(4, -1, -1):
            if measure(band | (1 << bit), 512, range_code) >= target:
                band |= 1 << bit
        if band == 0 and measure(0, 512, range_code) < target and range_code < 3:
            range_code += 1
        elif band == 31 and range_code > 0:
            range_code -= 1
        else:
            break
        if range_code in tried:
            raise JitterError(f"no range puts {target * 1e-6:.0f} MHz inside the band bank")
    low, high = (measure(band, code, range_code) for code in PROBE_CODES)
    if not high > low:
        raise JitterError(f"the ring does not speed up with the DAC code in band {band}")
    code = PROBE_CODES[0] + (target - low) / (high - low) * (PROBE_CODES[1] - PROBE_CODES[0])
    return band, int(np.clip(round(code), 0, 1023)), range_code, len(runs)


def source_densities(params, directory, header, netlist, vdd, frequencies,
                     band=None, code=None, range_code=None, edges=None):
    """Each device source's density at its injection point on the grid (s^2/Hz
    of ring timing, A^2/Hz on tail), with the run's figures and the
    sensitivity samples. The simulations are here, so a caller can combine
    the same sources with several sets of transfers."""
    started = time.time()
    os.makedirs(directory, exist_ok=True)
    write_spiceinit(directory)
    f_out = params["f_out_hz"]
    text = netlist_text(netlist)
    probes = 0
    if None in (band, code, range_code):
        band, code, range_code, probes = find_operating_point(header, netlist, text, directory, params)
    levels = static_levels(band, code, range_code, params["ratio"])

    isf = measure_isf(header, netlist, text, levels, directory, f_out, params["f_ref_hz"], edges)
    if isf["swing"] > 1.1 * vdd:
        raise JitterError(f"the ring node swings {isf['swing']:.2f} V on a {vdd:.2f} V supply")
    order = np.argsort(isf["phases"])
    point_phases = np.arange(PHASE_POINTS) / PHASE_POINTS
    sensitivity = np.interp(point_phases, isf["phases"][order], isf["sensitivity"][order], period=1.0)

    white, flicker, capacitance, groups = measure_ring_noise(
        header, netlist, text, levels, directory, isf["points"])
    ring_white, ring_flicker = ring_phase_noise(
        frequencies, sensitivity, list(white.values()), list(flicker.values()))
    tail = measure_tail_noise(header, netlist, text, levels, directory, isf["tail"], frequencies)

    to_timing = 1 / (2 * np.pi * f_out) ** 2
    inputs = {
        "ring_white":   ("vco", ring_white * to_timing),
        "ring_flicker": ("vco", ring_flicker * to_timing),
        "tail_bias":    ("tail", tail["bias"]),
        "tail_dac":     ("tail", tail["dac"]),
        "tail_pump":    ("tail", tail["pump"]),
    }

    charge_max = capacitance * isf["swing"]
    isf_rms, isf_dc = isf_statistics(isf["phases"], isf["sensitivity"] * charge_max)
    figures = {
        "ring_mhz": 1e-6 / isf["period"], "tail_v": isf["tail"], "tail_drift_v": isf["drift"],
        "tail_ua": isf["tail_current"] * 1e6,
        "band": band, "code": code, "range": range_code, "ring_probes": probes,
        "isf_rms": isf_rms, "isf_dc": isf_dc, "charge_max_fc": charge_max * 1e15,
        "fit_residual_ps": isf["residual"] * 1e12,
    }
    for kind, (level, coefficient) in groups.items():
        figures[f"{kind}_white_a2hz"] = level
        figures[f"{kind}_corner_hz"] = coefficient / level if level > 0 else 0.0

    # buffers, divider and detectors, from the run's last reference periods
    if edges is not None:
        edge_inputs, edge_figures = edges.sources(isf["edges"], frequencies)
        for name, (injection, density) in edge_inputs.items():
            if injection not in (OUTPUT,) + TRANSFER_KEYS:
                raise JitterError(f"source {name} enters at {injection}, which has no transfer")
            if np.shape(density) != np.shape(frequencies):
                raise JitterError(f"source {name} is not on the band's grid")
            inputs[name] = (injection, np.asarray(density, dtype=float))
        figures["edges"] = edge_figures
    figures["simulation_seconds"] = time.time() - started
    samples = {"isf_phase": [float(value) for value in isf["phases"][order]],
               "isf": [float(value) for value in isf["sensitivity"][order] * charge_max]}
    return inputs, figures, samples


def estimate(params, directory, header, netlist, vdd, transfers,
             band=None, code=None, range_code=None, report=None, transfers_at=None, edges=None):
    """Integrated jitter (ps rms, 10 kHz to 62.5 MHz) by source and in total.

    band, code and range_code set the ring's operating point at lock, and
    are found from short ring runs when they are not given. report, if
    given, is a path for the table of output phase noise by source. The
    run's figures and the sensitivity samples go to jitter.json in the run
    folder. vdd is the supply that the header's {vdd} parameter carries and
    is used only to check the run.

    transfers_at, if given, maps an rms timing error (s) to the transfers at
    that error's bang-bang gain. The estimate then starts from transfers and
    repeats with the total it finds until the two agree, because the
    sampler's gain depends on the loop's own random jitter.

    edges, if given, adds the timing noise of the buffers, divider and
    detectors. Its lines join a replay of the divider, driven by the
    sensitivity run's clk_div over its last reference periods, and its
    sources() reads the waveforms of its nets from the two runs, returning
    each source as (injection point, density on the grid), where the point
    is a transfer's key or OUTPUT, with the figures of its runs.
    """
    frequencies = band_grid()
    gains = check_transfers(frequencies, transfers)
    inputs, figures, samples = source_densities(params, directory, header, netlist, vdd, frequencies,
                                                band, code, range_code, edges)
    free_running = inputs["ring_white"][1] + inputs["ring_flicker"][1]
    output, seconds, total, rounds = settle_sigma(frequencies, inputs, gains, params, transfers_at)
    figures["sigma_rounds"] = rounds

    with open(os.path.join(directory, "jitter.json"), "w") as handle:
        json.dump({"figures": figures, "samples": samples}, handle, indent=1)
    if report:
        write_table(report, frequencies, free_running, output, params["f_out_hz"])
    return {
        "total_ps": total * 1e12,
        "sources": {name: value * 1e12 for name, value in seconds.items()},
        "band_hz": BAND_HZ,
    }


def settle_sigma(frequencies, inputs, gains, params, transfers_at=None):
    """Combine the sources, and with transfers_at repeat at the total's
    bang-bang gain until the total moves by less than SIGMA_TOLERANCE."""
    def once(gains):
        sources = dict(inputs)
        sources.update(quantization_inputs(frequencies, gains, params))
        return combine(frequencies, sources, gains)

    output, seconds, total = once(gains)
    if transfers_at is None:
        return output, seconds, total, 0
    for rounds in range(1, SIGMA_ROUNDS + 1):
        output, seconds, settled = once(check_transfers(frequencies, transfers_at(total)))
        if abs(settled - total) <= SIGMA_TOLERANCE * settled:
            return output, seconds, settled, rounds
        total = settled
    raise JitterError(f"the total did not settle with the bang-bang gain in {SIGMA_ROUNDS} rounds")


def write_table(path, frequencies, free_running, output, f_out):
    """Output phase noise by source as single-sideband dBc/Hz, with the
    free-running ring beside it."""
    names = list(output)
    total = sum(output.values())
    columns = [frequencies, single_sideband_dbc(free_running, f_out)] \
        + [single_sideband_dbc(output[name], f_out) for name in names] \
        + [single_sideband_dbc(total, f_out)]
    header = ",".join(["frequency_hz", "free_running_ring"] + names + ["total"])
    np.savetxt(path, np.column_stack(columns)[::20], delimiter=",", header=header,
               comments="", fmt="%.6g")

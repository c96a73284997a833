# ============================================================================
# edges.py    Timing noise of the buffers, divider, PFD and sampler
# ============================================================================

"""Random timing noise of the driven edges, estimated from simulated
sensitivities and device noise.

A node that switches is charged by its driver's current I for the time of
its ramp, and a charge q added on the way moves its crossing by q / I.
Device current noise of one-sided density W + K / f into the node over a
ramp of length w then gives an edge a white variance W w / 2 / I^2 and a
flicker density (w / I)^2 K / f. The ramp and the node voltages come from a
transient of the block in place, and I, W and K from an operating point and
`.noise` with every switching gate net of the block held at its voltage at
the crossing. Nets that drive no gate, such as the middle of a stack, are
left free, so that their devices' noise reaches the gate net above them.

The sampler has no edge of its own to time. Its input noise is the
differential current noise into its two integrating nodes, referred to the
timing of div through the transadmittance from div and the slope of div, and
averaged over the integration window.
"""

import os

import numpy as np

from . import jitter, spice

DETECTOR_START     = 2e-9
DETECTOR_AFTER     = 2e-9
DETECTOR_STEP      = 2e-12
SOURCE_OHMS        = 1000
CLOCK_EDGE         = 50e-12
SETTLE             = 10e-9
SWITCHING_SWING    = 0.25
RAMP_START         = 0.1
WINDOW_SLACK       = 0.1
FIT_BAND_HZ        = (1e3, 1e8)
SILENT_DENSITY     = 1e-40
AC_HZ              = 1e8
TRANSADMITTANCE_HZ = 1e6

KIT_BUFFER = "sg13g2_buf_8"
SUPPLIES   = ("vdd", "0")


class EdgeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising=None):
    """Times at which wave crosses level, linearly interpolated, with the
    direction of each (+1 rising, -1 falling). rising picks one direction."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(wave, dtype=float) - level
    index = np.nonzero(np.sign(shifted[:-1]) != np.sign(shifted[1:]))[0]
    index = index[(shifted[index] != 0) | (index == 0)]
    s0, s1 = shifted[index], shifted[index + 1]
    keep = s1 != s0
    index, s0, s1 = index[keep], s0[keep], s1[keep]
    times = time[index] - s0 * (time[index + 1] - time[index]) / (s1 - s0)
    directions = np.where(s1 > s0, 1, -1)
    if rising is not None:
        wanted = directions == (1 if rising else -1)
        return times[wanted], directions[wanted]
    return times, directions


def last_crossing(time, wave, level, before, after=-np.inf, rising=None):
    times, directions = crossings(time, wave, level, rising)
    inside = (times > after) & (times <= before)
    if not np.any(inside):
        return None
    last = np.nonzero(inside)[0][-1]
    return float(times[last]), int(directions[last])


def first_crossing(time, wave, level, after, rising=None):
    times, _ = crossings(time, wave, level, rising)
    later = times[times > after]
    if len(later) == 0:
        return None
    return float(later[0])


def ramp(time, wave, crossing, direction, low, high):
    """Slope (V/s, positive) at a crossing of the middle, and the length of
    the ramp: 1.25 times the time from RAMP_START of the swing to the middle,
    which a straight ramp takes from its start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    swing = high - low
    if not swing > 0:
        raise EdgeError("a node has no swing")
    start_level = low + RAMP_START * swing if direction > 0 else high - RAMP_START * swing
    before = time < crossing
    if direction > 0:
        left = np.nonzero(before & (wave <= start_level))[0]
    else:
        left = np.nonzero(before & (wave >= start_level))[0]
    if len(left) == 0:
        raise EdgeError(f"the ramp that crosses at {crossing:.4e} s has no start in the run")
    start = time[left[-1]]
    length = (crossing - start) / (0.5 - RAMP_START)
    index = int(np.searchsorted(time, crossing))
    index = min(max(index, 1), len(time) - 1)
    slope = abs((wave[index] - wave[index - 1]) / (time[index] - time[index - 1]))
    if not (slope > 0 and length > 0):
        raise EdgeError(f"the ramp that crosses at {crossing:.4e} s has no slope")
    return slope, 0.5 * length


def switching_points(time, waves, nets, window, vdd, swing=SWITCHING_SWING):
    """Crossings of their own middle, inside the window (start, end], of the
    nets that swing by more than a fraction of the supply, each with its
    slope and ramp length. A net that crosses more than once there is timed
    at its last crossing."""
    start, end = window
    if not end > start:
        raise EdgeError(f"an empty window from {start:.4e} to {end:.4e} s")
    # the window's own end net crosses its middle a little off the supply's
    end += WINDOW_SLACK * (end - start)
    points = []
    for net in nets:
        wave = waves[net]
        low, high = float(np.min(wave)), float(np.max(wave))
        if high - low < swing * vdd:
            continue
        found = last_crossing(time, wave, (low + high) / 2, end, start)
        if found is None:
            continue
        moment, direction = found
        slope, length = ramp(time, wave, moment, direction, low, high)
        points.append({"net": net, "time": moment, "slope": slope, "ramp": length})
    return points


def held_values(time, waves, nets, moment):
    return {net: float(np.interp(moment, time, waves[net])) for net in nets}


# ----------------------------------------------------------------------------
# Edge statistics
# ----------------------------------------------------------------------------

def edge_noise(white, flicker, ramp_s, current):
    """White variance of one edge (s^2) and its flicker coefficient (s^2, so
    that the timing density is the coefficient over f), from the node's
    current noise W (A^2/Hz) and K (A^2) over a ramp of the given length
    driven by the given current."""
    current = abs(current)
    if not current > 0 or not ramp_s > 0:
        raise EdgeError("a switching node has no charging current or no ramp")
    if white < 0 or flicker < 0:
        raise EdgeError("negative noise")
    return white / 2 * ramp_s / current ** 2, (ramp_s / current) ** 2 * flicker


def sampler_noise(white, flicker, window_s, transadmittance, slope):
    """Input-referred timing noise of the sampler: the differential current
    noise averaged over the integration window, over the current that one
    second of div timing gives."""
    gain = abs(transadmittance) * slope
    if not gain > 0 or not window_s > 0:
        raise EdgeError("the sampler has no gain from div or no integration window")
    if white < 0 or flicker < 0:
        raise EdgeError("negative noise")
    return white / (2 * window_s) / gain ** 2, flicker / gain ** 2


def timing_density(frequencies, variance, coefficient, edge_rate):
    """One-sided timing density (s^2/Hz) of a sequence of edges at edge_rate
    whose white part has the given variance per edge."""
    frequencies = np.asarray(frequencies, dtype=float)
    return 2 * variance / edge_rate + coefficient / frequencies


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def cell_nets(lines):
    """Ports and internal nets of a flat subcircuit's logical lines."""
    header = lines[0].split()
    ports = [plain(word) for word in header[2:] if "=" not in word]
    internal = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0].startswith("*"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x":
            names = names[:-1]
        elif words[0][0].lower() in "rcl":
            names = names[:2]
        else:
            raise EdgeError(f"{header[1]} is not flat: {words[0]}")
        for name in names:
            name = plain(name)
            if name not in ports and name not in internal:
                internal.append(name)
    return ports, internal


def plain(name):
    return name.replace("[", "").replace("]", "").lower()


def gate_nets(lines):
    """Nets of a flat subcircuit that drive a transistor's gate."""
    gates = []
    for line in lines[1:-1]:
        words = line.split()
        names = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and "mos" in names[-1].lower() and len(names) >= 5:
            gate = plain(names[1])
            if gate not in gates:
                gates.append(gate)
    return gates


def held_cell(lines, held):
    """The subcircuit renamed with _held, with the internal nets in held
    brought out as ports after its own."""
    header = lines[0].split()
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0].startswith("*"):
            continue
        body.append(" ".join(plain(word) if "=" not in word else word for word in words))
    ports = [plain(word) for word in header[2:] if "=" not in word]
    name = f"{header[1].lower()}_held"
    return name, "\n".join([f".subckt {name} " + " ".join(ports + list(held))] + body + [f".ends {name}"])


class Instance:
    """One block in a deck: label, cell, its subcircuit lines and the deck
    nets on its ports."""

    def __init__(self, label, cell, lines, nodes):
        self.label = label
        self.cell = cell
        self.lines = lines
        self.ports, self.internal = cell_nets(lines)
        self.gates = gate_nets(lines)
        self.nodes = {port: nodes.get(port, port) for port in self.ports}

    def line(self):
        return f"{self.label} " + " ".join(self.nodes[port] for port in self.ports) + f" {self.cell}"

    def nets(self):
        """Every net of the instance by its deck name."""
        named = [self.nodes[port] for port in self.ports if self.nodes[port] not in SUPPLIES]
        return named + [f"{self.label}.{net}" for net in self.internal]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def save_line(nets):
    return " ".join(f"v({net})" for net in nets)


def transient(header, netlist, title, body, nets, stop, step, ics, directory, name):
    saved = save_line(nets)
    deck = "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {spice.stdcell_netlist()}",
        *body,
        *ics,
        ".option method=trap",
        ".control",
        f"save {saved}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {name}.txt {saved}",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, name, directory, EdgeError)
    return read_waves(os.path.join(directory, f"{name}.txt"), nets)


def read_waves(path, nets):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EdgeError(f"{path}: unreadable ({error})")
    if data.shape[1] != 2 * len(nets) or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise EdgeError(f"{path}: {data.shape[1]} columns for {len(nets)} vectors, or too short")
    return data[:, 0], {net: data[:, 2 * index + 1] for index, net in enumerate(nets)}


def held_deck(header, netlist, instance, values, vdd, sense, ac_net, held, ac_hz=AC_HZ):
    """Noise and ac of one instance with every switching net held. sense is
    a list of (net, sign) whose hold currents are summed into v(sense)."""
    cell, text = held_cell(instance.lines, [net for net in instance.internal if net in held])
    nodes = []
    sources = []
    for port in instance.ports:
        net = instance.nodes[port]
        if net == "0":
            nodes.append("0")
        elif net == "vdd":
            nodes.append("vdd")
        else:
            nodes.append(f"h_{port}")
            sources.append((port, net))
    nodes += [f"h_{net}" for net in instance.internal if net in held]
    sources += [(net, f"{instance.label}.{net}") for net in instance.internal if net in held]
    lines = [
        "Ovesta held edge point",
        f".include {header}",
        f".include {netlist}",
        text,
        f"Vdd vdd 0 {vdd}",
    ]
    for local, deck_net in sources:
        extra = " ac 1" if local == ac_net else ""
        lines.append(f"Vhold_{local} h_{local} 0 dc {values[deck_net]:.5f}{extra}")
    lines.append(f"xheld {' '.join(nodes)} {cell}")
    previous = "0"
    for number, (net, sign) in enumerate(sense):
        output = "sense" if number == len(sense) - 1 else f"sense_{number}"
        lines.append(f"Hsense_{number} {output} {previous} Vhold_{net} {sign}")
        previous = output
    lines += [
        ".control",
        "set filetype=ascii",
        "op",
        "let held = v(sense)",
        "echo \"held_current = $&held\"",
        "destroy all",
        f"noise v(sense) vhold_{ac_net} dec 8 1k 1g 1",
        "setplot previous",
        "write held_noise.raw",
        "destroy all",
        f"ac lin 1 {ac_hz:g} {ac_hz:g}",
        "wrdata held_ac.txt real(v(sense)) imag(v(sense))",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def held_point(header, netlist, instance, values, vdd, directory, name, sense, ac_net, held,
               ac_hz=AC_HZ):
    """White level and flicker coefficient of the current noise into the
    sensed nets, their dc current, and their ac current per volt on
    ac_net."""
    deck = held_deck(header, netlist, instance, values, vdd, sense, ac_net, held, ac_hz)
    folder = os.path.join(directory, name)
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    log = spice.run(deck, "held", folder, EdgeError)
    current = None
    for line in log.splitlines():
        if line.startswith("held_current = "):
            try:
                current = float(line.split("=")[1])
            except ValueError:
                pass
    if current is None or not np.isfinite(current):
        raise EdgeError(f"{name}: no held current in {os.path.join(folder, 'held.log')}")
    try:
        frequencies, densities = jitter.device_densities(
            jitter.read_ascii_raw(os.path.join(folder, "held_noise.raw")))
        total = sum(densities.values())
        inside = (frequencies >= FIT_BAND_HZ[0]) & (frequencies <= FIT_BAND_HZ[1])
        white, flicker = jitter.fit_white_flicker(frequencies[inside],
                                                  np.maximum(total[inside], SILENT_DENSITY))
    except jitter.JitterError as error:
        raise EdgeError(f"{name}: {error}")
    return white, flicker, current, read_ac(os.path.join(folder, "held_ac.txt"))


def read_ac(path):
    """One complex value from a wrdata file of its real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EdgeError(f"{path}: unreadable ({error})")
    if data.shape != (1, 4) or not np.all(np.isfinite(data)):
        raise EdgeError(f"{path}: not one complex value")
    return complex(data[0, 1], data[0, 3])


# ----------------------------------------------------------------------------
# The oscillator's edges: output buffers, divider and the kit buffer on div
# ----------------------------------------------------------------------------

def kit_buffer(label, nodes):
    with open(spice.stdcell_netlist()) as handle:
        lines = jitter.subckt_lines(handle.read(), KIT_BUFFER)
    return Instance(label, KIT_BUFFER, lines, nodes)


def cell_instance(text, label, name, nodes):
    return Instance(label, name, jitter.subckt_lines(text, name), nodes)


def oscillator_instances(text):
    """The blocks that the sensitivity run of the ring already holds, under
    its labels, and the kit buffer on div that is added to it."""
    return {
        "buffer_out": cell_instance(text, "xbufout", "output_buffer",
                                    {"vss": "0", "nbias": "nbuffer", "inp": "outp", "inn": "outn",
                                     "out": "clk_out"}),
        "buffer_div": cell_instance(text, "xbufdiv", "output_buffer",
                                    {"vss": "0", "nbias": "nbuffer", "inp": "outp", "inn": "outn",
                                     "out": "clk_div"}),
        "divider":    cell_instance(text, "xdivider", "divider", {"vss": "0", "clk": "clk_div", "div": "div_raw"}),
        "div_buffer": kit_buffer("xdivbuf", {"x": "div", "a": "div_raw", "vss": "0"}),
    }


# the nets that each cell drives out of its ports
DRIVEN = {"output_buffer": ("out",), "divider": ("div",), KIT_BUFFER: ("x",), "pfd": ("up", "upb", "dn", "dnb"),
          "sampler": ("early",)}

# The reset ends UP and DN together, so its timing moves no net charge.
OFF_PATH = {"pfd": ("rst",)}


def timed_nets(instance):
    """Deck names of the nets whose edges are timed: the driven ports and the
    internal gate nets, less those off the path."""
    skip = OFF_PATH.get(instance.cell, ())
    ports = [instance.nodes[port] for port in DRIVEN[instance.cell]]
    return ports + [f"{instance.label}.{net}" for net in instance.internal
                    if net in instance.gates and net not in skip]


OSCILLATOR_LINES = [
    "xdivbuf div div_raw vdd 0 sg13g2_buf_8",
    "xw_div div 0 cparasitic c=6f",
    "xw_divlog div 0 cparasitic c=10f",
    "* the PFD and sampler load div, held idle by a low ref",
    "Vref_idle ref_idle 0 0",
    "xpfd_load vdd 0 0 ref_idle div pfd_up pfd_upb pfd_dn pfd_dnb pfd",
    "xsampler_load vdd 0 ref_idle div sampler_early sampler",
]


def oscillator_windows(time, waves, vdd):
    """Window of each block for the last divided edge and the last output
    edge of the run: from the input crossing that starts it to its output
    crossing."""
    middle = vdd / 2
    ring = waves["outp"] - waves["outn"]

    def last(wave, level, before, rising=None, what=""):
        found = last_crossing(time, wave, level, before, SETTLE, rising)
        if found is None:
            raise EdgeError(f"no {what} edge after the settling time")
        return found[0]

    div = last(waves["div"], middle, time[-1], True, "div")
    raw = last(waves["div_raw"], middle, div, True, "div_raw")
    clock = last(waves["clk_div"], middle, raw, None, "clk_div")
    ring_div = last(ring, 0.0, clock, None, "ring")
    out = last(waves["clk_out"], middle, time[-1], True, "clk_out")
    ring_out = last(ring, 0.0, out, None, "ring")
    return {"buffer_out": (ring_out, out), "buffer_div": (ring_div, clock), "divider": (clock, raw),
            "div_buffer": (raw, div)}


# ----------------------------------------------------------------------------
# The detectors' edges: kit buffer on ref, PFD and sampler
# ----------------------------------------------------------------------------

def detector_instances(text):
    return {
        "ref_buffer": kit_buffer("xrefbuf", {"x": "ref", "a": "ref_in", "vss": "0"}),
        "pfd":        cell_instance(text, "xpfd", "pfd", {"vss": "0"}),
        "sampler":    cell_instance(text, "xsampler", "sampler", {"vss": "0"}),
    }


def detector_deck_body(text, levels, instances, tail, lag, vdd, f_ref):
    """Reference and divided clocks from sources of the detector bench's
    impedance, div late by lag, through the kit buffers to the PFD, which
    drives the pump on the bias block's lines, and the sampler."""
    period = 1 / f_ref
    high = period / 2 - CLOCK_EDGE
    blocks = [
        jitter.instance(text, "xbias", "bias", {"vss": "0"}),
        jitter.instance(text, "xpump", "charge_pump", {"vss": "0"}),
        "xw_pbias   pbias   0 cparasitic c=15f",
        "xw_nbias   nbias   0 cparasitic c=8f",
        "xw_nbuffer nbuffer 0 cparasitic c=6f",
    ] + [instance.line() for instance in instances.values()] + [
        "xdivbuf div div_in vdd 0 sg13g2_buf_8",
        "xlogic early_n early vdd 0 sg13g2_inv_1",
        "xw_ref    ref    0 cparasitic c=6f",
        "xw_div    div    0 cparasitic c=6f",
        "xw_refin  ref_in 0 cparasitic c=2f",
        "xw_up     up     0 cparasitic c=3f",
        "xw_upb    upb    0 cparasitic c=3f",
        "xw_dn     dn     0 cparasitic c=3f",
        "xw_dnb    dnb    0 cparasitic c=3f",
        "xw_early  early  0 cparasitic c=10f",
        "xw_divlog div    0 cparasitic c=10f",
        "xw_refdum ref    0 cparasitic c=10f",
    ]
    levels = {name: level for name, level in levels.items() if name not in ("up", "upb", "dn", "dnb")}
    body = [
        "Vdd vdd 0 {vdd}",
        jitter.sources(levels, jitter.used_nets(blocks)),
        f"Vtail tail 0 dc {tail:.5f}",
        f"Vref ref_source 0 pulse(0 {vdd} {DETECTOR_START:.4e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{high:.6e} {period:.6e})",
        f"Vdiv div_source 0 pulse(0 {vdd} {DETECTOR_START + lag:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{high:.6e} {period:.6e})",
        f"Rref ref_source ref_in {SOURCE_OHMS}",
        f"Rdiv div_source div_in {SOURCE_OHMS}",
        *blocks,
    ]
    ics = [f".ic v(xpfd.br)={vdd} v(xpfd.bd)={vdd}"]
    return body, ics


def detector_windows(time, waves, vdd):
    """Windows of the kit buffer on ref and of the PFD's setting edges, and
    the ref and div edges at the detectors."""
    middle = vdd / 2
    found = last_crossing(time, waves["ref"], middle, time[-1], DETECTOR_START, True)
    if found is None:
        raise EdgeError("ref never rose at the detectors")
    ref = found[0]
    ref_in = last_crossing(time, waves["ref_in"], middle, ref, DETECTOR_START, True)
    div = first_crossing(time, waves["div"], middle, ref - 0.5e-9, True)
    if ref_in is None or div is None:
        raise EdgeError("no ref_in or div edge around the ref edge")
    ends = [first_crossing(time, waves[net], middle, min(ref, div), True) for net in ("up", "dn")]
    if None in ends:
        raise EdgeError("the PFD gave no UP or DN pulse at the ref edge")
    return {"ref_buffer": (ref_in[0], ref), "pfd": (min(ref, div), max(ends))}, ref, div


def integration_window(time, waves, start, vdd, label="xsampler"):
    """From the ref edge at the sampler until its drains have fallen to the
    middle or its latch has split by half the supply, whichever is first."""
    after = time > start
    drains = (waves[f"{label}.set_drain"] + waves[f"{label}.reset_drain"]) / 2
    split = np.abs(waves[f"{label}.set_n"] - waves[f"{label}.reset_n"])
    ends = []
    for condition in (drains < vdd / 2, split > vdd / 2):
        index = np.nonzero(after & condition)[0]
        if len(index):
            ends.append(time[index[0]])
    if not ends:
        raise EdgeError("the sampler neither discharged nor decided after the ref edge")
    return min(ends) - start


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def block_points(header, netlist, instance, time, waves, window, vdd, directory):
    """Each timed net of the block that switches in its window, with its edge
    variance and flicker coefficient."""
    timed = timed_nets(instance)
    points = switching_points(time, waves, timed, window, vdd)
    switching = {net for net in timed if np.ptp(waves[net]) >= SWITCHING_SWING * vdd}
    held = [net for net in instance.internal if f"{instance.label}.{net}" in switching]
    local = {instance.nodes[port]: port for port in instance.ports}
    local.update({f"{instance.label}.{net}": net for net in instance.internal})
    results = []
    for number, point in enumerate(points):
        values = held_values(time, waves, instance.nets(), point["time"])
        node = local[point["net"]]
        white, flicker, current, _ = held_point(header, netlist, instance, values, vdd, directory,
                                                f"held_{instance.label}_{number}", [(node, 1)], node, held)
        variance, coefficient = edge_noise(white, flicker, point["ramp"], current)
        results.append({**point, "current": abs(current), "white": white, "flicker": flicker,
                        "variance": variance, "coefficient": coefficient})
    if not results:
        raise EdgeError(f"no timed net of {instance.label} switched inside its window")
    return results


class EdgeRun:
    """Timing noise of the buffers, divider, PFD and sampler at the loop's
    operating point. lines and nets join the ring's sensitivity run, whose
    waveforms sources() reads for the oscillator's edges before it runs the
    detectors' own transient."""

    def __init__(self, params, directory, header, netlist, vdd, band, code, range_code, tail, lag):
        self.params = params
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.levels = jitter.static_levels(band, code, range_code, params["ratio"])
        self.tail = tail
        self.lag = lag
        self.text = jitter.netlist_text(netlist)
        self.oscillator = oscillator_instances(self.text)
        self.lines = list(OSCILLATOR_LINES)
        self.figures = {}
        self.nets = ["outp", "outn"]
        for instance in self.oscillator.values():
            self.nets += [net for net in instance.nets() if net not in self.nets]

    def sources(self, path, frequencies):
        """Output timing densities, each with its injection point (OUTPUT or
        detector), and the figures of the runs."""
        f_out, f_ref = self.params["f_out_hz"], self.params["f_ref_hz"]
        time, waves = read_waves(path, self.nets)
        windows = oscillator_windows(time, waves, self.vdd)
        points = {name: block_points(self.header, self.netlist, instance, time, waves, windows[name],
                                     self.vdd, self.directory)
                  for name, instance in self.oscillator.items()}

        # detectors on clock sources, div late by the sampler's threshold
        instances = detector_instances(self.text)
        body, ics = detector_deck_body(self.text, self.levels, instances, self.tail, self.lag, self.vdd, f_ref)
        nets = ["ref_in", "ref", "div", "up", "dn"]
        nets += [net for instance in instances.values() for net in instance.nets() if net not in nets]
        time, waves = transient(self.header, self.netlist, "Ovesta edges of the detectors", body, nets,
                                DETECTOR_START + DETECTOR_AFTER, DETECTOR_STEP, ics, self.directory,
                                "edges_detector")
        windows, ref, div = detector_windows(time, waves, self.vdd)
        for name in ("ref_buffer", "pfd"):
            points[name] = block_points(self.header, self.netlist, instances[name], time, waves,
                                        windows[name], self.vdd, self.directory)

        # sampler, referred to the timing of div
        sampler = instances["sampler"]
        window = integration_window(time, waves, ref, self.vdd)
        values = held_values(time, waves, sampler.nets(), ref + window / 2)
        held = [net for net in sampler.internal
                if np.ptp(waves[f"{sampler.label}.{net}"]) >= SWITCHING_SWING * self.vdd]
        held += [net for net in ("set_drain", "reset_drain") if net not in held]
        white, flicker, _, current = held_point(self.header, self.netlist, sampler, values, self.vdd,
                                                self.directory, "held_sampler",
                                                [("set_drain", 1), ("reset_drain", -1)], "div", held,
                                                TRANSADMITTANCE_HZ)
        index = min(max(int(np.searchsorted(time, div)), 1), len(time) - 1)
        slope = abs((waves["div"][index] - waves["div"][index - 1]) / (time[index] - time[index - 1]))
        sampler_edge = sampler_noise(white, flicker, window, abs(current), slope)

        def total(*names):
            return (sum(point["variance"] for name in names for point in points[name]),
                    sum(point["coefficient"] for name in names for point in points[name]))

        edges = {
            "buffer_out":  (jitter.OUTPUT, total("buffer_out"), f_out),
            "buffer_div":  ("detector", total("buffer_div"), f_ref),
            "divider":     ("detector", total("divider"), f_ref),
            "kit_buffers": ("detector", total("div_buffer", "ref_buffer"), f_ref),
            "pfd":         ("detector", total("pfd"), f_ref),
            "sampler":     ("detector", sampler_edge, f_ref),
        }
        inputs, figures = {}, {}
        for name, (injection, (variance, coefficient), rate) in edges.items():
            inputs[name] = (injection, timing_density(frequencies, variance, coefficient, rate))
            figures[f"{name}_edge_white_fs"] = float(np.sqrt(variance) * 1e15)
        figures["sampler_window_ps"] = window * 1e12
        figures["sampler_transadmittance_us"] = abs(current) * 1e6
        figures["div_slope_mv_per_ps"] = slope * 1e-9
        figures["points"] = {name: [dict(point) for point in block] for name, block in points.items()}
        self.figures = figures
        return inputs, figures

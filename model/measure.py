# ============================================================================
# measure.py    Block measurements that set the loop parameters
# ============================================================================

import os
import re
import sys

import numpy as np

from . import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

REFERENCE_HZ  = 125e6
RATIO         = 8
LOCKED_GEAR   = 8
BAND_BITS     = 5
MIDDLE_BAND   = 16
TYPICAL_RANGE = 2
PRESET_CODES  = (256, 512, 768)
SLOPE_CODES   = 32
RING_STOP     = 30e-9
RING_SETTLE   = 12e-9
RING_PERIODS  = 9
STEP          = 20e-12
TAIL_GUESS    = 0.71
OPERATING_RAW = "ring_start.raw"
PFD_STOP      = 26e-9
PFD_STEP      = 5e-12
CLOCK_EDGE    = 50e-12
SOURCE_OHMS   = 100
CHARGE_EDGE   = 2e-9
CHARGE_WINDOW = 7e-9
CHARGE_LAGS   = (-200e-12, -50e-12, -10e-12, 0.0, 10e-12, 50e-12, 200e-12)
NEAR_LAG      = 10e-12
FAR_LAG       = 200e-12
MAX_ZERO      = 100e-12

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner, kit and simulator
# ----------------------------------------------------------------------------

def corner_from_environment():
    return spice.corner(MeasureError)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def ngspice(deck, name, directory, wanted):
    """Run one deck in the run folder and return the wanted figures that it
    printed as name = value. A simulator error or a missing figure fails."""
    text = spice.run(deck, name, directory, MeasureError)
    log = os.path.join(directory, f"{name}.log")
    figures = parse_figures(text)
    missing = [key for key in wanted if key not in figures or not np.isfinite(figures[key])]
    if missing:
        raise MeasureError(f"{name}: no {' '.join(missing)} in {log}")
    return {key: figures[key] for key in wanted}


# ----------------------------------------------------------------------------
# Ports and levels
# ----------------------------------------------------------------------------

def subckt_ports(path, name):
    """Port names of a subcircuit, brackets dropped (therm[3] becomes therm3)."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [re.sub(r"\[(\d+)\]", r"\1", port) for port in ports if "=" not in port]
    raise MeasureError(f"no subcircuit {name} in {path}")


def code_levels(code):
    return spice.code_levels(code, MeasureError)


def band_levels(band):
    return spice.band_levels(band, MeasureError)


def range_levels(setting):
    return {} if setting is None else spice.range_levels(setting, MeasureError)


def ratio_levels():
    ratio = RATIO - 6
    return {"ratio1": (ratio >> 1) & 1, "ratio0": ratio & 1}


def pump_levels(state):
    up = state == "up"
    dn = state == "dn"
    return {"up": int(up), "upb": int(not up), "dn": int(dn), "dnb": int(not dn)}


def static_sources(levels, vdd):
    return "\n".join(f"V{name} {name} 0 dc {vdd if level else 0}" for name, level in levels.items())


def instance(name, subckt, ports, nodes):
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise MeasureError(f"{subckt} has ports that the deck does not drive: {' '.join(unknown)}")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {subckt}"


def deck_head(place, title, netlist=None):
    return "\n".join([
        title,
        f".include {place['header']}",
        f".include {netlist or place['netlist']}",
        f".include {spice.stdcell_netlist()}",
        f".include {os.path.join(ROOT, 'spice', 'pll_core.spice')}",
        "",
        f"Vdd vdd 0 dc {place['vdd']}",
        f"Venable enable 0 dc {place['vdd']}",
        "",
    ])


def has_range(place):
    return "range1" in subckt_ports(place["netlist"], "bias")


# ----------------------------------------------------------------------------
# Ring with the real bias, DAC and idle pump
# ----------------------------------------------------------------------------

def ring_deck(place, setting, band, code, tail, wave, nodeset=None):
    """The oscillator at one setting, run for RING_STOP into wave, or, with
    wave None, only to its first time points, whose node voltages are written
    to an ASCII raw file for the nodeset of later runs."""
    ports = subckt_ports(os.path.join(ROOT, "spice", "pll_core.spice"), "pll_oscillator")
    levels = {**range_levels(setting), **band_levels(band), **code_levels(code),
              **ratio_levels(), **pump_levels("idle")}
    nodes = {"vdd": "vdd", "vss": "0", "enable": "enable", "clk_out": "clk_out", "div_raw": "div_raw"}
    nodes.update({name: name for name in levels})
    return "\n".join([
        deck_head(place, f"Ovesta ring at band {band} and code {code}",
                  spice.lumped_netlist(place, code, error=MeasureError)),
        static_sources(levels, place["vdd"]),
        instance("xosc", "pll_oscillator", ports, nodes),
        "xdivbuf div div_raw vdd 0 sg13g2_buf_8",
        "Cload clk_out 0 200f",
        "",
        "* start in the differential mode, tail and dump at the running level",
        ".ic v(xosc.xring.ap)=0.6 v(xosc.xring.an)=0 v(xosc.xring.bp)=0 v(xosc.xring.bn)=0.6"
        " v(xosc.outp)=0.6 v(xosc.outn)=0",
        f".ic v(xosc.tail)={tail:.5f} v(xosc.dump)={tail:.5f}",
        *[f".nodeset v({node})={value:.9g}" for node, value in (nodeset or {}).items()],
        "* rshunt lets the operating point converge at ss, -40 C, 1.14 V with worst-case passives",
        ".option method=trap rshunt=1e12",
        ".control",
        *(["tran {0:g} {1:g} 0 {0:g}".format(STEP, 2 * STEP), "set filetype=ascii", f"write {OPERATING_RAW}"]
          if wave is None else
          ["save v(clk_out) v(xosc.tail)", f"tran {STEP:g} {RING_STOP:g} 0 {STEP:g}",
           f"wrdata {wave} v(clk_out) v(xosc.tail)"]),
        ".endc",
        ".end",
        "",
    ])


def read_first_point(path):
    """Node voltages at the first time point of an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.split()][:count]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file ({error})")
    if len(values) != count or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: the first point is short or not finite")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")")}


def read_ring(path):
    """Time, clk_out and tail columns of a ring run's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable ({error})")
    if data.shape[0] < 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not a two-vector waveform")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1], data[:, 3]


def ring_figures(time, clock, tail, threshold):
    """Frequency over RING_PERIODS periods after RING_SETTLE and the mean tail
    voltage over them, and whether the ring was too slow to measure.

    A ring that gives too few edges is reported as too slow, with the bound
    that its edge count sets, as calibration would count it. Its tail level
    is the mean after RING_SETTLE.
    """
    below = clock[:-1] < threshold
    above = clock[1:] >= threshold
    index = np.nonzero(below & above)[0]
    edges = time[index] + (threshold - clock[index]) * (time[index + 1] - time[index]) \
        / (clock[index + 1] - clock[index])
    edges = edges[edges > RING_SETTLE]
    if len(edges) > RING_PERIODS:
        first, last = edges[0], edges[RING_PERIODS]
        slow = False
        frequency = RING_PERIODS / (last - first)
    else:
        first, last = RING_SETTLE, time[-1]
        slow = True
        frequency = (len(edges) + 1) / (last - first)
    inside = (time >= first) & (time <= last)
    level = np.trapezoid(tail[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return frequency, level, slow


class Ring:
    """Ring runs at one corner, kept so that no setting runs twice. Each run
    starts tail at the given level, or else at the level of the last run.

    A tail that starts away from its running level kicks the filtered pbias
    line through the base source's gate-drain capacitance, and the line takes
    microseconds to recover, so a start a few millivolts off moves the
    frequency by about an LSB.

    The held start makes each run's operating point take gmin or source
    stepping, about half of a run's time. Every run carries a nodeset from
    one such operating point at its range, found by a run of two time points,
    and then converges in a few iterations. Band and code move the operating
    point too little to matter, but another range does not converge from it.
    """

    def __init__(self, place, setting=None):
        self.place = place
        self.setting = setting
        self.runs = {}
        self.nodesets = {}
        self.tail = TAIL_GUESS

    def nodeset(self, setting, band, code, tail):
        if setting not in self.nodesets:
            tag = "" if setting is None else f"r{setting}"
            name = f"ring_start_{tag}"
            ngspice(ring_deck(self.place, setting, band, code, tail, None), name, self.place["dir"], [])
            self.nodesets[setting] = read_first_point(os.path.join(self.place["dir"], OPERATING_RAW))
        return self.nodesets[setting]

    def __call__(self, band, code, setting=None, start=None):
        setting = self.setting if setting is None else setting
        key = (setting, band, code)
        if key not in self.runs:
            tag = "" if setting is None else f"r{setting}_"
            name = f"ring_{tag}b{band}_c{code}"
            wave = f"{name}.txt"
            tail = self.tail if start is None else start
            nodeset = self.nodeset(setting, band, code, tail)
            ngspice(ring_deck(self.place, setting, band, code, tail, wave, nodeset), name,
                    self.place["dir"], [])
            time, clock, level = read_ring(os.path.join(self.place["dir"], wave))
            frequency, level, slow = ring_figures(time, clock, level, self.place["vdd"] / 2)
            self.tail = level
            self.runs[key] = (frequency, level, slow)
            bound = "below " if slow else ""
            print(f"ring range {setting} band {band} code {code}: "
                  f"{bound}{frequency / 1e6:.3f} MHz, tail {level:.4f} V", file=sys.stderr)
        return self.runs[key]


def choose_range(ring, target):
    """The range whose middle band at mid-code is nearest the target, or None
    when the bias has no range input. A range too slow to measure counts as
    too slow, so it is never nearer than a range that was measured.

    A higher range runs faster, so the search starts at the typical range
    and steps towards the target until a measured run lies beyond it. A run
    too slow to measure is stepped past, as it gives no frequency.
    """
    if not has_range(ring.place):
        return None

    def distance(setting):
        frequency, _, slow = ring(MIDDLE_BAND, 512, setting)
        return (slow, abs(frequency - target))

    frequency, _, slow = ring(MIDDLE_BAND, 512, TYPICAL_RANGE)
    direction = 1 if slow or frequency < target else -1
    tried = [TYPICAL_RANGE]
    setting = TYPICAL_RANGE + direction
    while 0 <= setting <= 3:
        tried.append(setting)
        frequency, _, slow = ring(MIDDLE_BAND, 512, setting)
        if not slow and (frequency >= target if direction > 0 else frequency < target):
            break
        setting += direction

    setting = min(tried, key=distance)
    if ring(MIDDLE_BAND, 512, setting)[2]:
        raise MeasureError(f"every range runs the ring too slowly to measure at band {MIDDLE_BAND}")
    return setting


def choose_band(ring, target):
    """Bisect the bank at mid-code (a larger band is slower), then take the
    nearer of that band and its slower neighbour."""
    band = 0
    for bit in range(BAND_BITS - 1, -1, -1):
        trial = band | (1 << bit)
        if ring(trial, 512)[0] >= target:
            band = trial
    candidates = [band] + ([band + 1] if band + 1 < 2 ** BAND_BITS else [])
    return min(candidates, key=lambda candidate: (ring(candidate, 512)[2],
                                                  abs(ring(candidate, 512)[0] - target)))


def interpolate_line(codes, frequencies, target):
    """DAC code that gives the target on the line through two runs, which
    may lie beyond them."""
    (low, high), (slow, fast) = codes, frequencies
    if not fast > slow:
        raise MeasureError("the ring's frequency does not rise with the DAC code")
    return low + (target - slow) * (high - low) / (fast - slow)


def interpolate_code(codes, frequencies, target):
    """DAC code that gives the target, from a quadratic through the runs."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.diff(frequencies) > 0):
        raise MeasureError("the ring's frequency does not rise with the DAC code")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"{target / 1e6:.1f} MHz is outside the band's runs "
                           f"({frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz)")
    fit = np.polyfit(codes, frequencies - target, 2)
    roots = [root.real for root in np.roots(fit)
             if abs(root.imag) < 1e-9 and codes[0] <= root.real <= codes[-1]]
    if len(roots) != 1:
        raise MeasureError("the band's fit has no single code for the target")
    return float(roots[0])


# ----------------------------------------------------------------------------
# Tail currents: base and DAC, and each pump half, on the bias block's lines
# ----------------------------------------------------------------------------

def current_deck(place, setting, cases):
    """Operating points of bias, DAC and pump with tail held by a source.
    cases maps a name to (code, pump state, tail voltage)."""
    netlist = place["netlist"]
    vdd = place["vdd"]
    first_code, first_state, first_tail = next(iter(cases.values()))
    levels = {**range_levels(setting), **code_levels(first_code), **pump_levels(first_state)}
    nodes = {"vdd": "vdd", "vss": "0", "enable": "enable", "pbias": "pbias", "nbias": "nbias",
             "nbuffer": "nbuffer", "tail": "tail", "dump": "dump"}
    nodes.update({name: name for name in levels})
    lines = [
        deck_head(place, "Ovesta tail currents of the DAC and the pump"),
        static_sources(levels, vdd),
        instance("xbias", "bias", subckt_ports(netlist, "bias"), nodes),
        instance("xdac", "current_dac", subckt_ports(netlist, "current_dac"), nodes),
        instance("xpump", "charge_pump", subckt_ports(netlist, "charge_pump"), nodes),
        "Cbuffer nbuffer 0 10f",
        f"Vtail tail 0 dc {first_tail:.5f}",
        ".control",
    ]
    for name, (code, state, tail) in cases.items():
        for line, level in {**code_levels(code), **pump_levels(state)}.items():
            lines.append(f"alter V{line} dc={vdd if level else 0}")
        lines.append(f"alter Vtail dc={tail:.5f}")
        lines.append("op")
        lines.append(f"let {name} = i(Vtail)")
        lines.append(f"echo \"{name} = $&{name}\"")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# PFD and pump on the real bias, clocked through the kit buffers
# ----------------------------------------------------------------------------

def detector_levels(setting):
    """Range levels and the node of every port of the bias, PFD and pump."""
    nodes = {"vdd": "vdd", "vss": "0", "enable": "enable", "pbias": "pbias", "nbias": "nbias",
             "nbuffer": "nbuffer", "tail": "tail", "dump": "dump", "ref": "ref", "div": "div",
             "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}
    levels = range_levels(setting)
    nodes.update({name: name for name in levels})
    return levels, nodes


def detector_core(place, nodes, ref_delay, div_delay):
    """Reference and divided clock sources with the given first edges, the
    kit buffers, and the bias, PFD and pump."""
    netlist = place["netlist"]
    vdd = place["vdd"]
    period = 1 / REFERENCE_HZ
    shape = f"{CLOCK_EDGE:g} {CLOCK_EDGE:g} {period / 2 - CLOCK_EDGE:.6e} {period:.6e}"
    return [
        f"Vref ref_source 0 pulse(0 {vdd} {ref_delay} {shape})",
        f"Vdiv div_source 0 pulse(0 {vdd} {div_delay} {shape})",
        f"Rref ref_source ref_in {SOURCE_OHMS}",
        f"Rdiv div_source div_in {SOURCE_OHMS}",
        "xrefbuf ref ref_in vdd 0 sg13g2_buf_8",
        "xdivbuf div div_in vdd 0 sg13g2_buf_8",
        instance("xbias", "bias", subckt_ports(netlist, "bias"), nodes),
        instance("xpfd", "pfd", subckt_ports(netlist, "pfd"), nodes),
        instance("xpump", "charge_pump", subckt_ports(netlist, "charge_pump"), nodes),
    ]


# ----------------------------------------------------------------------------
# PFD reset pulse, loaded by the pump
# ----------------------------------------------------------------------------

def pfd_deck(place, setting, tail):
    """Reference and divided clock aligned through the kit buffers; with no
    phase error both outputs carry only the reset pulse."""
    vdd = place["vdd"]
    levels, nodes = detector_levels(setting)
    threshold = vdd / 2
    return "\n".join([
        deck_head(place, "Ovesta PFD reset pulse"),
        static_sources(levels, vdd),
        *detector_core(place, nodes, "2n", "2n"),
        "Cbuffer nbuffer 0 10f",
        f"Vtail tail 0 dc {tail:.5f}",
        "",
        "* both flip-flops clear, or the operating point may leave one set",
        f".ic v(xpfd.br)={vdd} v(xpfd.bd)={vdd}",
        ".option method=trap",
        ".control",
        "save v(up) v(dn)",
        f"tran {PFD_STEP:g} {PFD_STOP:g} 0 {PFD_STEP:g}",
        f"meas tran up_width trig v(up) val={threshold:g} rise=3 targ v(up) val={threshold:g} fall=3",
        f"meas tran dn_width trig v(dn) val={threshold:g} rise=3 targ v(dn) val={threshold:g} fall=3",
        "echo \"up_width_s = $&up_width\"",
        "echo \"dn_width_s = $&dn_width\"",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Net pump charge against phase error
# ----------------------------------------------------------------------------

def charge_deck(place, setting, tail, lags):
    """PFD, sampler and pump on the real bias and the kit buffers, tail held
    at the lock level, one reference edge at CHARGE_EDGE and div lagging it
    by each lag in turn. Each run prints the charge into tail over
    CHARGE_WINDOW less the idle current's, the lag at the PFD pins and the
    two pulse widths."""
    vdd = place["vdd"]
    threshold = vdd / 2
    levels, nodes = detector_levels(setting)
    lines = [
        deck_head(place, "Ovesta net pump charge against phase error"),
        static_sources(levels, vdd),
        ".param lag=0",
        *detector_core(place, nodes, f"{CHARGE_EDGE:g}", f"{{{CHARGE_EDGE:g}+lag}}"),
        "xsampler vdd 0 ref div early sampler",
        "Cbuffer nbuffer 0 10f",
        "",
        "* wire loads of pll_core",
        "xw_early early 0 cparasitic c=10f",
        "xw_ref ref 0 cparasitic c=6f",
        "xw_div div 0 cparasitic c=6f",
        "xw_divlog div 0 cparasitic c=10f",
        "xw_refdum ref 0 cparasitic c=10f",
        "xw_up up 0 cparasitic c=3f",
        "xw_upb upb 0 cparasitic c=3f",
        "xw_dn dn 0 cparasitic c=3f",
        "xw_dnb dnb 0 cparasitic c=3f",
        "xw_pbias pbias 0 cparasitic c=15f",
        "xw_nbias nbias 0 cparasitic c=8f",
        f"Vtail tail 0 dc {tail:.5f}",
        "",
        f".ic v(xpfd.br)={vdd} v(xpfd.bd)={vdd}",
        ".option method=trap",
        ".control",
    ]
    for index, lag in enumerate(lags):
        lines += [
            f"alterparam lag={lag:.6e}",
            "reset",
            f"tran 1p {CHARGE_WINDOW:g} 0 {PFD_STEP:g}",
            "let idle = i(Vtail)[0]",
            f"meas tran delivered integ i(Vtail) from=0 to={CHARGE_WINDOW:g}",
            f"meas tran ref_pin when v(ref)={threshold:g} rise=1",
            f"meas tran div_pin when v(div)={threshold:g} rise=1",
            f"meas tran up_width trig v(up) val={threshold:g} rise=1 targ v(up) val={threshold:g} fall=1",
            f"meas tran dn_width trig v(dn) val={threshold:g} rise=1 targ v(dn) val={threshold:g} fall=1",
            f"let charge = delivered - idle * {CHARGE_WINDOW:g}",
            "let pin_lag = div_pin - ref_pin",
            f"echo \"charge_{index}_c = $&charge\"",
            f"echo \"pin_lag_{index}_s = $&pin_lag\"",
            f"echo \"up_width_{index}_s = $&up_width\"",
            f"echo \"dn_width_{index}_s = $&dn_width\"",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_charges(place, setting, tail, lags, name="charge"):
    """Net charge into tail (C), lag at the PFD pins (s) and the two pulse
    widths (s) at each source lag, one row a lag."""
    wanted = [f"{figure}_{index}_{unit}" for index in range(len(lags))
              for figure, unit in (("charge", "c"), ("pin_lag", "s"), ("up_width", "s"), ("dn_width", "s"))]
    figures = ngspice(charge_deck(place, setting, tail, lags), name, place["dir"], wanted)
    return [{figure: figures[f"{figure}_{index}_{unit}"]
             for figure, unit in (("charge", "c"), ("pin_lag", "s"), ("up_width", "s"), ("dn_width", "s"))}
            for index in range(len(lags))]


def charge_runs(place, setting, tail):
    """The net-charge runs at CHARGE_LAGS from the PFD's zero at this tail.
    The zero can sit over 10 ps from aligned edges, so two runs at zero and
    NEAR_LAG place it first, on their secant."""
    first, second = pump_charges(place, setting, tail, (0.0, NEAR_LAG), "charge_zero")
    slope = (second["charge"] - first["charge"]) / NEAR_LAG
    if not slope > 0:
        raise MeasureError(f"the net charge does not rise with the lag: {slope:.3e} A")
    zero = -first["charge"] / slope
    if abs(zero) > MAX_ZERO:
        raise MeasureError(f"the PFD's zero lies {zero * 1e12:.1f} ps from aligned edges")
    return pump_charges(place, setting, tail, [zero + lag for lag in CHARGE_LAGS])


def small_error_pull(rows, icp_up, icp_dn, lags=CHARGE_LAGS):
    """The pump's charge per second of error near lock on each side of the
    PFD's zero (A), and its excess over the DC current far from lock, as a
    width of that current (s).

    rows are the runs at lags from about the zero. The near gains come from
    the runs at zero and NEAR_LAG either way, and the excess from the run at
    FAR_LAG either way, counted from the zero that the runs about it give."""
    by_lag = dict(zip(lags, rows))
    try:
        centre, lag, lead = by_lag[0.0], by_lag[NEAR_LAG], by_lag[-NEAR_LAG]
        far_lag, far_lead = by_lag[FAR_LAG], by_lag[-FAR_LAG]
    except KeyError as missing:
        raise MeasureError(f"the charge runs have no lag of {missing.args[0] * 1e12:g} ps")

    gain_up = (lag["charge"] - centre["charge"]) / (lag["pin_lag"] - centre["pin_lag"])
    gain_dn = (centre["charge"] - lead["charge"]) / (centre["pin_lag"] - lead["pin_lag"])
    if not (gain_up > 0 and gain_dn > 0):
        raise MeasureError(f"the net charge does not rise with the lag near zero: "
                           f"{gain_up:.3e} and {gain_dn:.3e} A")
    side = lag if centre["charge"] < 0 else lead
    zero = centre["pin_lag"] - centre["charge"] * (side["pin_lag"] - centre["pin_lag"]) \
        / (side["charge"] - centre["charge"])

    excess_up = far_lag["charge"] / icp_up - (far_lag["pin_lag"] - zero)
    excess_dn = -far_lead["charge"] / icp_dn - (zero - far_lead["pin_lag"])
    return {"gain_up_a": gain_up, "gain_dn_a": gain_dn, "excess_up_s": excess_up,
            "excess_dn_s": excess_dn, "zero_s": zero}


# ----------------------------------------------------------------------------
# Parameter dict
# ----------------------------------------------------------------------------

def pump_currents(currents):
    """Each pump half's current from the tail currents with UP, DN and neither."""
    icp_up = currents["up"] - currents["lock"]
    icp_dn = currents["lock"] - currents["dn"]
    if not (icp_up > 0 and icp_dn > 0):
        raise MeasureError(f"a pump half pushes the wrong way: up {icp_up:.3e} A, dn {icp_dn:.3e} A")
    return icp_up, icp_dn


def build_parameters(kvco, currents, frequency_hz, dac_lsb_a, dac_lsb_hz, latency_cycles, widths,
                     pull=None, sampler_offset_s=0.0):
    """The loop model's parameter dict from the measured ring gain (Hz/A),
    the tail currents at the lock code (lock, up, dn, in A), the frequency at
    which alpha is taken, the DAC's step, the latency, the PFD's pulse widths
    and, if measured, the small-error pull. Without it the pump gives its DC
    current at every error."""
    target = RATIO * REFERENCE_HZ
    icp_up, icp_dn = pump_currents(currents)
    if pull is None:
        pull = {"gain_up_a": icp_up, "gain_dn_a": icp_dn, "excess_up_s": 0.0, "excess_dn_s": 0.0}
    return {
        "f_ref_hz":         REFERENCE_HZ,
        "ratio":            RATIO,
        "f_out_hz":         target,
        "alpha":            kvco * currents["lock"] / frequency_hz,
        "tail_a":           currents["lock"],
        "kvco_hz_per_a":    kvco,
        "icp_up_a":         icp_up,
        "icp_dn_a":         icp_dn,
        "beta_up":          kvco * icp_up / target,
        "beta_dn":          kvco * icp_dn / target,
        "beta_up_near":     kvco * pull["gain_up_a"] / target,
        "beta_dn_near":     kvco * pull["gain_dn_a"] / target,
        "excess_up_s":      pull["excess_up_s"],
        "excess_dn_s":      pull["excess_dn_s"],
        "dac_lsb_a":        dac_lsb_a,
        "dac_lsb_hz":       dac_lsb_hz,
        "gear_k":           LOCKED_GEAR,
        "latency_cycles":   latency_cycles,
        "sampler_offset_s": sampler_offset_s,
        "reset_delay_s":    (widths["up_width_s"] + widths["dn_width_s"]) / 2,
    }


# ----------------------------------------------------------------------------
# Sampler threshold against the PFD's zero, from the detector bench's deck
# ----------------------------------------------------------------------------

DETECTOR_DECK    = os.path.join(ROOT, "bench", "detector.spice")
DETECTOR_FIGURES = ("offset_signed_ps", "source_offset_ps", "pfd_zero_ps", "gap_ps", "detector_failures")


def detector_deck(place, path=DETECTOR_DECK):
    """The detector bench's own deck, with the corner's header and netlist
    placed after its title line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if not lines or lines[0].startswith((".", "*")):
        raise MeasureError(f"{path} has no title line")
    return "\n".join([lines[0], f".include {place['header']}", f".include {place['netlist']}"]
                      + lines[1:] + [""])


def detector_gap(place, path=DETECTOR_DECK):
    """The sampler's threshold measured from the PFD's zero (s), positive when
    the loop settles with div lagging, and the run's figures. This is the
    offset that the model's sampler carries, because the model's phase error
    is zero where the pump's net charge is zero, which is where the detector
    bench takes the PFD's zero."""
    figures = ngspice(detector_deck(place, path), "detector", place["dir"], DETECTOR_FIGURES)
    if figures["detector_failures"] != 0:
        raise MeasureError(f"the detector run lost a measure ({figures['detector_failures']:.0f})")
    gap = figures["offset_signed_ps"] - figures["pfd_zero_ps"]
    if abs(gap - figures["gap_ps"]) > 0.01:
        raise MeasureError(f"the detector run's gap {figures['gap_ps']:.3f} ps is not its offset "
                           f"{figures['offset_signed_ps']:.3f} ps less its PFD zero {figures['pfd_zero_ps']:.3f} ps")
    return gap * 1e-12, figures


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------

def loop_parameters(place, latency_cycles):
    """Measure the blocks at this corner and return the loop's parameter dict
    and the preset that it was measured at."""
    spice.write_spiceinit(place["dir"])
    target = RATIO * REFERENCE_HZ
    ring = Ring(place)

    # range, band and a first code from the preset on the target's side
    ring.setting = choose_range(ring, target)
    band = choose_band(ring, target)
    middle = PRESET_CODES[1]
    side = PRESET_CODES[2] if ring(band, middle)[0] < target else PRESET_CODES[0]
    presets = {value: ring(band, value) for value in sorted((middle, side))}
    if any(run[2] for run in presets.values()):
        raise MeasureError(f"band {band} runs too slowly to measure at a preset code")
    estimate = interpolate_line(list(presets), [run[0] for run in presets.values()], target)

    # lock code, frequency and tail voltage from the runs around it
    for _ in range(2):
        code = int(round(estimate))
        if not SLOPE_CODES <= code <= 1023 - SLOPE_CODES:
            raise MeasureError(f"lock code {estimate:.1f} leaves no room for the slope runs")
        codes = (code - SLOPE_CODES, code, code + SLOPE_CODES)
        starts = np.interp(codes, list(presets), [run[1] for run in presets.values()])
        runs = {value: ring(band, value, start=start) for value, start in zip(codes, starts)}
        if any(run[2] for run in runs.values()):
            raise MeasureError(f"band {band} runs too slowly to measure near code {code}")
        frequencies = [runs[value][0] for value in codes]
        if frequencies[0] <= target <= frequencies[-1]:
            break
        estimate = interpolate_line([codes[0], codes[-1]], [frequencies[0], frequencies[-1]], target)
    lock_code = interpolate_code(codes, frequencies, target)
    tail = runs[code][1]

    # tail currents at the same tail voltages
    cases = {
        "low":  (codes[0], "idle", runs[codes[0]][1]),
        "lock": (code, "idle", tail),
        "high": (codes[2], "idle", runs[codes[2]][1]),
        "up":   (code, "up", tail),
        "dn":   (code, "dn", tail),
    }
    currents = ngspice(current_deck(place, ring.setting, cases), "currents", place["dir"], list(cases))
    if not currents["high"] > currents["lock"] > currents["low"] > 0:
        raise MeasureError("the tail current does not rise with the DAC code: "
                           f"{currents['low']:.4e}, {currents['lock']:.4e}, {currents['high']:.4e} A")

    # reset pulse and the net charge about the PFD's zero
    icp_up, icp_dn = pump_currents(currents)
    widths = ngspice(pfd_deck(place, ring.setting, tail), "pfd", place["dir"], ["up_width_s", "dn_width_s"])
    rows = charge_runs(place, ring.setting, tail)
    pull = small_error_pull(rows, icp_up, icp_dn)

    # derived gains
    frequency_span = runs[codes[2]][0] - runs[codes[0]][0]
    current_span = currents["high"] - currents["low"]
    kvco = frequency_span / current_span
    frequency = runs[code][0]
    params = build_parameters(kvco, currents, frequency, current_span / (2 * SLOPE_CODES),
                              frequency_span / (2 * SLOPE_CODES), latency_cycles, widths, pull)
    preset_figures = {
        "range": -1 if ring.setting is None else ring.setting,
        "band": band,
        "lock_code": lock_code,
        "frequency_at_code_hz": frequency,
        "tail_v": tail,
        "ring_runs": len(ring.runs),
        "up_width_s": widths["up_width_s"],
        "dn_width_s": widths["dn_width_s"],
        "charge_zero_s": pull["zero_s"],
        "charges": rows,
    }
    return params, preset_figures

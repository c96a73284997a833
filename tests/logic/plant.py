# ============================================================================
# plant.py    Behavioural core around the control logic
# ============================================================================

import csv
import math
import tomllib
from dataclasses import dataclass, field

REFERENCE_HZ = 125e6
REFERENCE_S  = 1.0 / REFERENCE_HZ
TARGET_COUNT = 128


# ----------------------------------------------------------------------------
# Tuning data
# ----------------------------------------------------------------------------

class TuningTable:
    """Ring frequency of every band at three tail currents, for one corner."""

    def __init__(self, path):
        self.path = path
        self.currents_a = []
        self.bands = {}
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
        if not rows or rows[0][0] != "band":
            raise ValueError(f"{path}: no header row starting with 'band'")
        self.currents_a = [float(name.removeprefix("f_").removesuffix("ua_mhz")) * 1e-6
                           for name in rows[0][1:]]
        if len(self.currents_a) < 2:
            raise ValueError(f"{path}: fewer than two tail currents")
        for row in rows[1:]:
            if len(row) != len(rows[0]):
                raise ValueError(f"{path}: row {row} has {len(row)} fields")
            values = [float(value) * 1e6 for value in row[1:]]
            if any(value <= 0 for value in values) or values != sorted(values):
                raise ValueError(f"{path}: band {row[0]} is not positive and rising with current")
            self.bands[int(row[0])] = values
        if sorted(self.bands) != list(range(32)):
            raise ValueError(f"{path}: bands 0 to 31 are not all present")

    def frequency(self, band, current_a):
        """Piecewise power law through the measured points, extended with the
        end segments' exponents outside them."""
        if current_a <= 0:
            return 0.0
        currents = self.currents_a
        values = self.bands[band]
        j = 0
        while j < len(currents) - 2 and current_a > currents[j + 1]:
            j += 1
        exponent = (math.log(values[j + 1] / values[j])
                    / math.log(currents[j + 1] / currents[j]))
        return values[j] * (current_a / currents[j]) ** exponent


@dataclass
class Corner:
    name: str
    table: TuningTable
    bias_factor: float
    dac_base_a: float
    dac_lsb_a: float
    range_scale: tuple


def load_corner(cases_dir, name):
    with open(f"{cases_dir}/logic_plant.toml", "rb") as handle:
        settings = tomllib.load(handle)
    dac = settings["dac"]
    return Corner(name=name,
                  table=TuningTable(f"{cases_dir}/ring_tuning_{name}.csv"),
                  bias_factor=float(settings["bias_factor"][name]),
                  dac_base_a=float(dac["base_ua"]) * 1e-6,
                  dac_lsb_a=float(dac["lsb_ua"]) * 1e-6,
                  range_scale=tuple(float(x) for x in settings["range_scale"]))


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

@dataclass
class Plant:
    corner: Corner
    beta_up: float = 0.25
    beta_dn: float = 0.25
    sampler_offset_s: float = 0.0
    settle_tau_s: float = 0.2e-6
    scale: float = 1.0
    lsb_scale: float = 1.0
    phase: float = 0.0
    bias: float = 0.0
    bias_target: float = 0.0
    history: list = field(default_factory=list)

    def tail_current(self, code, bias=None):
        bias = self.bias if bias is None else bias
        corner = self.corner
        return bias * corner.bias_factor * (corner.dac_base_a
                                            + code * corner.dac_lsb_a * self.lsb_scale)

    def oscillator_hz(self, band, code, bias=None):
        return self.scale * self.corner.table.frequency(band, self.tail_current(code, bias))

    def settled_hz(self, range_code, band, code):
        return self.oscillator_hz(band, code, self.corner.range_scale[range_code])

    def lock_code(self, range_code, band, ratio):
        """DAC code, as a real number, at which the settled ring runs at
        ratio times the reference. Outside 0 to 1023 it is extrapolated."""
        target = ratio * REFERENCE_HZ
        low, high = -4096.0, 8192.0
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.settled_hz(range_code, band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def duty(self, ratio):
        return (ratio // 2) / ratio

    def settle_bias(self, enable, range_code):
        target = self.corner.range_scale[range_code] if enable else 0.0
        self.bias_target = target
        self.bias = target + (self.bias - target) * math.exp(-REFERENCE_S / self.settle_tau_s)

    def cycle(self, enable, range_code, band, code, ratio, pump_enable, sampler=None):
        """One reference period from a reference edge. Returns the sampler's
        decision, the phase error at the edge (negative when the divided clock
        led) and the divided edges of the period as (time from the edge, level)."""
        self.settle_bias(enable, range_code)
        f_div = self.oscillator_hz(band, code) / ratio
        duty = self.duty(ratio)

        # Sampler
        fraction = (self.phase + self.sampler_offset_s * f_div) % 1.0
        early = int(fraction < duty) if sampler is None else sampler

        # Proportional path
        error_s = 0.0
        if f_div > 0:
            fraction = self.phase % 1.0
            error_s = -fraction / f_div if fraction < 0.5 else (1.0 - fraction) / f_div
            if pump_enable:
                if error_s < 0:
                    self.phase += self.beta_dn * error_s * f_div
                else:
                    self.phase += error_s * self.beta_up / (1.0 + self.beta_up) * f_div

        # Divided edges
        edges = []
        if f_div > 0:
            start = self.phase
            end = start + f_div * REFERENCE_S
            for n in range(math.floor(start), math.floor(end) + 1):
                for offset, level in ((0.0, 1), (duty, 0)):
                    point = n + offset
                    if start < point <= end:
                        edges.append(((point - start) / f_div, level))
            edges.sort()
            self.phase = end
        self.history.append(error_s)
        return early, error_s, edges

# ============================================================================
# control_cases.py    Self-checking cases of pll_control around the plant
# ============================================================================

import json
import math
import os
import random

import cocotb
from cocotb.triggers import ReadOnly, Timer

from plant import REFERENCE_HZ, REFERENCE_S, TARGET_COUNT, Plant, load_corner
from port_list import output_ports

CASES_DIR = os.environ.get("LOGIC_CASES", "tests/cases")
RESULTS   = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")

PERIOD_PS = 8000
HALF_PS   = 4000

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

CONTROL     = 0x00
SETTLE      = 0x04
GEAR        = 0x08
PRESET_CODE = 0x0C
PRESET_BAND = 0x10
WINDOW      = 0x14
STATUS      = 0x20
CODE        = 0x24
BAND        = 0x28
COUNT       = 0x2C
COUNT_LOW   = 0x30
COUNT_HIGH  = 0x34
PULL_IN     = 0x40

RESET_VALUES = {
    CONTROL:     0x0004,
    SETTLE:      5000,
    GEAR:        0x0508,
    PRESET_CODE: 512,
    PRESET_BAND: 0x0210,
    WINDOW:      3,
    STATUS:      0x0200,
    CODE:        512,
    BAND:        0x0210,
    COUNT:       0,
    COUNT_LOW:   0,
    COUNT_HIGH:  0,
    PULL_IN:     32,
}
READ_ONLY = (STATUS, CODE, BAND, COUNT, COUNT_LOW, COUNT_HIGH)

S_TRACK  = 6
S_FAILED = 7

# The DAC stage counts over 128 << WINDOW cycles, 1024 after reset.
CODE_WINDOW = TARGET_COUNT << RESET_VALUES[WINDOW]
SEARCH_STEP = 16
RESIDUAL_LIMIT = 0.01

# The plant's bias settles to 0.2% in 29.3 us at the worst corner.
BIAS_TAU_S = 29.3e-6 / math.log(500.0)

# Most cases shorten the bias wait and the plant's settling together.
FAST_TAU_S  = 0.2e-6
FAST_SETTLE = 256

TOP_SOURCE = os.environ.get("LOGIC_TOP_SOURCE", os.path.join(
    os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
    "rtl", "pll_control.sv"))


def control_word(enable, ratio, manual=0):
    return (enable & 1) | ((ratio - 6) << 1) | ((manual & 1) << 3)


def read_int(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


def dac_lines(code):
    """Segment and binary lines that the DAC needs for a code."""
    return (1 << (code >> 4)) - 1, code & 0xF


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.failures = 0
        self.queue = []
        self.bus = None
        self.bus_phase = 0
        self.trace = []
        self.sampler = None
        self.cycle_count = 0
        self.probes = {}
        self.open_events = None
        self.line_errors = []

    def check(self, ok, name, detail=""):
        ok = bool(ok)
        if not ok:
            self.failures += 1
        record = {"case": self.case, "check": name, "ok": ok, "detail": detail}
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        self.dut._log.info("%s  %s: %s %s", "PASS" if ok else "FAIL", self.case, name, detail)
        return ok

    def note(self, name, detail):
        record = {"case": self.case, "note": name, "detail": detail}
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        self.dut._log.info("NOTE  %s: %s %s", self.case, name, detail)

    async def start(self, plant):
        dut = self.dut
        await self.close_period()
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.early.value = 0
        dut.div.value = 0
        await Timer(HALF_PS, unit="ps")
        await self.run(plant, 3)
        dut.rst_n.value = 1
        await self.run(plant, 2)

    # Rising edge of clk, with the sample, the plant's period and its events
    async def edge(self, plant):
        dut = self.dut
        await self.close_period()

        # Access phase, read before the edge as an APB master samples it
        if self.bus is not None and self.bus_phase == 2:
            self.bus["error"] = read_int(dut.pslverr)
            self.bus["data"] = read_int(dut.prdata)
            self.bus["edge"] = self.cycle_count
            self.bus["done"] = True
            self.bus = None
            self.bus_phase = 0

        dut.clk.value = 1
        await ReadOnly()

        sample = {
            "enable": read_int(dut.enable),
            "range":  read_int(dut.range),
            "band":   read_int(dut.band),
            "dac":    read_int(dut.dac),
            "therm":  read_int(dut.therm),
            "bin":    read_int(dut.bin),
            "ratio":  read_int(dut.ratio),
            "pump":   read_int(dut.pump_enable),
            "locked": read_int(dut.locked),
            "state":  read_int(dut.state),
            "phase":  read_int(dut.phase),
            "gear":   read_int(dut.gear_k),
            "hold":   read_int(dut.pulling_in),
        }
        for name, handle in self.probes.items():
            sample[name] = read_int(handle)
        if sample["dac"] is None or (sample["therm"], sample["bin"]) != dac_lines(sample["dac"]):
            self.line_errors.append((self.cycle_count, sample["dac"], sample["therm"], sample["bin"]))

        ratio = (sample["ratio"] if sample["ratio"] is not None else 2) + 6
        early, error, edges = plant.cycle(
            enable=sample["enable"] or 0,
            range_code=sample["range"] or 0,
            band=sample["band"] or 0,
            code=sample["dac"] or 0,
            ratio=ratio,
            pump_enable=sample["pump"] or 0,
            sampler=self.sampler(self.cycle_count) if self.sampler else None)
        sample["early"] = early
        sample["error"] = error
        self.trace.append(sample)
        self.cycle_count += 1

        # Events of the period, in ps from the edge
        events = {}
        for time_s, level in edges:
            time_ps = min(max(int(round(time_s * 1e12)), 1), PERIOD_PS - 1)
            events.setdefault(time_ps, {})["div"] = level
        fall = events.setdefault(HALF_PS, {})
        fall["clk"] = 0
        fall["early"] = early
        self.open_events = events
        return sample

    # Rest of the period after an edge. It is left open after a transfer
    # completes, so that a transfer queued at once starts at the next falling
    # edge, back to back with the last one.
    async def close_period(self):
        events = self.open_events
        if events is None:
            return
        self.open_events = None
        dut = self.dut
        fall = events[HALF_PS]

        if self.bus is None and self.queue:
            self.bus = self.queue.pop(0)
            self.bus_phase = 0
        if self.bus is not None:
            if self.bus_phase == 0:
                fall.update(psel=1, penable=0, pwrite=self.bus["write"],
                            paddr=self.bus["address"], pwdata=self.bus["value"])
                self.bus_phase = 1
            elif self.bus_phase == 1:
                fall["penable"] = 1
                self.bus_phase = 2
        else:
            fall.update(psel=0, penable=0, pwrite=0)

        now = 0
        for time_ps in sorted(events):
            await Timer(time_ps - now, unit="ps")
            now = time_ps
            for name, value in events[time_ps].items():
                getattr(dut, name).value = value
        await Timer(PERIOD_PS - now, unit="ps")

    # One reference period from a rising edge of clk.
    async def cycle(self, plant):
        sample = await self.edge(plant)
        await self.close_period()
        return sample

    async def run(self, plant, cycles, until=None):
        for _ in range(cycles):
            sample = await self.cycle(plant)
            if until is not None and until(sample):
                return sample
        return None

    async def complete(self, plant, transfer):
        while True:
            await self.edge(plant)
            if transfer["done"]:
                return transfer
            await self.close_period()

    async def access(self, plant, address, value=0, write=True):
        transfer = {"address": address, "value": value, "write": int(write), "done": False}
        self.queue.append(transfer)
        return await self.complete(plant, transfer)

    async def burst(self, plant, transfers):
        """Transfers given as (address, value, write), issued back to back."""
        queued = [{"address": address, "value": value, "write": int(write), "done": False}
                  for address, value, write in transfers]
        self.queue.extend(queued)
        await self.complete(plant, queued[-1])
        return queued

    async def write(self, plant, address, value):
        transfer = await self.access(plant, address, value, True)
        return transfer["error"]

    async def read(self, plant, address):
        transfer = await self.access(plant, address, 0, False)
        return transfer["data"], transfer["error"]

    async def read_all(self, plant):
        values = {}
        for address in RESET_VALUES:
            values[address], _ = await self.read(plant, address)
        return values


# ----------------------------------------------------------------------------
# Expected results from the tuning table
# ----------------------------------------------------------------------------

def count_of(plant, range_code, band, code, ratio, window=TARGET_COUNT):
    return plant.settled_hz(range_code, band, code) / ratio * window * REFERENCE_S


def residual_bound(plant, range_code, band, code, ratio, window=CODE_WINDOW):
    """Worst relative residual of a search that closes at code, the middle
    of its last step: the larger half step in the table's frequency, plus one
    count of the window by which a trial can be misjudged."""
    target = ratio * REFERENCE_HZ
    here = plant.settled_hz(range_code, band, code)
    above = plant.settled_hz(range_code, band, min(code + SEARCH_STEP // 2, 1023))
    below = plant.settled_hz(range_code, band, max(code - SEARCH_STEP // 2, 0))
    return max(above - here, here - below) / target + 1.0 / window


def nearest(candidates, count):
    """Best candidates by distance of their count from 128. A second one is
    accepted when the two distances differ by less than 1.5 counts, because
    a measured count may be one off the real-valued one."""
    ranked = sorted(candidates, key=lambda item: abs(count(item) - TARGET_COUNT))
    best = [ranked[0]]
    if len(ranked) > 1:
        first = abs(count(ranked[0]) - TARGET_COUNT)
        second = abs(count(ranked[1]) - TARGET_COUNT)
        if second - first < 1.5:
            best.append(ranked[1])
    return best


def expected_calibration(plant, ratio):
    ranges = nearest(range(4), lambda r: count_of(plant, r, 16, 512, ratio))
    bands = {r: nearest(range(32), lambda b: count_of(plant, r, b, 512, ratio)) for r in ranges}
    return ranges, bands


# ----------------------------------------------------------------------------
# Shared sequences
# ----------------------------------------------------------------------------

async def calibrate(bench, plant, ratio, settle=FAST_SETTLE, limit=40000):
    await bench.write(plant, SETTLE, settle)
    await bench.write(plant, CONTROL, control_word(1, ratio))
    start = len(bench.trace)
    await bench.run(plant, limit, until=lambda s: s["state"] in (S_TRACK, S_FAILED))
    return bench.trace[start:]


def calibration_checks(bench, plant, ratio, trace, settled=True, window=CODE_WINDOW):
    last = bench.trace[-1]
    target = ratio * REFERENCE_HZ
    bench.check(last["state"] == S_TRACK, "calibration ends with the loop closed",
                f"state {last['state']}")
    searching = [s for s in trace if s["state"] != S_TRACK]
    bench.check(all(s["pump"] == 0 for s in searching), "pump_enable low during calibration")
    mid = [s for s in searching if s["phase"] in (0, 1, 2, 3) and s["state"] in (2, 3)]
    bench.check(mid and all(s["dac"] == 512 for s in mid), "DAC at mid-scale during range and band search")

    ranges, bands = expected_calibration(plant, ratio)
    chosen_range, chosen_band, code = last["range"], last["band"], last["dac"]
    bench.check(chosen_range in ranges, "range as the table gives",
                f"chose {chosen_range}, table {ranges}")
    table_bands = bands.get(chosen_range, [])
    bench.check(chosen_band in table_bands, "band as the table gives",
                f"chose {chosen_band}, table {table_bands} at range {chosen_range}")
    residual = plant.settled_hz(chosen_range, chosen_band, code) / target - 1.0
    bound = residual_bound(plant, chosen_range, chosen_band, code, ratio, window)
    bench.check(abs(residual) <= bound, "residual within half a search step and one count",
                f"code {code}, residual {100 * residual:+.3f}%, bound {100 * bound:.3f}%")
    if window == CODE_WINDOW:
        bench.check(abs(residual) < RESIDUAL_LIMIT and bound < RESIDUAL_LIMIT,
                    "residual and its bound under 1%",
                    f"residual {100 * residual:+.3f}%, bound {100 * bound:.3f}%")
    closing = [s for s in trace if s["state"] == 3 and s["phase"] == 5]
    segments = sorted({s["dac"] >> 4 for s in closing})
    bench.check(code & 0xF == 8 and len(segments) == 6,
                "six DAC bits bisected, loop closed mid-segment",
                f"code {code}, {len(segments)} trial segments {segments}")
    bench.check(not bench.line_errors, "DAC lines match the code on every edge",
                f"{len(bench.line_errors)} edges differ, first {bench.line_errors[:1]}")
    bench.check(2 <= chosen_band <= 29, "band at least two bands inside the bank",
                f"band {chosen_band} at range {chosen_range}")
    return chosen_range, chosen_band, code


async def hold_lock(bench, plant, cycles_to_lock, hold_cycles, name="lock"):
    start = len(bench.trace)
    await bench.run(plant, cycles_to_lock, until=lambda s: s["locked"] == 1)
    locked_at = len(bench.trace) - start
    got = bench.trace[-1]["locked"] == 1
    bench.check(got, f"{name}: locked asserts", f"after {locked_at} cycles")
    if not got:
        return False
    hold_start = len(bench.trace)
    await bench.run(plant, hold_cycles)
    drops = sum(1 for s in bench.trace[hold_start:] if s["locked"] != 1)
    bench.check(drops == 0, f"{name}: locked holds for {hold_cycles} cycles", f"{drops} cycles low")
    return drops == 0


def preset_for(plant, ratio, lock_code):
    """Range and band that calibration picks, and a plant scale that puts the
    lock code at the given real value."""
    ranges, bands = expected_calibration(plant, ratio)
    range_code = ranges[0]
    band = bands[range_code][0]
    plant.scale *= ratio * REFERENCE_HZ / plant.settled_hz(range_code, band, lock_code)
    return range_code, band


async def start_manual(bench, plant, ratio, range_code, band, code, gear=None, pull_in=True):
    """Close the loop at a preset and, unless pull_in is false, return once
    the integral path has started."""
    await bench.write(plant, SETTLE, FAST_SETTLE)
    await bench.write(plant, PRESET_CODE, code)
    await bench.write(plant, PRESET_BAND, (range_code << 8) | band)
    if gear is not None:
        await bench.write(plant, GEAR, 0x0008 | 0x0010 | (gear << 8))
    await bench.write(plant, CONTROL, control_word(1, ratio, manual=1))
    await bench.run(plant, 20000, until=lambda s: s["state"] == S_TRACK)
    if pull_in:
        await bench.run(plant, 1000, until=lambda s: s["hold"] == 0)


def make_plant(corner="tt", seed=1, **settings):
    generator = random.Random(seed)
    values = {"beta_up": generator.uniform(0.15, 0.35),
              "beta_dn": generator.uniform(0.15, 0.35),
              "sampler_offset_s": generator.uniform(-5e-12, 5e-12),
              "settle_tau_s": FAST_TAU_S}
    values.update(settings)
    return Plant(load_corner(CASES_DIR, corner), **values)


# ----------------------------------------------------------------------------
# Reset and registers
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_outputs(dut):
    bench = Bench(dut, "reset")
    plant = make_plant()
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.early.value = 0
    dut.div.value = 0
    await Timer(HALF_PS, unit="ps")

    # Output ports from the RTL's own port list
    outputs = output_ports(TOP_SOURCE)
    widths = {name: len(getattr(dut, name)) for name, _ in outputs}
    wrong = [f"{name} {width} against {widths[name]}" for name, width in outputs
             if widths[name] != width]
    bench.check(outputs and not wrong, "every output port of the port list found on the DUT",
                f"{len(outputs)} ports, {sum(widths.values())} bits"
                + (f", widths differ: {wrong}" if wrong else ""))
    bench.check(("therm", 63) in outputs and ("bin", 4) in outputs and ("dac", 10) in outputs,
                "the DAC's code, segment and binary lines are among the outputs",
                ", ".join(f"{name}[{width - 1}:0]" for name, width in outputs))

    unknown = {}
    await bench.run(plant, 2)
    await ReadOnly()
    for name, _ in outputs:
        value = getattr(dut, name).value
        unknown[f"{name} in reset"] = sum(1 for bit in str(value) if bit not in "01")
    await Timer(HALF_PS, unit="ps")
    dut.rst_n.value = 1
    await Timer(HALF_PS, unit="ps")
    await bench.run(plant, 3)
    await ReadOnly()
    for name, _ in outputs:
        value = getattr(dut, name).value
        unknown[f"{name} after reset"] = sum(1 for bit in str(value) if bit not in "01")
    total = sum(unknown.values())
    record = {"case": "reset", "reset_unknown_bits": total,
              "ports": [name for name, _ in outputs],
              "detail": {k: v for k, v in unknown.items() if v}}
    with open(RESULTS, "a") as handle:
        handle.write(json.dumps(record) + "\n")
    bench.check(total == 0, "no unknown output bit in or after reset", f"{total} unknown bits")


@cocotb.test()
async def registers(dut):
    bench = Bench(dut, "registers")
    plant = make_plant()
    await bench.start(plant)

    values = await bench.read_all(plant)
    wrong = {f"{a:#04x}": f"{values[a]:#06x}" for a in RESET_VALUES if values[a] != RESET_VALUES[a]}
    bench.check(not wrong, "reset values read back", f"differ: {wrong}" if wrong else "")

    # Writable fields take their values, reserved bits read 0
    patterns = {SETTLE: (0x1234, 0x1234), GEAR: (0xF617, 0x0617),
                PRESET_CODE: (0xFFFF, 0x03FF), PRESET_BAND: (0xFFFF, 0x031F),
                WINDOW: (0xFFFE, 0x0002), PULL_IN: (0xFFFF, 0x00FF)}
    for address, (written, expected) in patterns.items():
        error = await bench.write(plant, address, written)
        value, _ = await bench.read(plant, address)
        bench.check(error == 0 and value == expected, f"write and read back {address:#04x}",
                    f"wrote {written:#06x}, read {value:#06x}, pslverr {error}")

    error = await bench.write(plant, CONTROL, control_word(0, 7, manual=1))
    value, _ = await bench.read(plant, CONTROL)
    bench.check(error == 0 and value == 0x000A, "write and read back 0x00", f"read {value:#06x}")
    await bench.write(plant, CONTROL, control_word(0, 8))

    before = await bench.read_all(plant)
    for address in (0x18, 0x1C, 0x38, 0x3C, 0x80, 0xFC, 0x01, 0x06, 0x23):
        error = await bench.write(plant, address, 0xFFFF)
        bench.check(error == 1, f"write to unmapped {address:#04x} answers pslverr", f"pslverr {error}")
        _, read_error = await bench.read(plant, address)
        bench.check(read_error == 1, f"read of unmapped {address:#04x} answers pslverr")
    after = await bench.read_all(plant)
    bench.check(after == before, "unmapped writes change nothing")

    for address in READ_ONLY:
        error = await bench.write(plant, address, 0xFFFF)
        bench.check(error == 1, f"write to read-only {address:#04x} answers pslverr", f"pslverr {error}")
    after = await bench.read_all(plant)
    bench.check(after == before, "read-only writes change nothing")

    illegal = [(CONTROL, control_word(0, 6) | 0x6), (GEAR, 0x0509), (GEAR, 0x0501),
               (GEAR, 0x0908), (GEAR, 0x0108)]
    for address, value in illegal:
        error = await bench.write(plant, address, value)
        bench.check(error == 1, f"illegal value {value:#06x} at {address:#04x} answers pslverr")
    after = await bench.read_all(plant)
    bench.check(after == before, "illegal values change nothing")

    await bench.close_period()
    dut.psel.value = 0
    await bench.run(plant, 2)
    bench.check(read_int(dut.pready) == 1, "pready high")


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

async def calibration_case(dut, corner, ratio):
    bench = Bench(dut, f"calibration_{corner}_n{ratio}")
    plant = make_plant(corner, seed=ratio * 7 + len(corner))
    await bench.start(plant)
    trace = await calibrate(bench, plant, ratio)
    calibration_checks(bench, plant, ratio, trace)
    status, _ = await bench.read(plant, STATUS)
    bench.check(status & 0x6 == 0x4, "status: calibration done, not failed", f"status {status:#06x}")

    # Counts through the Gray-coded crossing against the plant's own
    range_code, band = bench.trace[-1]["range"], bench.trace[-1]["band"]
    for address, code in ((COUNT_LOW, 0), (COUNT_HIGH, 1023)):
        count, _ = await bench.read(plant, address)
        expected = count_of(plant, range_code, band, code, ratio, CODE_WINDOW)
        bench.check(abs(count - expected) < 1.0, f"count at code {code} within one of the plant's",
                    f"read {count}, plant {expected:.2f}")
    await hold_lock(bench, plant, 4000, 512)


for _corner in ("tt", "ss", "ff"):
    for _ratio in (6, 7, 8):
        async def _case(dut, corner=_corner, ratio=_ratio):
            await calibration_case(dut, corner, ratio)
        _case.__name__ = f"calibration_{_corner}_n{_ratio}"
        _case.__qualname__ = _case.__name__
        globals()[_case.__name__] = cocotb.test()(_case)


@cocotb.test()
async def calibration_short_window(dut):
    """WINDOW at 0 counts the DAC stage over 128 cycles, as the band search."""
    bench = Bench(dut, "calibration_short_window")
    ratio = 7
    plant = make_plant("ss", seed=15)
    await bench.start(plant)
    error = await bench.write(plant, WINDOW, 0)
    bench.check(error == 0, "WINDOW takes 0")
    trace = await calibrate(bench, plant, ratio)
    calibration_checks(bench, plant, ratio, trace, window=TARGET_COUNT)
    range_code, band = bench.trace[-1]["range"], bench.trace[-1]["band"]
    for address, code in ((COUNT_LOW, 0), (COUNT_HIGH, 1023)):
        count, _ = await bench.read(plant, address)
        expected = count_of(plant, range_code, band, code, ratio)
        bench.check(abs(count - expected) < 1.0, f"128-cycle count at code {code} within one of the plant's",
                    f"read {count}, plant {expected:.2f}")
    await hold_lock(bench, plant, 4000, 256)


async def failing_calibration(bench, plant, ratio):
    trace = await calibrate(bench, plant, ratio)
    status, _ = await bench.read(plant, STATUS)
    low, _ = await bench.read(plant, COUNT_LOW)
    high, _ = await bench.read(plant, COUNT_HIGH)
    bench.check(status & 0x2, "status: calibration failed", f"status {status:#06x}, counts {low} and {high}")
    start = len(bench.trace)
    await bench.run(plant, 1000)
    after = bench.trace[start:]
    bench.check(all(s["pump"] == 0 for s in trace + after), "pump_enable stays low")
    bench.check(all(s["locked"] == 0 for s in after), "locked stays low")
    bench.check(all(s["state"] == S_FAILED for s in after), "sequencer stays failed")


@cocotb.test()
async def calibration_fails_slow_ring(dut):
    bench = Bench(dut, "calibration_fails_slow_ring")
    plant = make_plant("ss", seed=3, scale=0.4)
    await bench.start(plant)
    await failing_calibration(bench, plant, 8)


@cocotb.test()
async def calibration_fails_narrow_span(dut):
    """A DAC span cut to a quarter of the band step leaves the target between
    two bands, so the counts at codes 0 and 1023 of either band miss 128."""
    bench = Bench(dut, "calibration_fails_narrow_span")
    plant = make_plant("tt", seed=4)
    ratio = 8
    ranges, bands = expected_calibration(plant, ratio)
    range_code, band = ranges[0], bands[ranges[0]][0]

    # Span cut to a quarter of the band step at the chosen band
    step = count_of(plant, range_code, band, 512, ratio) / count_of(plant, range_code, band + 1, 512, ratio)
    span = count_of(plant, range_code, band, 1023, ratio) / count_of(plant, range_code, band, 0, ratio)
    plant.lsb_scale = 0.25 * math.log(step) / math.log(span)
    gaps = [(count_of(plant, range_code, b, 0, ratio) / count_of(plant, range_code, b + 1, 1023, ratio), b)
            for b in range(max(band - 2, 0), min(band + 2, 30))]
    ratio_gap, band = max(gaps)
    low = count_of(plant, range_code, band + 1, 1023, ratio)
    high = count_of(plant, range_code, band, 0, ratio)
    plant.scale *= TARGET_COUNT / math.sqrt(low * high)
    bench.check(ratio_gap > 1.01, "the plant leaves a gap of over 1% between two bands",
                f"band {band} at code 0 and band {band + 1} at code 1023 give "
                f"{high * plant.scale:.1f} and {low * plant.scale:.1f} counts after scaling")
    await bench.start(plant)
    await failing_calibration(bench, plant, ratio)


# ----------------------------------------------------------------------------
# Bias settling
# ----------------------------------------------------------------------------

@cocotb.test()
async def bias_settling(dut):
    """With the bias settling as measured at the worst corner, a search that
    starts too early counts a slow ring and picks the wrong band, and the
    reset wait avoids it."""
    bench = Bench(dut, "bias_settling")
    ratio = 8
    results = {}
    for label, settle in (("short", 64), ("reset", None)):
        plant = make_plant("tt", seed=5, settle_tau_s=BIAS_TAU_S)
        plant.bias = 0.0
        await bench.start(plant)
        if settle is None:
            settle, _ = await bench.read(plant, SETTLE)
            bench.check(settle * REFERENCE_S >= 29.3e-6 * 1.2, "reset wait covers 29.3 us with 20% margin",
                        f"{settle} cycles, {settle * REFERENCE_S * 1e6:.1f} us")
        trace = await calibrate(bench, plant, ratio, settle=settle, limit=200000)
        last = bench.trace[-1]
        ranges, bands = expected_calibration(plant, ratio)
        right = last["range"] in ranges and last["band"] in bands.get(last["range"], [])
        results[label] = right
        bench.note(f"{label} wait", f"{settle} cycles: range {last['range']} band {last['band']}, "
                   f"table {ranges} {bands}")
        if label == "reset":
            calibration_checks(bench, plant, ratio, trace)
    bench.check(not results["short"], "a 64-cycle wait picks a wrong range or band")
    bench.check(results["reset"], "the reset wait picks the table's range and band")


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

async def cold_start(dut, sign):
    name = "cold_start_" + ("fast" if sign > 0 else "slow")
    bench = Bench(dut, name)
    ratio = 8
    plant = make_plant("tt", seed=6, beta_up=0.15, beta_dn=0.15)
    range_code, band = preset_for(plant, ratio, 512.0)
    target = ratio * REFERENCE_HZ * (1 + residual_bound(plant, range_code, band, 512, ratio) * sign)
    code = max(range(1024), key=lambda c: -abs(plant.settled_hz(range_code, band, c) - target))
    residual = plant.settled_hz(range_code, band, code) / (ratio * REFERENCE_HZ) - 1
    bench.note("start", f"range {range_code} band {band} code {code}, residual {100 * residual:+.2f}%")
    await bench.start(plant)
    await start_manual(bench, plant, ratio, range_code, band, code, pull_in=False)

    # Worst closing phase
    # The divided clock is moved to lead by 0.49 of its period when the ring
    # is slow, and to lag by as much when it is fast, so the first decisions
    # of the sampler point away from the lock code.
    plant.phase = math.floor(plant.phase) + (0.49 if sign < 0 else 0.51)
    start = len(bench.trace)
    await bench.run(plant, 3000)
    trace = bench.trace[start:]
    duty = plant.duty(ratio)
    period = 1.0 / (ratio * REFERENCE_HZ)
    wrong = [s for s in trace if abs(s["error"]) > duty * ratio * period * 0.999]
    bench.check(not wrong, "phase error stays inside the sampler's right-sign range",
                f"largest {max(abs(s['error']) for s in trace) * 1e9:.2f} ns")
    held = max((s["error"] for s in trace[16:128]), key=abs)
    bench.note("static error", f"{1e9 * held:+.2f} ns at most held by the pump over cycles 16 to 127")
    farthest = max(abs(s["dac"] - 512) for s in trace)
    bench.check(farthest <= abs(code - 512) + 1, "code never runs away from the lock code",
                f"farthest {farthest} codes from 512, started {abs(code - 512)}")
    holding = [s for s in bench.trace[start - 1:] if s["hold"]]
    bench.check(len(holding) == RESET_VALUES[PULL_IN] and all(s["dac"] == code for s in holding),
                "code held at its start through the pull-in",
                f"{len(holding)} cycles held, codes {sorted(set(s['dac'] for s in holding))}")
    settled = [s["dac"] for s in trace[-256:]]
    mean = sum(settled) / len(settled)
    bench.check(abs(mean - 512) <= 1.0, "code settles at the lock code", f"mean {mean:.2f}")
    bench.check(trace[-1]["locked"] == 1 and any(s["locked"] for s in trace), "locked at the end")


@cocotb.test()
async def cold_start_fast(dut):
    await cold_start(dut, +1)


@cocotb.test()
async def cold_start_slow(dut):
    await cold_start(dut, -1)


async def lock_code_case(dut, lock_code, label):
    bench = Bench(dut, f"lock_code_{label}")
    ratio = 8
    plant = make_plant("tt", seed=7)
    range_code, band = preset_for(plant, ratio, lock_code)
    await bench.start(plant)
    await start_manual(bench, plant, ratio, range_code, band, int(round(lock_code)) + 3)
    await hold_lock(bench, plant, 3000, 3000)
    gears = [s["gear"] for s in bench.trace[-512:]]
    bench.check(all(g == 8 for g in gears), "locked gear 8 at the end", f"gears {sorted(set(gears))}")


@cocotb.test()
async def lock_code_integer(dut):
    await lock_code_case(dut, 600.0, "integer")


@cocotb.test()
async def lock_code_near_integer_above(dut):
    await lock_code_case(dut, 600.02, "near_integer_above")


@cocotb.test()
async def lock_code_near_integer_below(dut):
    await lock_code_case(dut, 599.98, "near_integer_below")


@cocotb.test()
async def lock_code_half(dut):
    await lock_code_case(dut, 600.5, "half")


@cocotb.test()
async def gear_schedule(dut):
    for locked_gear in (8, 7):
        bench = Bench(dut, f"gear_schedule_{locked_gear}")
        ratio = 8
        plant = make_plant("tt", seed=8)
        range_code, band = preset_for(plant, ratio, 420.3)
        await bench.start(plant)
        if locked_gear != 8:
            await bench.write(plant, GEAR, 0x0500 | locked_gear)
        await start_manual(bench, plant, ratio, range_code, band, 440)
        start = len(bench.trace) - 1
        await bench.run(plant, 3000)
        trace = bench.trace[start:]
        sequence = [trace[0]["gear"]]
        changes = []
        for index, sample in enumerate(trace):
            if sample["gear"] != sequence[-1]:
                sequence.append(sample["gear"])
                changes.append(index)
        expected = [2, 4, 5, 6, locked_gear]
        bench.check(sequence == expected, f"gears {expected}", f"saw {sequence}")

        # A decision written after edge j is retimed at j+1 and compared with
        # its predecessor at j+2, so the gear after edge m has counted the
        # reversals up to decision m-2.
        decisions = [s["early"] for s in trace]
        counts = []
        previous = 2
        for index in changes:
            reversals = sum(1 for j in range(previous - 1, index - 1)
                            if decisions[j] != decisions[j - 1])
            counts.append(reversals)
            previous = index
        bench.check(counts and all(c == 4 for c in counts), "four reversals in each gear",
                    f"reversals {counts}")


# ----------------------------------------------------------------------------
# Integral path
# ----------------------------------------------------------------------------

def integral_model(accumulator, error, decisions, gear):
    step = 1 << (8 - gear)
    codes = []
    for early in decisions:
        if early:
            accumulator = max(accumulator - step, 0)
        else:
            accumulator = min(accumulator + step, 1023 << 8)
        total = error + (accumulator & 0xFF)
        error = total & 0xFF
        codes.append(min((accumulator >> 8) + (total >> 8), 1023))
    return codes


@cocotb.test()
async def latency(dut):
    bench = Bench(dut, "latency")
    ratio = 8
    plant = make_plant("tt", seed=9)
    range_code, band = preset_for(plant, ratio, 600.0)
    await bench.start(plant)
    await start_manual(bench, plant, ratio, range_code, band, 600, gear=2)
    generator = random.Random(11)
    pattern = [generator.random() < 0.5 for _ in range(4000)]
    bench.sampler = lambda n: int(pattern[n % len(pattern)])
    bench.probes = {"accumulator": dut.integral.accumulator, "delta_sigma": dut.integral.error}
    start = len(bench.trace)
    await bench.run(plant, 400)
    bench.probes = {}
    trace = bench.trace[start:]
    codes = [s["dac"] for s in trace[1:]]
    mismatches = {}
    for delay in (1, 2, 3):
        # The code after edge m follows the decision made at edge m - delay.
        inputs = [trace[m - delay]["early"] for m in range(1, len(trace))]
        model = integral_model(trace[0]["accumulator"], trace[0]["delta_sigma"], inputs, 2)
        mismatches[delay] = sum(1 for a, b in zip(model, codes) if a != b)
    bench.check(mismatches[2] == 0 and mismatches[1] > 0 and mismatches[3] > 0,
                "code follows the decision two edges later, and only then",
                f"mismatches by latency {mismatches}")
    bench.sampler = None


@cocotb.test()
async def full_scale(dut):
    bench = Bench(dut, "full_scale")
    ratio = 8
    plant = make_plant("tt", seed=10)
    range_code, band = preset_for(plant, ratio, 600.0)
    for code, early, rail in ((1000, 0, 1023), (20, 1, 0)):
        await bench.start(plant)
        await start_manual(bench, plant, ratio, range_code, band, code, gear=2)
        bench.sampler = lambda n, early=early: early
        start = len(bench.trace)
        await bench.run(plant, 600)
        codes = [s["dac"] for s in bench.trace[start:]]
        steps = [b - a for a, b in zip(codes, codes[1:])]
        bench.check(all(c == rail for c in codes[-200:]),
                    f"code reaches {rail} and stays", f"last codes {codes[-3:]}")
        bench.check(max(abs(step) for step in steps) <= 1, "code moves by at most 1 LSB an edge",
                    f"largest step {max(steps, key=abs)}")
        far_side = [c for c in codes if (c < code - 1 if early == 0 else c > code + 1)]
        bench.check(not far_side, f"code never falls back past its start on the way to {rail}",
                    f"{len(far_side)} codes past {code}")
        bench.check(not bench.line_errors, f"DAC lines match the code on every edge to {rail}",
                    f"{len(bench.line_errors)} edges differ, first {bench.line_errors[:1]}")
        status, _ = await bench.read(plant, STATUS)
        bench.check(status & 0x10, "status: accumulator saturated", f"status {status:#06x}")
        bench.check(all(s["locked"] == 0 for s in bench.trace[start + 200:]), "locked low at the rail")
        bench.sampler = None


@cocotb.test()
async def dac_lines_at_segment_boundary(dut):
    """Lock at code 607.5, where the delta-sigma dithers the code across
    the boundary between segments 37 and 38 on most edges."""
    bench = Bench(dut, "dac_lines_at_segment_boundary")
    ratio = 8
    plant = make_plant("tt", seed=19)
    range_code, band = preset_for(plant, ratio, 607.5)
    await bench.start(plant)
    await start_manual(bench, plant, ratio, range_code, band, 604)
    await hold_lock(bench, plant, 3000, 512)
    trace = bench.trace[-512:]
    segments = sorted({s["dac"] >> 4 for s in trace})
    moves = sum(1 for a, b in zip(trace, trace[1:]) if a["dac"] >> 4 != b["dac"] >> 4)
    line_moves = sum(1 for a, b in zip(trace, trace[1:]) if a["therm"] != b["therm"])
    bench.check(segments == [37, 38] and moves > 100, "code dithers across the segment boundary",
                f"segments {segments}, {moves} segment changes in 512 cycles")
    bench.check(line_moves == moves, "segment lines change on exactly the edges where the code's segment does",
                f"{line_moves} line changes, {moves} segment changes")
    bench.check(not bench.line_errors, "DAC lines match the code on every edge",
                f"{len(bench.line_errors)} edges differ, first {bench.line_errors[:1]}")


@cocotb.test()
async def full_scale_held_by_pump(dut):
    """The ring drifts past the DAC's top. The pump alone holds the phase,
    so the count stays right, and locked must clear."""
    bench = Bench(dut, "full_scale_held_by_pump")
    ratio = 8
    plant = make_plant("tt", seed=12)
    range_code, band = preset_for(plant, ratio, 1018.0)
    await bench.start(plant)
    await start_manual(bench, plant, ratio, range_code, band, 1015)
    await hold_lock(bench, plant, 3000, 256, "before the drift")
    plant.scale *= plant.settled_hz(range_code, band, 1018) / plant.settled_hz(range_code, band, 1040)
    start = len(bench.trace)
    await bench.run(plant, 4000, until=lambda s: s["dac"] == 1023 and s["locked"] == 0)
    await bench.run(plant, 1500)
    trace = bench.trace[start:]
    first_top = next((j for j, s in enumerate(trace) if s["dac"] == 1023), None)
    bench.check(first_top is not None, "code reaches 1023")
    tail = trace[-1000:]
    bench.check(all(s["dac"] == 1023 for s in tail), "code stays at 1023", f"min {min(s['dac'] for s in tail)}")
    bench.check(all(s["locked"] == 0 for s in tail), "locked low while the pump holds the ring")
    count, _ = await bench.read(plant, COUNT)
    bench.check(127 <= count <= 129, "the pump holds the count at 128", f"count {count}")
    errors = [s["error"] for s in tail]
    bench.note("static error", f"{1e12 * sum(errors) / len(errors):.0f} ps held by the pump")


@cocotb.test()
async def loss_of_lock(dut):
    bench = Bench(dut, "loss_of_lock")
    ratio = 8
    plant = make_plant("tt", seed=13)
    range_code, band = preset_for(plant, ratio, 600.25)
    await bench.start(plant)
    await start_manual(bench, plant, ratio, range_code, band, 603)
    await hold_lock(bench, plant, 3000, 256, "first lock")

    # No reversal
    start = len(bench.trace)
    bench.sampler = lambda n: 0
    await bench.run(plant, 300)
    bench.sampler = None
    decisions = [s["early"] for s in bench.trace]
    last_reversal = max(j for j in range(1, len(decisions)) if decisions[j] != decisions[j - 1])
    drop = next((j for j in range(start, len(bench.trace)) if bench.trace[j]["locked"] == 0), None)
    delay = None if drop is None else drop - last_reversal
    bench.check(delay is not None and 128 <= delay <= 132,
                "locked clears 128 cycles after the last reversal",
                f"cleared {delay} cycles after the last reversal")
    await hold_lock(bench, plant, 3000, 256, "relock")

    # Cycle slips
    plant.scale *= 1.2
    start = len(bench.trace)
    await bench.run(plant, 300)
    trace = bench.trace[start:]
    drop = next((j for j, s in enumerate(trace) if s["locked"] == 0), None)
    bench.check(drop is not None and drop <= 130, "locked clears within a count window of a 20% step",
                f"cleared after {drop} cycles")


# ----------------------------------------------------------------------------
# Ratio change
# ----------------------------------------------------------------------------

@cocotb.test()
async def ratio_change(dut):
    bench = Bench(dut, "ratio_change")
    plant = make_plant("tt", seed=14)
    await bench.start(plant)
    trace = await calibrate(bench, plant, 8)
    calibration_checks(bench, plant, 8, trace)
    await hold_lock(bench, plant, 4000, 256, "N = 8")

    start = len(bench.trace)
    await bench.write(plant, CONTROL, control_word(1, 6))
    await bench.run(plant, 40000, until=lambda s: s["state"] == S_TRACK and s["ratio"] == 0)
    trace = bench.trace[start - 1:]
    changes = [j for j in range(1, len(trace)) if trace[j]["ratio"] != trace[j - 1]["ratio"]]
    bench.check(len(changes) == 1 and all(trace[j]["pump"] == 0 for j in changes),
                "ratio changes once, with the loop open", f"changes at {changes}")
    bench.check(any(s["state"] == 3 for s in trace), "calibration counts again")
    calibration_checks(bench, plant, 6, trace[changes[0]:] if changes else trace)
    await hold_lock(bench, plant, 4000, 256, "N = 6")


# ----------------------------------------------------------------------------
# Ratio write during the bias wait
# ----------------------------------------------------------------------------

async def ratio_write_in_wait(dut, manual):
    """The bias starts from zero and settles as at the worst corner. A new
    ratio written 12 cycles into the wait must restart the full wait."""
    bench = Bench(dut, "ratio_write_in_wait" + ("_manual" if manual else ""))
    settle = RESET_VALUES[SETTLE]
    plant = make_plant("tt", seed=16, settle_tau_s=BIAS_TAU_S)
    if manual:
        range_code, band = preset_for(plant, 6, 520.0)
    plant.bias = 0.0
    await bench.start(plant)
    if manual:
        await bench.write(plant, PRESET_CODE, 520)
        await bench.write(plant, PRESET_BAND, (range_code << 8) | band)

    await bench.write(plant, CONTROL, control_word(1, 8, manual))
    enabled = len(bench.trace) - 1
    await bench.run(plant, 12)
    bench.check(bench.trace[-1]["state"] == 1, "ratio written while the sequencer waits",
                f"state {bench.trace[-1]['state']}")
    await bench.write(plant, CONTROL, control_word(1, 6, manual))
    written = len(bench.trace) - 1
    await bench.run(plant, 200000, until=lambda s: s["state"] in (S_TRACK, S_FAILED))
    trace = bench.trace[written:]

    # First count or closing after the write
    if manual:
        first = next((j for j, s in enumerate(trace) if s["state"] == S_TRACK), None)
        label = "loop closes"
    else:
        first = next((j for j, s in enumerate(trace) if s["state"] == 3), None)
        label = "first count starts"
    bench.note("wait", f"{label} {None if first is None else first + written - enabled} cycles "
               f"after enable and {first} after the ratio write")
    bench.check(first is not None and first >= settle,
                f"{label} a full bias wait after the ratio write",
                f"{first} cycles after the write, SETTLE {settle}")
    if manual:
        last = bench.trace[-1]
        bench.check(last["range"] == range_code and last["band"] == band and last["ratio"] == 0,
                    "closed at the preset range and band with N = 6",
                    f"range {last['range']} band {last['band']} ratio code {last['ratio']}")
        await hold_lock(bench, plant, 3000, 256, "N = 6")

        # The bias has settled and the range stays, so a second write skips the wait
        await bench.write(plant, CONTROL, control_word(1, 7, manual))
        written = len(bench.trace) - 1
        await bench.run(plant, 1000, until=lambda s: s["state"] == S_TRACK)
        closed = len(bench.trace) - 1 - written
        # Restart, one wait cycle, the guard and the close take 13 cycles.
        bench.check(bench.trace[-1]["state"] == S_TRACK and closed <= 16,
                    "a ratio write after the wait closes the loop without a new wait",
                    f"closed {closed} cycles after the write")
    else:
        calibration_checks(bench, plant, 6, trace)
        await hold_lock(bench, plant, 4000, 256, "N = 6")


@cocotb.test()
async def ratio_write_in_wait_search(dut):
    await ratio_write_in_wait(dut, manual=0)


@cocotb.test()
async def ratio_write_in_wait_manual(dut):
    await ratio_write_in_wait(dut, manual=1)


# ----------------------------------------------------------------------------
# Status after a ratio write or a disable
# ----------------------------------------------------------------------------

def back_to_back(transfers):
    edges = [transfer["edge"] for transfer in transfers]
    return all(b - a == 2 for a, b in zip(edges, edges[1:])), edges


async def status_burst(bench, plant, control, label, state):
    """CONTROL written, then STATUS read in the next three transfers with no
    idle cycle between them."""
    transfers = await bench.burst(plant, [(CONTROL, control, True)]
                                  + [(STATUS, 0, False)] * 3)
    adjacent, edges = back_to_back(transfers)
    bench.check(adjacent, f"{label}: transfers back to back", f"access edges {edges}")
    statuses = [transfer["data"] for transfer in transfers[1:]]
    shown = ", ".join(f"{value:#06x}" for value in statuses)
    bench.check(all(value & 0x7 == 0 for value in statuses),
                f"{label}: no locked, done or failed in the next reads", f"STATUS {shown}")
    bench.check(statuses[0] >> 12 == state and all(value & 0x8 == 0 for value in statuses),
                f"{label}: first read shows state {state} with the pump off", f"STATUS {shown}")
    bench.check(bench.trace[-1]["locked"] == 0, f"{label}: locked output low")


@cocotb.test()
async def status_after_ratio_write(dut):
    bench = Bench(dut, "status_after_ratio_write")
    plant = make_plant("tt", seed=17)
    await bench.start(plant)
    await calibrate(bench, plant, 8)
    await hold_lock(bench, plant, 4000, 256, "N = 8")
    status, _ = await bench.read(plant, STATUS)
    bench.check(status & 0x7 == 0x5, "locked and done before the write", f"STATUS {status:#06x}")
    await status_burst(bench, plant, control_word(1, 6), "ratio write in lock", 8)
    await bench.run(plant, 40000, until=lambda s: s["state"] == S_TRACK)
    await hold_lock(bench, plant, 4000, 256, "N = 6")
    await status_burst(bench, plant, control_word(0, 6), "disable in lock", 0)

    # Failed calibration
    # At 0.3 of the table no band reaches 750 MHz.
    plant.scale = 0.3
    await calibrate(bench, plant, 8)
    status, _ = await bench.read(plant, STATUS)
    bench.check(status & 0x7 == 0x2, "failed before the write", f"STATUS {status:#06x}")
    plant.scale = 1.0
    await status_burst(bench, plant, control_word(1, 7), "ratio write after a failure", 8)
    await bench.run(plant, 40000, until=lambda s: s["state"] in (S_TRACK, S_FAILED))
    bench.check(bench.trace[-1]["state"] == S_TRACK, "calibration at N = 7 closes the loop",
                f"state {bench.trace[-1]['state']}")
    plant.scale = 0.3
    await bench.write(plant, CONTROL, control_word(0, 7))
    await calibrate(bench, plant, 7)
    status, _ = await bench.read(plant, STATUS)
    bench.check(status & 0x7 == 0x2, "failed at N = 7 before the disable", f"STATUS {status:#06x}")
    await status_burst(bench, plant, control_word(0, 7), "disable after a failure", 0)


# ----------------------------------------------------------------------------
# Reversal window of the lock rule
# ----------------------------------------------------------------------------

@cocotb.test()
async def reversal_window(dut):
    """Decisions forced to reverse every 42 or 43 cycles. Four reversals then
    span 127 or 130 cycles, so lock must assert only in the first case."""
    for gap, expected in ((42, True), (43, False)):
        bench = Bench(dut, f"reversal_window_{gap}")
        ratio = 8
        plant = make_plant("tt", seed=18)
        range_code, band = preset_for(plant, ratio, 600.0)
        await bench.start(plant)
        bench.sampler = lambda n, gap=gap: (n // gap) % 2
        await start_manual(bench, plant, ratio, range_code, band, 600, gear=8)
        start = len(bench.trace)
        await bench.run(plant, 1500)
        bench.sampler = None
        trace = bench.trace[start:]
        count, _ = await bench.read(plant, COUNT)
        bench.check(127 <= count <= 129 and not any(s["dac"] in (0, 1023) for s in trace),
                    "count passes and the accumulator stays off the rails", f"count {count}")
        locked = next((j for j, s in enumerate(trace) if s["locked"] == 1), None)
        bench.check((locked is not None) == expected,
                    f"reversals every {gap} cycles {'set' if expected else 'never set'} locked",
                    f"first locked {locked} cycles into tracking")
        await bench.close_period()

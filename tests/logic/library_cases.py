# ============================================================================
# library_cases.py    Cases of the libovesta bring-up library
# ============================================================================

import ctypes
import os

import cocotb
from cocotb.task import bridge, resume

from control_cases import (BAND, BIAS_TAU_S, CONTROL, FAST_SETTLE, GEAR, S_FAILED, S_TRACK,
                           SETTLE, STATUS, Bench, expected_calibration, make_plant)

LIBRARY = os.environ.get("LIBOVESTA", "build/sw/libovesta.so")

OK                 = 0
BAD_ARGUMENT       = 1
BUS_ERROR          = 2
TIMEOUT            = 3
CALIBRATION_FAILED = 4

RESULT_NAMES = {OK: "OK", BAD_ARGUMENT: "BAD_ARGUMENT", BUS_ERROR: "BUS_ERROR",
                TIMEOUT: "TIMEOUT", CALIBRATION_FAILED: "CALIBRATION_FAILED"}

CYCLES_PER_READ = 2

# Wait limit of every bring-up, checked against the time to lock with the
# reset bias wait
LOCK_LIMIT = 40000

# ----------------------------------------------------------------------------
# Library binding
# ----------------------------------------------------------------------------

READ_FN  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32,
                            ctypes.POINTER(ctypes.c_uint16))
WRITE_FN = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint16)


class Device(ctypes.Structure):
    _fields_ = [("read", READ_FN), ("write", WRITE_FN), ("context", ctypes.c_void_p)]


class Status(ctypes.Structure):
    _fields_ = [("calibrated",         ctypes.c_bool),
                ("calibration_failed", ctypes.c_bool),
                ("locked",             ctypes.c_bool),
                ("range",              ctypes.c_uint8),
                ("band",               ctypes.c_uint8),
                ("code",               ctypes.c_uint16)]


def load_library():
    library = ctypes.CDLL(os.path.abspath(LIBRARY))
    device = ctypes.POINTER(Device)
    calls = {"ovesta_init":             [device, READ_FN, WRITE_FN, ctypes.c_void_p],
             "ovesta_set_ratio":        [device, ctypes.c_uint],
             "ovesta_start":            [device],
             "ovesta_wait_lock":        [device, ctypes.c_uint32],
             "ovesta_read_status":      [device, ctypes.POINTER(Status)],
             "ovesta_set_locked_gear":  [device, ctypes.c_uint]}
    for name, arguments in calls.items():
        function = getattr(library, name)
        function.argtypes = arguments
        function.restype = ctypes.c_int
    return library


def result_name(code):
    return RESULT_NAMES.get(code, str(code))


# ----------------------------------------------------------------------------
# Bus between the library thread and the bench
# ----------------------------------------------------------------------------

class Bus:
    """Callbacks that the library calls from its own thread. Each blocks on
    an APB transfer of the bench, which advances the simulation."""

    def __init__(self, bench, plant):
        self.bench = bench
        self.plant = plant
        self.log = []
        self.exceptions = []
        self.read_offset = 0
        self.write_offset = 0

        @resume
        async def apb_read(address):
            return await bench.read(plant, address)

        @resume
        async def apb_write(address, value):
            return await bench.write(plant, address, value)

        def on_read(context, address, value):
            try:
                data, error = apb_read(address + self.read_offset)
                self.log.append(("read", address + self.read_offset, data, error,
                                 bench.cycle_count))
                value[0] = data
                return int(error != 0)
            except Exception as exception:
                self.exceptions.append(repr(exception))
                return 1

        def on_write(context, address, data):
            try:
                error = apb_write(address + self.write_offset, data)
                self.log.append(("write", address + self.write_offset, data, error,
                                 bench.cycle_count))
                return int(error != 0)
            except Exception as exception:
                self.exceptions.append(repr(exception))
                return 1

        # The ctypes objects must outlive every call into the library.
        self.read = READ_FN(on_read)
        self.write = WRITE_FN(on_write)


class Session:
    def __init__(self, bench, plant):
        self.library = load_library()
        self.bench = bench
        self.plant = plant
        self.bus = Bus(bench, plant)
        self.device = Device()
        self.status = Status()
        self.started = None

    async def call(self, name, *arguments):
        """Runs one library call in a thread, as a processor would run it
        while the block keeps its own time."""
        function = getattr(self.library, name)

        # bridge() needs a Python function, which a ctypes function is not.
        def blocking():
            return function(*arguments)

        blocking.__qualname__ = name
        return await bridge(blocking)()

    async def init(self):
        return await self.call("ovesta_init", ctypes.byref(self.device),
                               self.bus.read, self.bus.write, None)

    async def read_status(self):
        result = await self.call("ovesta_read_status", ctypes.byref(self.device),
                                 ctypes.byref(self.status))
        return result, self.status

    def describe(self, status):
        return (f"calibrated {int(status.calibrated)}, failed {int(status.calibration_failed)}, "
                f"locked {int(status.locked)}, range {status.range}, band {status.band}, "
                f"code {status.code}")

    def check_result(self, result, expected, name):
        self.bench.check(result == expected, f"{name} returns {result_name(expected)}",
                         f"returned {result_name(result)}")

    def check_clean(self):
        self.bench.check(not self.bus.exceptions, "no exception in the bus callbacks",
                         "; ".join(self.bus.exceptions))


async def bring_up(bench, plant, ratio, limit=LOCK_LIMIT, settle=FAST_SETTLE):
    """Library sequence from reset to lock. Unless settle is None, the bench
    shortens the bias wait over its own bus first, as the other cases do,
    because their plant's bias settles in 0.2 us."""
    session = Session(bench, plant)
    await bench.start(plant)
    if settle is not None:
        await bench.write(plant, SETTLE, settle)

    result = await session.init()
    session.check_result(result, OK, "ovesta_init")
    result = await session.call("ovesta_set_ratio", ctypes.byref(session.device), ratio)
    session.check_result(result, OK, f"ovesta_set_ratio({ratio})")
    control, _ = await bench.read(plant, CONTROL)
    bench.check((control >> 1) & 3 == ratio - 6 and control & 1 == 0,
                "CONTROL holds the ratio with enable low", f"CONTROL {control:#06x}")
    session.started = len(bench.trace)
    result = await session.call("ovesta_start", ctypes.byref(session.device))
    session.check_result(result, OK, "ovesta_start")

    start = len(session.bus.log)
    result = await session.call("ovesta_wait_lock", ctypes.byref(session.device), limit)
    polls = session.bus.log[start:]
    return session, result, polls


def status_polls(polls):
    return [entry for entry in polls if entry[0] == "read" and entry[1] == STATUS]


# ----------------------------------------------------------------------------
# Bring-up to lock
# ----------------------------------------------------------------------------

async def bring_up_case(dut, ratio):
    bench = Bench(dut, f"library_bring_up_n{ratio}")
    plant = make_plant("tt", seed=20 + ratio)
    session, result, polls = await bring_up(bench, plant, ratio)
    session.check_result(result, OK, "ovesta_wait_lock")
    reads = status_polls(polls)
    locked_reads = [entry for entry in reads if entry[2] & 1]
    bench.check(len(reads) == len(polls) and len(locked_reads) == 1 and reads[-1][2] & 1,
                "the wait reads only STATUS and stops at the first locked read",
                f"{len(reads)} polls, {len(locked_reads)} read locked")

    result, status = await session.read_status()
    session.check_result(result, OK, "ovesta_read_status")
    bench.check(status.calibrated and status.locked and not status.calibration_failed,
                "status: calibrated and locked", session.describe(status))

    # Fields against the block's own outputs and the plant
    last = bench.trace[-1]
    bench.check(status.range == last["range"] and status.band == last["band"],
                "status range and band are the driven ones",
                f"status {status.range}/{status.band}, driven {last['range']}/{last['band']}")
    driven = {sample["dac"] for sample in bench.trace[-8:]}
    bench.check(status.code in driven, "status code is one the DAC drove during the read",
                f"code {status.code}, driven {sorted(driven)}")
    ranges, bands = expected_calibration(plant, ratio)
    bench.check(status.range in ranges and status.band in bands.get(status.range, []),
                "range and band as the table gives",
                f"range {status.range} band {status.band}, table {ranges} {bands}")
    lock_code = plant.lock_code(status.range, status.band, ratio)
    bench.check(abs(status.code - lock_code) <= 2.0, "code within 2 LSB of the plant's lock code",
                f"code {status.code}, plant {lock_code:.2f}")

    # Locked gear
    result = await session.call("ovesta_set_locked_gear", ctypes.byref(session.device), 7)
    session.check_result(result, OK, "ovesta_set_locked_gear(7)")
    gear, _ = await bench.read(plant, GEAR)
    bench.check(gear == 0x0507, "GEAR holds locked gear 7 and keeps the hold fields",
                f"GEAR {gear:#06x}")
    # Lock can assert before the schedule reaches its last gear
    first_lock = next(sample for sample in bench.trace[session.started:] if sample["locked"] == 1)
    bench.note("gear at lock", f"gear {first_lock['gear']} when locked first asserted")
    start = len(bench.trace)
    await bench.run(plant, 4000, until=lambda sample: sample["gear"] == 7)
    await bench.run(plant, 256)
    after = [sample["gear"] for sample in bench.trace[start:]]
    first = after.index(7) if 7 in after else len(after)
    bench.check(7 in after and set(after[first:]) == {7} and 8 not in after,
                "the schedule ends at gear 7 and never reaches 8",
                f"gears {sorted(set(after))}, gear 7 from cycle {first}")
    result, status = await session.read_status()
    bench.check(result == OK and status.locked, "still locked at gear 7", session.describe(status))
    session.check_clean()


for _ratio in (6, 7, 8):
    async def _case(dut, ratio=_ratio):
        await bring_up_case(dut, ratio)
    _case.__name__ = f"library_bring_up_n{_ratio}"
    _case.__qualname__ = _case.__name__
    globals()[_case.__name__] = cocotb.test()(_case)


async def reset_wait_case(dut, corner):
    """SETTLE at its reset value against the plant's bias settling as
    measured at the worst corner. The time to lock sets the wait limit of a
    bring-up from reset."""
    bench = Bench(dut, f"library_bring_up_reset_wait_{corner}")
    ratio = 8
    plant = make_plant(corner, seed=40 + len(corner), settle_tau_s=BIAS_TAU_S)
    plant.bias = 0.0
    session, result, _ = await bring_up(bench, plant, ratio, settle=None)
    session.check_result(result, OK, "ovesta_wait_lock")
    trace = bench.trace[session.started:]
    closed = next((j for j, sample in enumerate(trace) if sample["state"] == S_TRACK), None)
    locked = next((j for j, sample in enumerate(trace) if sample["locked"] == 1), None)
    waits = sum(1 for a, b in zip(trace, trace[1:]) if b["state"] == 1 and a["state"] != 1)
    bench.note("cycles", f"{waits} bias waits, loop closed {closed} and locked {locked} "
               "reference cycles after ovesta_start")
    bench.check(locked is not None and locked <= LOCK_LIMIT,
                f"locked within {LOCK_LIMIT} reference cycles of ovesta_start",
                f"locked after {locked} cycles")
    result, status = await session.read_status()
    ranges, bands = expected_calibration(plant, ratio)
    bench.check(result == OK and status.calibrated and status.locked
                and status.range in ranges and status.band in bands.get(status.range, []),
                "status: calibrated and locked, range and band as the table gives",
                f"{session.describe(status)}, table {ranges} {bands}")
    session.check_clean()


for _corner in ("tt", "ss", "ff"):
    async def _case(dut, corner=_corner):
        await reset_wait_case(dut, corner)
    _case.__name__ = f"library_bring_up_reset_wait_{_corner}"
    _case.__qualname__ = _case.__name__
    globals()[_case.__name__] = cocotb.test()(_case)


# ----------------------------------------------------------------------------
# Calibration failure and loss of lock
# ----------------------------------------------------------------------------

@cocotb.test()
async def library_calibration_failed(dut):
    """A ring at 0.4 of the ss table can't reach 1 GHz in any band."""
    bench = Bench(dut, "library_calibration_failed")
    plant = make_plant("ss", seed=3, scale=0.4)
    session, result, polls = await bring_up(bench, plant, 8)
    session.check_result(result, CALIBRATION_FAILED, "ovesta_wait_lock")
    reads = status_polls(polls)
    failed_reads = [entry for entry in reads if entry[2] & 2]
    bench.check(len(failed_reads) == 1 and reads and reads[-1][2] & 2,
                "the wait returns at the first read that shows the failure",
                f"{len(reads)} polls, {len(failed_reads)} read failed")
    failed_at = next((j for j, sample in enumerate(bench.trace) if sample["state"] == S_FAILED), None)
    bench.check(failed_at is not None and len(bench.trace) - failed_at <= 2 * 3,
                "the wait returns within two polls of the failure",
                f"{None if failed_at is None else len(bench.trace) - failed_at} cycles after it")

    result, status = await session.read_status()
    session.check_result(result, OK, "ovesta_read_status")
    bench.check(status.calibration_failed and not status.calibrated and not status.locked,
                "status: calibration failed, not calibrated, not locked", session.describe(status))
    bench.check(status.code == 512, "code parked at 512", f"code {status.code}")

    # Restart on a ring that can reach the target
    plant.scale = 1.0
    device = ctypes.byref(session.device)
    start = len(session.bus.log)
    result = await session.call("ovesta_start", device)
    session.check_result(result, OK, "ovesta_start after the failure")
    writes = [entry for entry in session.bus.log[start:] if entry[0] == "write"]
    bench.check([(entry[1], entry[2] & 1) for entry in writes] == [(CONTROL, 0), (CONTROL, 1)],
                "ovesta_start clears enable before setting it",
                f"writes {[(hex(entry[1]), hex(entry[2])) for entry in writes]}")
    result = await session.call("ovesta_wait_lock", device, LOCK_LIMIT)
    session.check_result(result, OK, "ovesta_wait_lock after the restart")
    result, status = await session.read_status()
    bench.check(result == OK and status.calibrated and status.locked
                and not status.calibration_failed,
                "status after the restart: calibrated and locked", session.describe(status))
    session.check_clean()


@cocotb.test()
async def library_loss_of_lock(dut):
    """The ring jumps 20% fast after lock, beyond what the DAC can take back."""
    bench = Bench(dut, "library_loss_of_lock")
    plant = make_plant("tt", seed=27)
    session, result, _ = await bring_up(bench, plant, 8)
    session.check_result(result, OK, "ovesta_wait_lock before the jump")
    result, status = await session.read_status()
    bench.check(result == OK and status.locked, "locked before the jump", session.describe(status))

    plant.scale *= 1.2
    await bench.run(plant, 300)
    result, status = await session.read_status()
    session.check_result(result, OK, "ovesta_read_status after the jump")
    bench.check(not status.locked and status.calibrated, "status: locked cleared, still calibrated",
                session.describe(status))

    # The limit is honoured as a lower bound in reference cycles
    limit = 1001
    start_cycle = bench.cycle_count
    start = len(session.bus.log)
    result = await session.call("ovesta_wait_lock", ctypes.byref(session.device), limit)
    elapsed = bench.cycle_count - start_cycle
    reads = status_polls(session.bus.log[start:])
    session.check_result(result, TIMEOUT, f"ovesta_wait_lock({limit})")
    expected_polls = -(-limit // CYCLES_PER_READ)
    bench.check(len(reads) == expected_polls, "the wait polls ceil(limit / 2) times",
                f"{len(reads)} polls, expected {expected_polls}")
    bench.check(elapsed >= limit, "the wait spans at least its limit in reference cycles",
                f"{elapsed} cycles for a limit of {limit}")
    bench.check(not any(entry[2] & 1 for entry in reads), "no poll read locked")
    session.check_clean()


# ----------------------------------------------------------------------------
# Bad arguments
# ----------------------------------------------------------------------------

@cocotb.test()
async def library_bad_arguments(dut):
    bench = Bench(dut, "library_bad_arguments")
    plant = make_plant("tt", seed=30)
    session = Session(bench, plant)
    await bench.start(plant)
    device = ctypes.byref(session.device)
    status = ctypes.byref(session.status)

    # Calls on a device that was never initialised
    before = len(session.bus.log)
    for name, arguments in (("ovesta_set_ratio", (device, 8)), ("ovesta_start", (device,)),
                            ("ovesta_wait_lock", (device, 100)),
                            ("ovesta_read_status", (device, status)),
                            ("ovesta_set_locked_gear", (device, 8))):
        result = await session.call(name, *arguments)
        session.check_result(result, BAD_ARGUMENT, f"{name} before ovesta_init")

    # Null pointers and callbacks
    # A prototype called without arguments is a null function pointer
    read, write = session.bus.read, session.bus.write
    for label, arguments in (("null device", (None, read, write, None)),
                             ("null read callback", (device, READ_FN(), write, None)),
                             ("null write callback", (device, read, WRITE_FN(), None))):
        result = await session.call("ovesta_init", *arguments)
        session.check_result(result, BAD_ARGUMENT, f"ovesta_init with a {label}")
    bench.check(len(session.bus.log) == before, "no bus access from the calls above",
                f"{len(session.bus.log) - before} accesses")

    result = await session.init()
    session.check_result(result, OK, "ovesta_init")
    control_before, _ = await bench.read(plant, CONTROL)
    gear_before, _ = await bench.read(plant, GEAR)

    before = len(session.bus.log)
    cases = [("ovesta_set_ratio", (device, 5), "N = 5"),
             ("ovesta_set_ratio", (device, 9), "N = 9"),
             ("ovesta_set_ratio", (device, 0), "N = 0"),
             ("ovesta_set_locked_gear", (device, 1), "gear 1"),
             ("ovesta_set_locked_gear", (device, 9), "gear 9"),
             ("ovesta_set_locked_gear", (device, 0xFFFFFFFF), "gear 0xFFFFFFFF"),
             ("ovesta_wait_lock", (device, 0), "limit 0"),
             ("ovesta_read_status", (device, None), "null status"),
             ("ovesta_read_status", (None, status), "null device"),
             ("ovesta_set_ratio", (None, 8), "null device"),
             ("ovesta_start", (None,), "null device"),
             ("ovesta_wait_lock", (None, 100), "null device"),
             ("ovesta_set_locked_gear", (None, 8), "null device")]
    for name, arguments, label in cases:
        result = await session.call(name, *arguments)
        session.check_result(result, BAD_ARGUMENT, f"{name} with {label}")
    bench.check(len(session.bus.log) == before, "no bus access from a bad argument",
                f"{len(session.bus.log) - before} accesses")
    control, _ = await bench.read(plant, CONTROL)
    gear, _ = await bench.read(plant, GEAR)
    bench.check(control == control_before and gear == gear_before, "CONTROL and GEAR unchanged",
                f"CONTROL {control:#06x}, GEAR {gear:#06x}")
    session.check_clean()


@cocotb.test()
async def library_absent_block(dut):
    """A bus that reads back all zeros or all ones holds no block."""
    bench = Bench(dut, "library_absent_block")
    library = load_library()
    for pattern in (0x0000, 0xFFFF):
        accesses = []

        def on_read(context, address, value, pattern=pattern):
            accesses.append(address)
            value[0] = pattern
            return 0

        def on_write(context, address, value):
            accesses.append(address)
            return 0

        read, write = READ_FN(on_read), WRITE_FN(on_write)
        device = Device()
        result = library.ovesta_init(ctypes.byref(device), read, write, None)
        bench.check(result == BUS_ERROR, f"ovesta_init on a bus reading {pattern:#06x} returns BUS_ERROR",
                    f"returned {result_name(result)}")
        bench.check(accesses == [GEAR], "ovesta_init reads GEAR once", f"accesses {accesses}")
        result = library.ovesta_start(ctypes.byref(device))
        bench.check(result == BAD_ARGUMENT and accesses == [GEAR],
                    "a failed ovesta_init leaves the device unusable", f"returned {result_name(result)}")


# ----------------------------------------------------------------------------
# Bus errors
# ----------------------------------------------------------------------------

@cocotb.test()
async def library_bus_errors(dut):
    """Writes land 0x20 above their register, so CONTROL and GEAR writes hit
    the read-only STATUS and BAND, and reads land 0x80 above, which is
    unmapped. The block answers both with pslverr."""
    bench = Bench(dut, "library_bus_errors")
    plant = make_plant("tt", seed=31)
    session = Session(bench, plant)
    await bench.start(plant)
    device = ctypes.byref(session.device)
    result = await session.init()
    session.check_result(result, OK, "ovesta_init")
    control_before, _ = await bench.read(plant, CONTROL)
    gear_before, _ = await bench.read(plant, GEAR)

    session.bus.write_offset = 0x20
    for name, arguments in (("ovesta_set_ratio", (device, 7)), ("ovesta_start", (device,)),
                            ("ovesta_set_locked_gear", (device, 6))):
        start = len(session.bus.log)
        result = await session.call(name, *arguments)
        session.check_result(result, BUS_ERROR, f"{name} with a misplaced write")
        writes = [entry for entry in session.bus.log[start:] if entry[0] == "write"]
        bench.check(len(writes) == 1 and writes[0][3] == 1 and writes[0][1] in (STATUS, BAND),
                    f"{name}: one write, to a read-only register, answered pslverr",
                    f"writes {[(hex(w[1]), w[3]) for w in writes]}")
    session.bus.write_offset = 0
    control, _ = await bench.read(plant, CONTROL)
    gear, _ = await bench.read(plant, GEAR)
    bench.check(control == control_before and gear == gear_before,
                "CONTROL and GEAR unchanged by the rejected writes",
                f"CONTROL {control:#06x}, GEAR {gear:#06x}")

    session.bus.read_offset = 0x80
    start = len(session.bus.log)
    result = await session.call("ovesta_wait_lock", device, 1000)
    session.check_result(result, BUS_ERROR, "ovesta_wait_lock with unmapped reads")
    reads = session.bus.log[start:]
    bench.check(len(reads) == 1 and reads[0][3] == 1, "the wait stops at the first pslverr",
                f"{len(reads)} reads")
    result, _ = await session.read_status()
    session.check_result(result, BUS_ERROR, "ovesta_read_status with unmapped reads")
    result = await session.call("ovesta_set_ratio", device, 6)
    session.check_result(result, BUS_ERROR, "ovesta_set_ratio with unmapped reads")
    bench.check(not any(entry[0] == "write" for entry in session.bus.log[start:]),
                "no write follows a failed read")
    session.bus.read_offset = 0

    result = await session.init()
    session.check_result(result, OK, "ovesta_init again after the errors")
    session.check_clean()


# ----------------------------------------------------------------------------
# Wait after a ratio write
# ----------------------------------------------------------------------------

async def wait_after_ratio(bench, session, ratio, expected):
    """ovesta_set_ratio() and then ovesta_wait_lock(), whose first STATUS read
    follows the ratio write back to back."""
    plant = session.plant
    device = ctypes.byref(session.device)
    start = len(session.bus.log)
    started = len(bench.trace)
    result = await session.call("ovesta_set_ratio", device, ratio)
    session.check_result(result, OK, f"ovesta_set_ratio({ratio})")
    result = await session.call("ovesta_wait_lock", device, LOCK_LIMIT)
    session.check_result(result, expected, f"ovesta_wait_lock after the ratio write")

    log = session.bus.log[start:]
    writes = [entry for entry in log if entry[0] == "write"]
    polls = status_polls(log)
    gap = polls[0][4] - writes[-1][4] if writes and polls else None
    bench.check(gap == 2, "the first STATUS read follows the ratio write back to back",
                f"{gap} cycles apart")
    bench.check(polls and polls[0][2] & 0x7 == 0, "the first poll shows no lock, done or failure",
                f"STATUS {polls[0][2]:#06x}" if polls else "no poll")

    # The poll that ended the wait against the block's own record
    trace = bench.trace[started:]
    target = ratio - 6
    if expected == OK:
        relock = next((j for j, sample in enumerate(trace)
                       if sample["locked"] == 1 and sample["ratio"] == target), None)
        ended = polls[-1][4] - started if polls else None
        bench.check(relock is not None and ended is not None and ended > relock,
                    f"the wait ends on the lock at N = {ratio}",
                    f"last poll {ended} cycles after the call, lock at N = {ratio} after {relock}")
        result, status = await session.read_status()
        ranges, bands = expected_calibration(plant, ratio)
        bench.check(result == OK and status.calibrated and status.locked
                    and status.range in ranges and status.band in bands.get(status.range, []),
                    f"status at N = {ratio}: calibrated and locked, range and band as the table gives",
                    f"{session.describe(status)}, table {ranges} {bands}")


@cocotb.test()
async def library_wait_after_ratio_write(dut):
    bench = Bench(dut, "library_wait_after_ratio_write")
    plant = make_plant("tt", seed=29)
    session, result, _ = await bring_up(bench, plant, 8)
    session.check_result(result, OK, "ovesta_wait_lock at N = 8")
    await wait_after_ratio(bench, session, 6, OK)
    session.check_clean()


@cocotb.test()
async def library_wait_after_failure_and_ratio_write(dut):
    """A ring at 0.4 of the table fails calibration. Back at full speed, a
    ratio write must start a calibration that the wait sees through."""
    bench = Bench(dut, "library_wait_after_failure_and_ratio_write")
    plant = make_plant("tt", seed=32, scale=0.4)
    session, result, _ = await bring_up(bench, plant, 8)
    session.check_result(result, CALIBRATION_FAILED, "ovesta_wait_lock at N = 8")
    plant.scale = 1.0
    await wait_after_ratio(bench, session, 7, OK)
    session.check_clean()

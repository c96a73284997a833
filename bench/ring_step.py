#!/usr/bin/env python3
# ============================================================================
# ring_step.py    Ring frequency against the simulation time step
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import loop  # noqa: E402
from model.lock_report import LOOP_COLUMNS  # noqa: E402
from model.waveform import MeasurementError, frequency, read_wrdata, rising_edges  # noqa: E402

# the loop bench's step before it was cut to 10 ps
FORMER_STEP = 20e-12

DETECTOR_STEPS = [(20e-12, 7), (10e-12, 3.5), (5e-12, 1.75), (20e-12, 1), (10e-12, 7)]
FLOOR_STEPS    = [(20e-12, 7), (10e-12, 3.5)]
FLOOR_STOP     = 120e-9
FLOOR_SETTLE   = 40e-9
FLOOR_DELAY    = 2e-9


def label(step, trtol):
    return f"{step * 1e12:g}ps_trtol{trtol:g}".replace(".", "p")


def mean_step(path):
    data = np.loadtxt(path, ndmin=2)
    return float(np.mean(np.diff(data[:, 0])))


def main():
    place = loop.corner()
    loop.spice.write_spiceinit(place["dir"])
    former = loop.Mode("former", step=FORMER_STEP)
    _, setting, band, lock_code, tail = loop.preset(place, former)
    code = int(round(lock_code))

    # ring with the PFD resetting every cycle, as in the preset
    for step, trtol in DETECTOR_STEPS:
        name = label(step, trtol)
        deck = loop.ring_deck(place, setting, band, code, tail, detectors=True, step=step, trtol=trtol,
                              stop=loop.PRESET_STOP)
        hz, _ = loop.ring_frequency(place, f"detectors_{name}", deck, settle=loop.PRESET_SETTLE)
        print(f"detectors_{name}_mhz = {hz / 1e6:.4f}")
        print(f"detectors_{name}_step_ps = {mean_step(os.path.join(place['dir'], 'ring.txt')) * 1e12:.2f}")

    # whole loop deck with the pump idle and the DAC frozen
    for step, trtol in FLOOR_STEPS:
        name = label(step, trtol)
        mode = loop.Mode(f"floor_{name}", step=step, trtol=trtol, closed=False)
        deck = loop.loop_deck(place, setting, band, code, tail, FLOOR_DELAY, FLOOR_STOP, None, mode)
        loop.ngspice(deck, f"floor_{name}", place["dir"])
        path = os.path.join(place["dir"], "loop.txt")
        columns = read_wrdata(path, LOOP_COLUMNS)
        edges = rising_edges(columns["time"], columns["clk"], place["vdd"] / 2)
        print(f"floor_{name}_mhz = {frequency(edges[edges > FLOOR_SETTLE]) / 1e6:.4f}")
        print(f"floor_{name}_step_ps = {mean_step(path) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, MeasurementError, loop.measure.MeasureError, loop.rtl.LatencyError,
            OSError) as error:
        print(f"ring_step: {error}", file=sys.stderr)
        sys.exit(1)

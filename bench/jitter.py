#!/usr/bin/env python3
# ============================================================================
# jitter.py    Jitter estimate at one corner
# ============================================================================

import importlib
import json
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.jitter import JitterError, estimate  # noqa: E402

# Typical corner at range 2, band 23 and code 464 (1001 MHz). The ring, tail
# and DAC figures come from the ring on its own bias and DAC at codes 400 and
# 528. The pump and detector figures are from the block benches and the first
# closed loop, before the range was added, and only the loop model reads them.
# The model bench passes its own measured set.
PARAMS = {
    "f_ref_hz":         125e6,
    "ratio":            8,
    "f_out_hz":         1000e6,
    "alpha":            0.71,
    "tail_a":           588e-6,
    "kvco_hz_per_a":    1.21e12,
    "icp_up_a":         138.5e-6,
    "icp_dn_a":         138.0e-6,
    "beta_up":          0.23,
    "beta_dn":          0.23,
    "dac_lsb_a":        0.1584e-6,
    "dac_lsb_hz":       191e3,
    "gear_k":           8,
    "latency_cycles":   2,
    "sampler_offset_s": -0.25e-12,
    "reset_delay_s":    136e-12,
}

STAND_IN_BANDWIDTH = 6e6


def stand_in_transfers(params, bandwidth):
    """First-order loop of the given -3 dB bandwidth, standing in for the
    loop model's transfers to the output timing."""
    def transfers(frequency):
        ratio_squared = (frequency / bandwidth) ** 2
        low = 1 / (1 + ratio_squared)
        high = ratio_squared / (1 + ratio_squared)
        ring = params["kvco_hz_per_a"] / (2 * np.pi * frequency * params["f_out_hz"])
        return {"vco": high, "tail": ring ** 2 * high, "detector": low, "reference": low}
    return transfers


def corner():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise JitterError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def loop_transfers(params):
    """The loop model's transfers and their maker at a given timing error
    when model/loop.py is present, else the stand-in, with a caption."""
    try:
        loop = importlib.import_module("model.loop")
    except ModuleNotFoundError as error:
        if error.name != "model.loop":
            raise
        return (stand_in_transfers(params, STAND_IN_BANDWIDTH), None,
                f"a first-order stand-in loop of {STAND_IN_BANDWIDTH * 1e-6:.0f} MHz")
    return (loop.noise_transfers(params), lambda sigma: loop.noise_transfers(params, sigma),
            "the loop model's transfers at the bang-bang gain of the estimated jitter")


def main():
    place = corner()
    started = time.time()
    table = os.path.join(place["SIGNOFF_DIR"], "jitter_table.csv")
    transfers, transfers_at, caption = loop_transfers(PARAMS)
    result = estimate(PARAMS, place["SIGNOFF_DIR"], place["SIGNOFF_HEADER"], place["SIGNOFF_NETLIST"],
                      float(place["SIGNOFF_VDD"]), transfers, report=table, transfers_at=transfers_at)
    with open(os.path.join(place["SIGNOFF_DIR"], "jitter.json")) as handle:
        details = json.load(handle)["figures"]

    print(f"jitter: estimate from simulated sensitivities and device noise on {caption}; "
          "the reference is taken as noiseless", file=sys.stderr)
    for name, value in result["sources"].items():
        print(f"jitter_{name}_ps = {value:.3f}")
    for name, value in details.items():
        print(f"{name} = {value:.4g}")
    print(f"jitter_ps = {result['total_ps']:.3f}")
    print(f"bench_seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ============================================================================
# current_dac_post.py    Device count and run time of the DAC bench
# ============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.netlist import device_count  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
        print(f"devices = {device_count(netlist.read(), 'current_dac')}")

    # ngspice prints its analysis time last, so the last match is the total
    with open(os.path.join(folder, "run.log")) as log:
        times = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read())
    if not times:
        sys.exit("run.log holds no analysis time")
    print(f"run_seconds = {float(times[-1]):.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# model.py    Block measurements and the loop model at one corner
# ============================================================================

import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import edges, jitter, loop, measure, rtl  # noqa: E402

JITTER_CORNER = "tt"


def print_parameters(params, preset):
    rows = [
        ("preset_range",         preset["range"],                      "{:d}"),
        ("preset_band",          preset["band"],                       "{:d}"),
        ("lock_code",            preset["lock_code"],                  "{:.2f}"),
        ("ring_runs",            preset["ring_runs"],                  "{:d}"),
        ("tail_v",               preset["tail_v"],                     "{:.4f}"),
        ("tail_ua",              params["tail_a"] * 1e6,               "{:.2f}"),
        ("alpha",                params["alpha"],                      "{:.4f}"),
        ("kvco_mhz_per_ua",      params["kvco_hz_per_a"] * 1e-12,      "{:.4f}"),
        ("icp_up_ua",            params["icp_up_a"] * 1e6,             "{:.2f}"),
        ("icp_dn_ua",            params["icp_dn_a"] * 1e6,             "{:.2f}"),
        ("beta_up",              params["beta_up"],                    "{:.4f}"),
        ("beta_dn",              params["beta_dn"],                    "{:.4f}"),
        ("beta_up_near",         params["beta_up_near"],               "{:.4f}"),
        ("beta_dn_near",         params["beta_dn_near"],               "{:.4f}"),
        ("excess_up_ps",         params["excess_up_s"] * 1e12,         "{:.2f}"),
        ("excess_dn_ps",         params["excess_dn_s"] * 1e12,         "{:.2f}"),
        ("charge_zero_ps",       preset["charge_zero_s"] * 1e12,       "{:.2f}"),
        ("dac_lsb_ua",           params["dac_lsb_a"] * 1e6,            "{:.4f}"),
        ("dac_lsb_khz",          params["dac_lsb_hz"] * 1e-3,          "{:.2f}"),
        ("gear_k",               params["gear_k"],                     "{:d}"),
        ("latency_cycles",       params["latency_cycles"],             "{:d}"),
        ("sampler_offset_ps",    params["sampler_offset_s"] * 1e12,    "{:.2f}"),
        ("reset_delay_ps",       params["reset_delay_s"] * 1e12,       "{:.1f}"),
    ]
    for name, value, form in rows:
        print(f"{name} = {form.format(value)}")
    for row in preset["charges"]:
        print(f"net charge at {row['pin_lag'] * 1e12:+.2f} ps: {row['charge'] * 1e15:.3f} fC, "
              f"up {row['up_width'] * 1e12:.2f} ps, dn {row['dn_width'] * 1e12:.2f} ps")


def print_lock(scan):
    """Lock time of each start and of each group, worst over the lock code's
    offsets, with the offset that sets each group's figure."""
    for offset, cases in scan.items():
        line = ", ".join(f"{name} {'none' if value is None else f'{value * 1e6:.3f}'}"
                         for name, value in cases.items())
        print(f"lock at {offset:+.1f} LSB (us): {line}")

    starts = next(iter(scan.values())).keys()
    for name in starts:
        times = [cases[name] for cases in scan.values()]
        if all(value is not None for value in times):
            print(f"lock_{name}_us = {max(times) * 1e6:.3f}")

    for group, figure in (("preset", "lock"), ("calibration", "lock_calibration")):
        worst = loop.worst_lock(scan, group)
        if worst is None:
            unlocked = sorted({f"{name} at {offset:+.1f} LSB" for offset, cases in scan.items()
                               for name, value in cases.items()
                               if name.startswith(group + "_") and value is None})
            print(f"model: no lock within {loop.LOCK_RUN_CYCLES} cycles from {', '.join(unlocked)}, "
                  f"so {figure}_us is not printed", file=sys.stderr)
            continue
        seconds, offset, name = worst
        print(f"{figure}_us = {seconds * 1e6:.3f}")
        print(f"{figure}_offset_lsb = {offset:+.1f}")
        print(f"{figure}_us is set by {name} with the lock code {offset:+.1f} LSB from the measured one")


def jitter_estimate(place, params, preset, lag):
    """Jitter at the bang-bang gain of its own total, at the preset, with the
    edges of the buffers, divider and detectors."""
    code = int(round(preset["lock_code"]))
    edge_run = edges.EdgeRun(params, place["dir"], place["header"], place["netlist"], place["vdd"],
                             preset["band"], code, preset["range"], preset["tail_v"], lag)
    estimate = jitter.estimate(params, place["dir"], place["header"], place["netlist"], place["vdd"],
                               loop.noise_transfers(params),
                               band=preset["band"], code=code, range_code=preset["range"],
                               report=os.path.join(place["dir"], "jitter_table.csv"),
                               transfers_at=lambda sigma: loop.noise_transfers(params, sigma),
                               edges=edge_run)
    for name, value in edge_run.figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
    return estimate


def cpu_seconds():
    """User and system time of the bench and its finished simulator runs."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    started = time.time()
    place = measure.corner_from_environment()

    latency = rtl.integral_latency(place["dir"])
    params, preset = measure.loop_parameters(place, latency)

    # sampler threshold from the PFD's zero, on the detector bench's deck
    gap, detector = measure.detector_gap(place)
    params["sampler_offset_s"] = gap
    measured = time.time()
    measured_cpu = cpu_seconds()
    print_parameters(params, preset)
    print(f"detector_offset_ps = {detector['offset_signed_ps']:.2f}")
    print(f"detector_pfd_zero_ps = {detector['pfd_zero_ps']:.2f}")

    # linearised loop at the noiseless limit cycle
    sigma = loop.noiseless_sigma_s(params)
    print("phase margin and bandwidth at the noiseless bang-bang gain")
    print(f"noiseless_sigma_ps = {sigma * 1e12:.3f}")
    print(f"noiseless_bang_bang_gain_per_ps = {loop.bang_bang_gain(sigma) * 1e-12:.4f}")
    print(f"pm_deg = {loop.phase_margin_deg(params, sigma):.2f}")
    print(f"bandwidth_mhz = {loop.bandwidth_hz(params, sigma) / 1e6:.3f}")

    # lock through the gear schedule
    residual = loop.calibration_residual_lsb(params)
    print(f"calibration_residual_lsb = {residual:.1f}")
    print(f"calibration_residual_pct = {100 * residual * params['dac_lsb_hz'] / params['f_out_hz']:.3f}")
    scan = loop.lock_scan(params, lock_code=preset["lock_code"])
    print_lock(scan)
    print(f"model_cpu_seconds = {cpu_seconds() - measured_cpu:.0f}")

    # random jitter at tt alone, where its rows are read
    if place["name"] == JITTER_CORNER:
        started_jitter = time.time()
        jitter_cpu = cpu_seconds()
        estimate = jitter_estimate(place, params, preset, detector["source_offset_ps"] * 1e-12)
        print(f"jitter_ps = {estimate['total_ps']:.3f}")
        for name, value in estimate["sources"].items():
            print(f"jitter_{name}_ps = {value:.3f}")
        print(f"jitter_seconds = {time.time() - started_jitter:.0f}")
        print(f"jitter_cpu_seconds = {cpu_seconds() - jitter_cpu:.0f}")
    else:
        print(f"jitter estimate left out at {place['name']}, as it is made at {JITTER_CORNER} alone")

    print(f"measure_seconds = {measured - started:.0f}")
    print(f"measure_cpu_seconds = {measured_cpu:.0f}")
    print(f"bench_seconds = {time.time() - started:.0f}")
    print(f"bench_cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, loop.ModelError, rtl.LatencyError, jitter.JitterError, edges.EdgeError,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

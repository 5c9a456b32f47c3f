"""Figures of a bench run, from the waveforms that its deck wrote into the run folder.

Usage: post.py BENCH [RUN_FOLDER]   (the folder defaults to $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from medring.eye import bit_errors, measure_eye  # noqa: E402
from medring.stress import (Device, device_nets, driven_time, edge_onsets,  # noqa: E402
                            junction_min, masked_share_limit, masked_time, pad_margin,
                            settled_mask, worst_stress)
from medring.wake import first_data_edge, wake_time  # noqa: E402
from medring.waveform import MeasurementError, read_columns, read_record, read_table  # noqa: E402

# OUTPUT-STAGE DEVICES
# Nets as the burst deck names its columns in wave.dat. A device whose nets
# are not all written there is refused, never skipped.
OUTPUT_STAGE = (
    Device("M1", gate="gp", source="vddh", drain="yp"),
    Device("M2", gate="pc", source="yp", drain="pad"),
    Device("M3", gate="nc", source="xn", drain="pad"),
    Device("M4", gate="gn", source="vl", drain="xn"),
    Device("MKP", gate="gp", source="dvdd", drain="yp"),
    Device("MKN", gate="gn", source="dvdd", drain="xn"),
)


def print_figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def prbs(folder):
    meta = read_record(folder / "meta.txt", ["t_stop", "ui", "t_start", "n_ui"])
    table = read_table(folder / "wave.dat", ["vj", "din"], t_stop=meta["t_stop"])
    ui = meta["ui"]
    eye = measure_eye(table["time"], table["vj"], meta["t_start"], int(meta["n_ui"]), ui)
    errors, lag = bit_errors(eye, table["time"], table["din"], ui)
    print_figure("swing_vpp", eye.swing)
    print_figure("eye_width_ui", eye.width_ui)
    print_figure("eye_height_v", eye.height)
    print_figure("crossing_v", eye.crossing_level)
    print_figure("prbs_bit_errors", errors)
    print_figure("latency_ui", lag)


def burst(folder, devices=OUTPUT_STAGE):
    meta = read_record(folder / "meta.txt", ["t_stop", "ui", "n_bits", "stress_from", "vdd"])
    wave = folder / "wave.dat"
    nets = device_nets(devices, read_columns(wave))
    columns = sorted(set(nets) | {"en", "ready", "drv_en", "vl", "pad", "vj", "din", "vddh"})
    table = read_table(wave, columns, t_stop=meta["t_stop"])
    time, ui, vdd = table["time"], meta["ui"], meta["vdd"]

    failures = []
    try:
        wake = wake_time(table, vdd)
        print_figure("wake_ns", wake.ns)
        print_figure("ready_ns", (wake.ready_time - wake.en_time) * 1e9)
        print_figure("vl_final_v", wake.vl_final)
    except MeasurementError as error:
        failures.append(f"wake: {error}")

    data_time = first_data_edge(table, vdd)
    n_bits = int(meta["n_bits"])
    eye = measure_eye(time, table["vj"], data_time, n_bits, ui)
    errors, lag = bit_errors(eye, time, table["din"], ui)
    print_figure("bit_errors", errors)
    print_figure("latency_ui", lag)
    print_figure("burst_swing_vpp", eye.swing)
    print_figure("burst_eye_width_ui", eye.width_ui)

    # STRESS
    # Pad levels from an even grid, because the simulator's samples crowd at the edges
    grid = data_time + np.arange(n_bits * 40) * (ui / 40)
    low, high = (float(value) for value in np.percentile(np.interp(grid, time, table["pad"]), [1, 99]))
    enabled = table["drv_en"] > vdd / 2
    onsets = edge_onsets(time, table["pad"], low, high, ui, enabled)
    begin = meta["stress_from"]
    peak = worst_stress(table, devices, time >= begin)
    print_figure("stress_peak_v", peak.value)
    print(f"stress peak at {peak.device} {peak.pair} {peak.time * 1e9:.3f} ns")

    # The settled figure is refused when the edge windows cover more of the
    # driven time than PRBS7 edges can (12.6% at 2.5 Gb/s), because spurious
    # onsets would then hide stress.
    driven = driven_time(time, enabled, begin)
    if driven <= 0:
        raise MeasurementError("DRV_EN is never high after stress_from")
    share, limit = masked_time(onsets, begin, time[-1]) / driven, masked_share_limit(ui)
    print_figure("stress_masked_pct", 100 * share)
    if share > limit:
        failures.append(f"stress_settled: edge windows cover {100 * share:.3g}% of the driven time, "
                        f"more than the {100 * limit:.3g}% that PRBS7 data can")
    else:
        settled = worst_stress(table, devices, settled_mask(time, onsets, begin))
        print_figure("stress_settled_v", settled.value)
        print(f"stress settled worst at {settled.device} {settled.pair} {settled.time * 1e9:.3f} ns")
    print_figure("pad_margin_v", pad_margin(table, begin))
    print_figure("junction_min_v", junction_min(table, begin))
    print_figure("edges", len(onsets))

    for failure in failures:
        print(f"measurement failed, {failure}")


BENCHES = {"prbs": prbs, "burst": burst}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"measurement failed, no run folder {folder}", file=sys.stderr)
        return 1
    try:
        BENCHES[argv[1]](folder)
    except MeasurementError as error:
        print(f"measurement failed, {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

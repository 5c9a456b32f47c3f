"""Figures of a bench run, from the waveforms that its deck wrote into the run folder.

Usage: post.py BENCH [RUN_FOLDER]   (the folder defaults to $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from medring.eye import count_bit_errors, crossings, measure_eye  # noqa: E402
from medring.stress import (EDGE_SHARE, Device, Junction, device_nets, driven_time,  # noqa: E402
                            edge_onsets, held_level_onset, junction_min, masked_share_limit,
                            masked_time, pad_margin, settled_mask, worst_forward, worst_junction,
                            worst_pad, worst_stress)
from medring.wake import first_crossing, first_data_edge, wake_time  # noqa: E402
from medring.waveform import MeasurementError, print_figure, read_columns, read_record, read_table  # noqa: E402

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


def prbs(folder):
    meta = read_record(folder / "meta.txt", ["t_stop", "ui", "t_start", "n_ui"])
    table = read_table(folder / "wave.dat", ["vj", "din"], t_stop=meta["t_stop"])
    ui = meta["ui"]
    eye = measure_eye(table["time"], table["vj"], table["din"], meta["t_start"], int(meta["n_ui"]), ui)
    print_figure("swing_vpp", eye.swing)
    print_figure("eye_width_ui", eye.width_ui)
    print_figure("eye_height_v", eye.height)
    print_figure("crossing_v", eye.crossing_level)
    print_figure("crossing_pct", 100 * (eye.crossing_level - eye.zero_level) / eye.swing)
    print_figure("prbs_bit_errors", eye.errors)
    print_figure("latency_ui", eye.lag)


def prbs_ffe(folder):
    """Bit errors of a PRBS7 run with the tap on, whose eye no row judges.

    The de-emphasis can put the crossing near a level (90% of the swing at
    ff_hot, code 15), where measure_eye refuses the width, so only the bits are
    counted here.
    """
    meta = read_record(folder / "meta.txt", ["t_stop", "ui", "t_start", "n_ui"])
    table = read_table(folder / "wave.dat", ["vj", "din"], t_stop=meta["t_stop"])
    errors, lag, swing = count_bit_errors(table["time"], table["vj"], table["din"], meta["t_start"],
                                          int(meta["n_ui"]), meta["ui"])
    print_figure("swing_vpp", swing)
    print_figure("prbs_bit_errors", errors)
    print_figure("latency_ui", lag)


def burst(folder, devices=OUTPUT_STAGE):
    meta, table = read_burst(folder, devices)
    time, ui, vdd = table["time"], meta["ui"], meta["vdd"]

    failures = []
    try:
        print_wake(table, vdd)
    except MeasurementError as error:
        failures.append(f"wake: {error}")

    data_time = first_data_edge(table, vdd)
    n_bits = int(meta["n_bits"])
    eye = measure_eye(time, table["vj"], table["din"], data_time, n_bits, ui)
    print_figure("bit_errors", eye.errors)
    print_figure("latency_ui", eye.lag)
    print_figure("burst_swing_vpp", eye.swing)
    print_figure("burst_eye_width_ui", eye.width_ui)

    # STRESS
    # Pad levels from an even grid, because the simulator's samples crowd at the edges
    grid = data_time + np.arange(n_bits * 40) * (ui / 40)
    low, high = (float(value) for value in np.percentile(np.interp(grid, time, table["pad"]), [1, 99]))
    enabled = table["drv_en"] > vdd / 2
    onsets = edge_onsets(time, table["pad"], low, high, ui, enabled)
    failure = run_stress(table, devices, onsets, enabled, meta["stress_from"], ui)
    if failure:
        failures.append(failure)

    for failure in failures:
        print(f"measurement failed, {failure}")
    return meta, table


def print_wake(table, vdd, prefix=""):
    wake = wake_time(table, vdd)
    print_figure(f"{prefix}wake_ns", wake.ns)
    print_figure(f"{prefix}ready_ns", (wake.ready_time - wake.en_time) * 1e9)
    print_figure(f"{prefix}vl_final_v", wake.vl_final)
    return wake


def run_stress(table, devices, onsets, enabled, begin, ui):
    """Peak and settled stress, masked share, pad range, junction and edge count from begin on.

    The settled figure is refused when the edge windows cover more of the
    driven time than PRBS7 edges can (12.6% at 2.5 Gb/s), because spurious
    onsets would then hide stress; the refusal is returned.
    """
    time = table["time"]
    peak = worst_stress(table, devices, time >= begin)
    print_figure("stress_peak_v", peak.value)
    print(f"stress peak at {peak.device} {peak.pair} {peak.time * 1e9:.3f} ns")
    driven = driven_time(time, enabled, begin)
    if driven <= 0:
        raise MeasurementError("DRV_EN is never high after stress_from")
    share, limit = masked_time(onsets, begin, time[-1]) / driven, masked_share_limit(ui)
    print_figure("stress_masked_pct", 100 * share)
    failure = None
    if share > limit:
        failure = (f"stress_settled: edge windows cover {100 * share:.3g}% of the driven time, "
                   f"more than the {100 * limit:.3g}% that PRBS7 data can")
    else:
        settled = worst_stress(table, devices, settled_mask(time, onsets, begin))
        print_figure("stress_settled_v", settled.value)
        print(f"stress settled worst at {settled.device} {settled.pair} {settled.time * 1e9:.3f} ns")
    print_figure("pad_margin_v", pad_margin(table, begin))
    print_figure("junction_min_v", junction_min(table, begin))
    print_figure("edges", len(onsets))
    return failure


# RECORDED BURST RUNS
# Benches built on the burst deck's waveform, run outside CI. Each adds its
# own figures to those of burst(), or replaces them where there is no PRBS7.
STATIC_SETTLE = 100e-9
STATIC_END = 20e-9


def read_burst(folder, devices):
    meta = read_record(folder / "meta.txt", ["t_stop", "ui", "n_bits", "stress_from", "vdd"])
    wave = folder / "wave.dat"
    nets = device_nets(devices, read_columns(wave))
    columns = sorted(set(nets) | {"en", "ready", "drv_en", "vl", "pad", "vj", "din", "vddh"})
    return meta, read_table(wave, columns, t_stop=meta["t_stop"])


def window(table, begin, end):
    keep = (table["time"] >= begin) & (table["time"] <= end)
    if not keep.any():
        raise MeasurementError(f"no sample between {begin:.4g} and {end:.4g} s")
    return {name: column[keep] for name, column in table.items()}


def mean_over(table, name):
    time = table["time"]
    return float(np.trapezoid(table[name], time) / (time[-1] - time[0]))


def burst_onsets(table, meta, data_time):
    """Edge onsets of the pad, with its levels taken from n_bits of data as burst() takes them."""
    time, ui, vdd = table["time"], meta["ui"], meta["vdd"]
    grid = data_time + np.arange(int(meta["n_bits"]) * 40) * (ui / 40)
    low, high = (float(value) for value in np.percentile(np.interp(grid, time, table["pad"]), [1, 99]))
    return edge_onsets(time, table["pad"], low, high, ui, table["drv_en"] > vdd / 2)


def print_window(label, table, devices, onsets, begin, end):
    """Peak and settled stress, pad range and junction between begin and end."""
    part = window(table, begin, end)
    peak = worst_stress(part, devices, part["time"] >= begin)
    settled = worst_stress(part, devices, settled_mask(part["time"], onsets, begin))
    print_figure(f"{label}_stress_peak_v", peak.value)
    print(f"{label} stress peak at {peak.device} {peak.pair} {peak.time * 1e9:.3f} ns")
    print_figure(f"{label}_stress_settled_v", settled.value)
    print(f"{label} stress settled worst at {settled.device} {settled.pair} {settled.time * 1e9:.3f} ns")
    print_figure(f"{label}_pad_margin_v", pad_margin(part, begin))
    print_figure(f"{label}_junction_min_v", junction_min(part, begin))


def burst_at_ready(folder, devices=OUTPUT_STAGE):
    """burst() with data from the clock edge that raises READY.

    burst() refuses its wake figure here, since VL has no data-free 20 ns
    before the first data edge. VL at READY against its mean over the burst
    is given in its place.
    """
    meta, table = burst(folder, devices)
    time, vdd = table["time"], meta["vdd"]
    en_time = first_crossing(time, table["en"], vdd / 2, time[0], 1)
    ready_time = first_crossing(time, table["ready"], vdd / 2, en_time, 1)
    print_figure("ready_ns", (ready_time - en_time) * 1e9)

    edges, _ = crossings(time, table["din"], vdd / 2, en_time, time[-1])
    data_time = first_data_edge(table, vdd)
    if edges.size == 0 or edges[0] < data_time:
        print("measurement failed, data moves before READY, so burst() leaves its first bits out")
    print_figure("data_after_ready_ns", (data_time - ready_time) * 1e9)
    burst_vl = mean_over(window(table, data_time, data_time + meta["n_bits"] * meta["ui"]), "vl")
    print_figure("vl_at_ready_error_mv", (np.interp(ready_time, time, table["vl"]) - burst_vl) * 1e3)


def burst_second(folder, devices=OUTPUT_STAGE):
    """burst() over the whole run, then the wake-up and bit errors of the burst after the second EN."""
    meta, table = burst(folder, devices)
    time, vdd, ui = table["time"], meta["vdd"], meta["ui"]
    en_time = first_crossing(time, table["en"], vdd / 2, time[0], 1)
    en_low = first_crossing(time, table["en"], vdd / 2, en_time, -1)
    second = window(table, en_low, time[-1])

    failures = []
    try:
        wake = print_wake(second, vdd, "second_")
        print_figure("en_low_ns", (wake.en_time - en_low) * 1e9)
        vl_at_en = np.interp(wake.en_time, second["time"], second["vl"])
        print_figure("second_vl_at_en_error_mv", (vl_at_en - wake.vl_final) * 1e3)
    except MeasurementError as error:
        failures.append(f"second wake: {error}")

    data_time = first_data_edge(second, vdd)
    eye = measure_eye(second["time"], second["vj"], second["din"], data_time, int(meta["n_bits"]), ui)
    print_figure("second_bit_errors", eye.errors)
    print_figure("second_latency_ui", eye.lag)
    print_figure("second_swing_vpp", eye.swing)
    print_figure("second_eye_width_ui", eye.width_ui)

    for failure in failures:
        print(f"measurement failed, {failure}")


def burst_wake(folder, devices=OUTPUT_STAGE):
    """burst(), then stress, pad and junction from EN rising to the first data edge."""
    meta, table = burst(folder, devices)
    time, vdd = table["time"], meta["vdd"]
    en_time = first_crossing(time, table["en"], vdd / 2, time[0], 1)
    data_time = first_data_edge(table, vdd)
    print_window("wake", table, devices, burst_onsets(table, meta, data_time), en_time, data_time)


def static(folder, devices=OUTPUT_STAGE):
    """Stress over a run of static one and static zero, and the drift of YP and XN in each.

    The whole-run figures follow burst(). A phase runs from its DIN edge to
    the next DIN edge, or to EN falling. Drift is taken from STATIC_SETTLE
    after the phase starts to its end, and the end levels are the means over
    its last STATIC_END.
    """
    meta, table = read_burst(folder, devices)
    time, vdd, ui = table["time"], meta["vdd"], meta["ui"]
    en_time = first_crossing(time, table["en"], vdd / 2, time[0], 1)
    one_time = first_crossing(time, table["din"], vdd / 2, en_time, 1)
    zero_time = first_crossing(time, table["din"], vdd / 2, one_time, -1)
    en_low = first_crossing(time, table["en"], vdd / 2, zero_time, -1)
    phases = (("one", one_time, zero_time), ("zero", zero_time, en_low))
    for label, begin, end in phases:
        if end - begin < 2 * STATIC_SETTLE:
            raise MeasurementError(f"the static {label} lasts {(end - begin) * 1e9:.4g} ns")

    high = mean_over(window(table, zero_time - STATIC_END, zero_time), "pad")
    low = mean_over(window(table, en_low - STATIC_END, en_low), "pad")
    enabled = table["drv_en"] > vdd / 2
    onsets = edge_onsets(time, table["pad"], low, high, ui, enabled)

    # WHOLE RUN
    failure = run_stress(table, devices, onsets, enabled, meta["stress_from"], ui)
    if failure:
        raise MeasurementError(failure)

    # EACH STATIC PHASE
    for label, begin, end in phases:
        print_figure(f"{label}_us", (end - begin) * 1e6)
        print_window(label, table, devices, onsets, begin, end)
        part = window(table, begin, end)
        mask = settled_mask(part["time"], onsets, begin)
        for device in devices:
            print_figure(f"{label}_stress_{device.name.lower()}_v", worst_stress(part, [device], mask).value)
        tail = window(table, end - STATIC_END, end)
        quiet = window(table, begin + STATIC_SETTLE, end)
        for net in ("yp", "xn"):
            print_figure(f"{label}_{net}_v", mean_over(tail, net))
            print_figure(f"{label}_{net}_drift_mv", (mean_over(tail, net) - quiet[net][0]) * 1e3)
            print_figure(f"{label}_{net}_span_mv", float(np.ptp(quiet[net])) * 1e3)
        print_figure(f"{label}_pad_v", mean_over(tail, "pad"))
        print_figure(f"{label}_junction_v", mean_over(tail, "vj"))
        end_stress = worst_stress(tail, devices, tail["time"] >= tail["time"][0])
        print_figure(f"{label}_stress_end_v", end_stress.value)
        print(f"{label} stress at its end worst at {end_stress.device} {end_stress.pair}")


# SINGLE-EDGE BENCH
# Columns as benches/edge_wave.inc names them. The output stack, keepers and
# tap legs give stress_peak_v and stress_settled_v, the hold, replica and clamp
# devices of PC and NC give pulse_stress_v, and the pre-driver gives its own
# pair of figures.
TAP_LEGS = (
    Device("MPS", gate="tp", source="tap_pn", drain="yp"),
    Device("MPO", gate="tap_vbnh", source="dvdd", drain="tap_pn"),
    Device("MNS", gate="tnb", source="tap_nn", drain="xn"),
    Device("MNO", gate="tap_vbpt", source="dvdd", drain="tap_nn"),
    Device("MTS", gate="tn", source="tap_tw", drain="vl"),
    Device("MTO", gate="tap_vbnt", source="vss", drain="tap_tw"),
)

CARRY_DEVICES = (
    Device("MH", gate="vss", source="dvdd", drain="pc"),
    Device("MD", gate="pc", source="dvdd", drain="pc"),
    Device("MCU", gate="ph_vb", source="pc", drain="dvdd"),
    Device("MHN", gate="vddh", source="dvdd", drain="nc"),
    Device("MDN", gate="nc", source="dvdd", drain="nc"),
    Device("MCD", gate="pl_vbn", source="nc", drain="dvdd"),
)

# Drains in wells of another potential: M2's on the pad in its n-well on YP,
# M3's in its p-well on XN, the p-drains on XN in n-wells at DVDD (MKN, MNS)
# and the n-drains on YP in p-wells at DVDD (MKP, MPS).
WELLS = (
    Junction("M2 drain", anode="pad", cathode="yp"),
    Junction("M3 drain", anode="xn", cathode="pad"),
    Junction("MKN and MNS drains", anode="xn", cathode="dvdd"),
    Junction("MKP and MPS drains", anode="dvdd", cathode="yp"),
)


def level_shifter(name, h, hb, yb, y):
    """Latch, output inverters and hold of a high-domain lvlshift."""
    return (
        Device(f"{name}.MPL1", gate=hb, source="vddh", drain=h),
        Device(f"{name}.MNL1", gate=hb, source="dvdd", drain=h),
        Device(f"{name}.MPL2", gate=h, source="vddh", drain=hb),
        Device(f"{name}.MNL2", gate=h, source="dvdd", drain=hb),
        Device(f"{name}.MPO1", gate=h, source="vddh", drain=yb),
        Device(f"{name}.MNO1", gate=h, source="dvdd", drain=yb),
        Device(f"{name}.MPO2", gate=yb, source="vddh", drain=y),
        Device(f"{name}.MNO2", gate=yb, source="dvdd", drain=y),
        Device(f"{name}.MNH", gate="pdh", source="dvdd", drain=h),
    )


# Every device of the high domain (a terminal on VDDH or on a net between DVDD
# and VDDH), those on K, J, PC and NC that the other figures leave out, the last
# stages of the low-side gate and tap drivers, and the clamp bias. The input
# inverters of the shifters and of pdshift stay within DVDD and are left out.
PREDRIVER = (
    # pdshift
    Device("xpds.MN2L", gate="dvdd", source="pds_al", drain="pds_bl"),
    Device("xpds.MP2L", gate="dvdd", source="pds_cl", drain="pds_bl"),
    Device("xpds.MP1L", gate="pds_cr", source="vddh", drain="pds_cl"),
    Device("xpds.MN2R", gate="dvdd", source="pds_ar", drain="pds_br"),
    Device("xpds.MP2R", gate="dvdd", source="pds_cr", drain="pds_br"),
    Device("xpds.MP1R", gate="pds_cl", source="vddh", drain="pds_cr"),
    Device("xpds.MPO1", gate="pds_cr", source="vddh", drain="pds_pdhb"),
    Device("xpds.MNO1", gate="pds_cr", source="dvdd", drain="pds_pdhb"),
    Device("xpds.MPO2", gate="pds_pdhb", source="vddh", drain="pdh"),
    Device("xpds.MNO2", gate="pds_pdhb", source="dvdd", drain="pdh"),
    # high-domain level shifters
    *level_shifter("xlsp", "lsp_h", "lsp_hb", "uhb", "uh"),
    *level_shifter("xlst", "lst_h", "lst_hb", "tphb", "tph"),
    # gatedrv_hi and the last stage of gatedrv_lo
    Device("xgh.MP1", gate="uhb", source="vddh", drain="gh_mid"),
    Device("xgh.MN1", gate="uhb", source="dvdd", drain="gh_mid"),
    Device("xgh.MP2", gate="gh_mid", source="vddh", drain="gpb"),
    Device("xgh.MN2", gate="gh_mid", source="dvdd", drain="gpb"),
    Device("xgh.MP3", gate="gpb", source="vddh", drain="gp"),
    Device("xgh.MN3", gate="gpb", source="dvdd", drain="gp"),
    Device("xgl.MP3", gate="gnb", source="dvdd", drain="gn"),
    Device("xgl.MN3", gate="gnb", source="vss", drain="gn"),
    # tap drivers
    Device("xtdp.MP1", gate="tphb", source="vddh", drain="tdp_m1"),
    Device("xtdp.MN1", gate="tphb", source="dvdd", drain="tdp_m1"),
    Device("xtdp.MP2", gate="tdp_m1", source="vddh", drain="tdp_m2"),
    Device("xtdp.MN2", gate="tdp_m1", source="dvdd", drain="tdp_m2"),
    Device("xtdp.MP3", gate="tdp_m2", source="vddh", drain="tp"),
    Device("xtdp.MN3", gate="tdp_m2", source="dvdd", drain="tp"),
    Device("xtdp.MP4", gate="tp", source="vddh", drain="tpb"),
    Device("xtdp.MN4", gate="tp", source="dvdd", drain="tpb"),
    Device("xtdn.MP3", gate="tdn_m2", source="dvdd", drain="tn"),
    Device("xtdn.MN3", gate="tdn_m2", source="vss", drain="tn"),
    Device("xtdn.MP4", gate="tn", source="dvdd", drain="tnb"),
    Device("xtdn.MN4", gate="tn", source="vss", drain="tnb"),
    # kick inverters, followers and clamp bias
    Device("xph.MPK", gate="gpb", source="vddh", drain="ph_k"),
    Device("xph.MNK", gate="gpb", source="dvdd", drain="ph_k"),
    Device("xph.MVP", gate="yp", source="pc", drain="dvdd"),
    Device("xph.MB1", gate="ph_vb", source="ph_bs", drain="ph_vb"),
    Device("xph.MB2", gate="dvdd", source="vss", drain="ph_vb"),
    Device("xph.MBS", gate="pdd", source="dvdd", drain="ph_bs"),
    Device("xpl.MPJ", gate="gnb", source="dvdd", drain="pl_j"),
    Device("xpl.MNJ", gate="gnb", source="vss", drain="pl_j"),
    Device("xpl.MVN", gate="xn", source="nc", drain="dvdd"),
    Device("xpl.MB1N", gate="pl_vbn", source="dvdd", drain="pl_vbn"),
    Device("xpl.MB2N", gate="dvdd", source="vddh", drain="pl_vbn"),
    # tap mirror to VDDH
    Device("xtap.MCAS", gate="dvdd", source="tap_ip", drain="tap_ipc"),
    Device("xtap.MPD", gate="tap_ipc", source="vddh", drain="tap_ipc"),
    Device("xtap.MPM", gate="tap_ipc", source="vddh", drain="tap_vbnh"),
    Device("xtap.MND", gate="tap_vbnh", source="dvdd", drain="tap_vbnh"),
)

# The data that benches/edge_pattern.inc drives, one bit a UI from tdata on,
# after the bit that DIN holds when DRV_EN rises.
EDGE_PATTERN = "0 1111 0000 1 0 1 000"
FIRST_LEVEL_READ = 0.35e-9  # after tdata, ahead of the shortest latency to the pad
LEVEL_LEAD = 0.15e-9  # later levels are read this long before their edge is due at the pad


def single_edge_onsets(table, meta):
    """Onsets of the first edge after DRV_EN rises and of every data edge, each with its name.

    Each edge starts where the pad leaves the level it held just before by
    EDGE_SHARE of the swing from VL to VDDH. The first data edge's level is
    read FIRST_LEVEL_READ after tdata, and every later one's LEVEL_LEAD before
    the edge is due at the pad, with the first data edge's latency.
    """
    time, pad, ui, tdata = table["time"], table["pad"], meta["ui"], meta["tdata"]
    before = window(table, meta["stress_from"], tdata)
    step = EDGE_SHARE * (float(table["vddh"][0]) - mean_over(before, "vl"))
    bits = [int(bit) for bit in EDGE_PATTERN.replace(" ", "")]
    edges = [(tdata + (index - 1) * ui, bits[index] == 0)
             for index in range(1, len(bits)) if bits[index] != bits[index - 1]]

    # The pad is held at VDDH until DRV_EN rises, and DIN is low, so it falls
    first_read = edges[0][0] + FIRST_LEVEL_READ
    enable = first_crossing(time, table["drv_en"], meta["vdd"] / 2, time[0], 1)
    onsets = [("after DRV_EN", True, held_level_onset(time, pad, enable, True, step, first_read))]

    due, falling = edges[0]
    first = held_level_onset(time, pad, first_read, falling, step, edges[1][0] + FIRST_LEVEL_READ)
    onsets.append(("data 1", falling, first))
    read_delay = first - due - LEVEL_LEAD
    reads = [later + read_delay for later, _ in edges[1:]] + [time[-1]]
    for number, (due, falling) in enumerate(edges[1:]):
        onset = held_level_onset(time, pad, reads[number], falling, step, reads[number + 1])
        onsets.append((f"data {number + 2}", falling, onset))
    return onsets


def print_worst(name, worst, label):
    print_figure(name, worst.value)
    print(f"{label} at {worst.device} {worst.pair} {worst.time * 1e9:.3f} ns")


def edge(folder):
    """Stress, pad, junction, carry-device, well and pre-driver figures of the single-edge bench."""
    meta = read_record(folder / "meta.txt", ["t_stop", "ui", "tdata", "stress_from", "vdd"])
    wave = folder / "wave.dat"
    stack = OUTPUT_STAGE + TAP_LEGS
    nets = device_nets(stack + CARRY_DEVICES + PREDRIVER + WELLS, read_columns(wave))
    columns = sorted(set(nets) | {"drv_en", "pad", "vj", "vddh", "vl"})
    table = read_table(wave, columns, t_stop=meta["t_stop"])
    time, begin = table["time"], meta["stress_from"]

    onsets = single_edge_onsets(table, meta)
    for label, falling, onset in onsets:
        print(f"edge {label} {'falls' if falling else 'rises'} from {onset * 1e9:.3f} ns")
    starts = np.array([onset for _, _, onset in onsets])
    judged = time >= begin
    settled = settled_mask(time, starts, begin)
    driven = driven_time(time, table["drv_en"] > meta["vdd"] / 2, begin)
    if driven <= 0:
        raise MeasurementError("DRV_EN is never high after stress_from")

    print_worst("stress_peak_v", worst_stress(table, stack, judged), "stress peak")
    print_worst("stress_settled_v", worst_stress(table, stack, settled), "stress settled worst")
    print_figure("stress_masked_pct", 100 * masked_time(starts, begin, time[-1]) / driven)
    print_worst("pad_margin_v", worst_pad(table, judged), "pad margin")
    print_worst("junction_min_v", worst_junction(table, judged), "junction minimum")
    print_worst("pulse_stress_v", worst_stress(table, CARRY_DEVICES, judged), "carry stress peak")
    print_worst("well_forward_v", worst_forward(table, WELLS, judged), "well forward worst")
    print_worst("predriver_stress_peak_v", worst_stress(table, PREDRIVER, judged), "predriver stress peak")
    print_worst("predriver_stress_settled_v", worst_stress(table, PREDRIVER, settled),
                "predriver stress settled worst")


BENCHES = {"prbs": prbs, "prbs_ffe": prbs_ffe, "burst": burst, "burst_at_ready": burst_at_ready,
           "burst_second": burst_second, "burst_wake": burst_wake, "static": static, "edge": edge}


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

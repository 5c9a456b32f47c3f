"""Synthetic NRZ waveforms with a known eye, for the measurement tests."""

import numpy as np


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def nrz(bits, ui, t0, low, high, rise, fall, shift=None):
    """Piecewise-linear NRZ: each edge starts at t0 + k*ui (+ shift[k]) and ramps linearly."""
    times, values = [0.0], [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        start = t0 + k * ui + (shift[k] if shift is not None else 0.0)
        ramp = rise if bits[k] else fall
        times += [start, start + ramp]
        values += [values[-1], high if bits[k] else low]
    end = t0 + len(bits) * ui
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def femtoseconds(times):
    """Sorted, distinct times on a 1 fs grid, so that the written table keeps time increasing."""
    return np.unique(np.round(np.asarray(times) * 1e15)) * 1e-15


def pwl(grid, times, values):
    return np.interp(grid, times, values)


def burst_run(bits=None, ui=400e-12, ramp=80e-12, latency=500e-12):
    """Waveforms and record of a burst run of an ideal output stage.

    The pad follows DIN after latency while DRV_EN is high and holds its
    level otherwise. Every node of the stage moves with the pad's share of
    its swing, so no terminal pair exceeds DVDD. Returns the columns, the
    record and the start times of the pad's rising and falling edges.
    """
    vdd, vddh, vl_level, pad_high = 1.8, 3.6, 0.2, 3.55
    en_on, drive_on, ready_on, data_on = 5e-9, 41e-9, 45e-9, 67e-9
    en_off = data_on + 132 * ui + 1.6e-9
    drive_off = en_off + 4e-9
    t_stop = drive_off + 10e-9
    if bits is None:
        bits = prbs7(int((t_stop - data_on) / ui) + 1)
    bits = np.concatenate([[1 - bits[0]], bits])

    # Pad edges that complete while the driver is enabled
    pad_start = data_on - ui + latency
    count = 1 + int((drive_off - ui - pad_start) / ui)
    pad_bits = bits[:count]
    edge_times, share = nrz(pad_bits, ui, pad_start, 0.0, 1.0, ramp, ramp)
    changes = [k for k in range(1, count) if pad_bits[k] != pad_bits[k - 1]]
    rising = np.array([pad_start + k * ui for k in changes if pad_bits[k]])
    falling = np.array([pad_start + k * ui for k in changes if not pad_bits[k]])

    grid = femtoseconds(np.concatenate([np.arange(0, t_stop + 1e-13, 20e-12), edge_times]))
    grid = grid[grid <= t_stop]
    s = pwl(grid, edge_times, share)
    edge = 30e-12
    vl = pwl(grid, [0, en_on, en_on + 25e-9, t_stop], [0, 0, vl_level, vl_level])
    columns = {
        "time": grid,
        "en": pwl(grid, [0, en_on, en_on + edge, en_off, en_off + edge, t_stop], [0, 0, vdd, vdd, 0, 0]),
        "ready": pwl(grid, [0, ready_on, ready_on + edge, drive_off, drive_off + edge, t_stop],
                     [0, 0, vdd, vdd, 0, 0]),
        "drv_en": pwl(grid, [0, drive_on, drive_on + edge, drive_off, drive_off + edge, t_stop],
                      [0, 0, vdd, vdd, 0, 0]),
        "vl": vl,
        "din": np.zeros_like(grid),
        "vddh": np.full_like(grid, vddh),
        "dvdd": np.full_like(grid, vdd),
        "gp": vddh - vdd * s,
        "pc": np.full_like(grid, vdd),
        "nc": np.full_like(grid, vdd),
        "gn": vdd - (vdd - vl) * s,
        "yp": vdd + (vddh - vdd) * s,
        "xn": vl + (vdd - vl) * s,
        "pad": vl + (pad_high - vl) * s,
    }
    columns["vj"] = columns["pad"].copy()
    din_times, din = nrz(bits, ui, data_on - ui, 0.0, vdd, edge, edge)
    columns["din"] = pwl(grid, din_times, din)
    record = {"t_stop": t_stop, "ui": ui, "n_bits": 127, "stress_from": 2e-9, "vdd": vdd}
    return columns, record, rising, falling


def set_pulse(columns, name, start, stop, level, slope=2e-12):
    """Hold one column at level from start to stop, with short ramps, on a refined grid."""
    time = columns["time"]
    points = np.array([start - slope, start, stop, stop + slope])
    grid = femtoseconds(np.concatenate([time, points]))
    for key in columns:
        if key != "time":
            columns[key] = np.interp(grid, time, columns[key])
    columns["time"] = grid
    inside = (grid >= start) & (grid <= stop)
    columns[name][inside] = level


def write_run(folder, columns, record):
    write_table(folder / "wave.dat", columns)
    with open(folder / "meta.txt", "w") as handle:
        for key, value in record.items():
            handle.write(f"{key} = {value!r}\n")


def edge_run(ui=400e-12, ramp=60e-12, latency=600e-12, first_edge=2e-9, lone_zero=0.0):
    """Waveforms and record of a single-edge run of an ideal driver, with ringing after DRV_EN.

    The pad is held at its high level until first_edge, after DRV_EN rises,
    then falls and follows the pattern of benches/edge_pattern.inc from
    tdata + latency on. Every node of the stack moves with the pad's share of
    its swing, as in burst_run, and every other node holds a level inside its
    domain, so that no terminal pair exceeds DVDD. VL dips twice after the
    first edge, so that M4 sees 2.03 V 70 ps and 1.9 V 150 ps after its onset.
    The lone zero falls to lone_zero of the pad's swing.
    Returns the columns, the record and the start times of the pad's edges
    with their directions, the one after DRV_EN first.
    """
    vdd, vddh, vl_level, pad_high = 1.8, 3.6, 0.2, 3.55
    drive_on, tdata = 0.5e-9, 4.5e-9
    t_stop = tdata + 14 * ui + 1.2e-9
    bits = [int(bit) for bit in "11110000101000"]

    # Pad share: high until first_edge, then the pattern after latency
    times, share = [0.0, first_edge, first_edge + ramp], [1.0, 1.0, 0.0]
    edges = [(first_edge, True)]
    for index, bit in enumerate(bits):
        before = bits[index - 1] if index else 0
        if bit != before:
            lone = bit == 0 and before == 1 and bits[index + 1] == 1
            start = tdata + latency + index * ui
            times += [start, start + ramp]
            share += [share[-1], lone_zero if lone else float(bit)]
            edges.append((start, bit == 0))
    times.append(t_stop)
    share.append(share[-1])

    grid = femtoseconds(np.concatenate([np.arange(0, t_stop + 1e-13, 20e-12), times]))
    grid = grid[grid <= t_stop]
    s = pwl(grid, times, share)
    flat = np.ones_like(grid)
    columns = {
        "time": grid,
        "drv_en": pwl(grid, [0, drive_on, drive_on + 30e-12, t_stop], [0, 0, vdd, vdd]),
        "vddh": vddh * flat,
        "dvdd": vdd * flat,
        "vl": vl_level * flat,
        "vss": 0 * flat,
        "pad": vl_level + (pad_high - vl_level) * s,
        "gp": vddh - vdd * s,
        "yp": vdd + (vddh - vdd) * s,
        "xn": vl_level + (vdd - vl_level) * s,
        "gn": vdd - (vdd - vl_level) * s,
        "pc": vdd * flat,
        "nc": vdd * flat,
    }
    columns["vj"] = columns["pad"].copy()

    # Tap, carry and pre-driver nodes at rest
    high_domain = ("gpb", "uh", "uhb", "tph", "tphb", "tpb", "pdh", "pds_bl", "pds_br", "pds_cl", "pds_cr",
                   "pds_pdhb", "lsp_h", "lsp_hb", "lst_h", "lst_hb", "gh_mid", "tdp_m1", "tdp_m2", "ph_k",
                   "tap_ipc")
    for name in high_domain:
        columns[name] = 2.7 * flat
    for name in ("gnb", "pds_al", "pds_ar", "tdn_m2", "pl_j", "tap_ip"):
        columns[name] = 0.9 * flat
    levels = {"tp": vdd, "tn": 0, "tnb": 0, "pdd": 0, "tap_pn": vdd, "tap_nn": 0, "tap_tw": 0,
              "tap_vbnh": 2.5, "tap_vbpt": 1.0, "tap_vbnt": 0.5, "ph_vb": 1.0, "ph_bs": 1.4, "pl_vbn": 2.5}
    for name, value in levels.items():
        columns[name] = value * flat

    # Ringing of the first edge
    onset = first_edge + ramp * 0.1 * (vddh - vl_level) / (pad_high - vl_level)
    for delay, stress in ((70e-12, 2.03), (150e-12, 1.9)):
        set_pulse(columns, "vl", onset + delay - 1e-12, onset + delay + 1e-12, vdd - stress)

    record = {"t_stop": t_stop, "ui": ui, "tdata": tdata, "stress_from": 0.6e-9, "vdd": vdd}
    return columns, record, edges

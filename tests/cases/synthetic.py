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

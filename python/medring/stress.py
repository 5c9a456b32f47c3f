"""Device stress, pad range and junction bias of the output stage from a burst waveform."""

from dataclasses import dataclass

import numpy as np

from medring.waveform import MeasurementError

SETTLE_AFTER_EDGE = 100e-12
EDGE_SHARE = 0.1  # an edge starts when the pad leaves its level by this share of the swing


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    source: str
    drain: str


@dataclass
class Worst:
    value: float
    device: str
    pair: str
    time: float


def terminal_voltages(table, device):
    """|VGS|, |VDS| and |VGD| of one device against time."""
    gate, source, drain = (table[device.gate], table[device.source], table[device.drain])
    return {
        "vgs": np.abs(gate - source),
        "vds": np.abs(drain - source),
        "vgd": np.abs(gate - drain),
    }


def worst_stress(table, devices, mask):
    """The largest terminal voltage over the devices, at the times where mask is true."""
    if not mask.any():
        raise MeasurementError("no time left to judge stress")
    worst = None
    for device in devices:
        for pair, trace in terminal_voltages(table, device).items():
            index = int(np.argmax(np.where(mask, trace, -np.inf)))
            if worst is None or trace[index] > worst.value:
                worst = Worst(float(trace[index]), device.name, pair, float(table["time"][index]))
    return worst


def edge_onsets(time, pad, low, high):
    """Times at which the pad leaves its settled low or high level by EDGE_SHARE of the swing."""
    swing = high - low
    if swing <= 0:
        raise MeasurementError("the pad has no swing")
    onsets = []
    for level, sense in ((low + EDGE_SHARE * swing, 1), (high - EDGE_SHARE * swing, -1)):
        above = pad > level
        step = np.nonzero(above[1:] != above[:-1])[0]
        for index in step:
            if (sense > 0) == bool(above[index + 1]):
                onsets.append(time[index])
    return np.sort(np.array(onsets))


def settled_mask(time, onsets, begin):
    """True from begin on, except within SETTLE_AFTER_EDGE after each edge onset."""
    mask = time >= begin
    for onset in onsets:
        mask &= ~((time >= onset) & (time < onset + SETTLE_AFTER_EDGE))
    return mask


def pad_margin(table, begin):
    """Least distance of the pad from 0 V and from VDDH."""
    keep = table["time"] >= begin
    pad, vddh = table["pad"][keep], table["vddh"][keep]
    return float(min(pad.min(), (vddh - pad).min()))


def junction_min(table, begin):
    """Least reverse bias on the ring junction."""
    keep = table["time"] >= begin
    return float(table["vj"][keep].min())

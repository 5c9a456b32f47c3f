"""Device stress, pad range, junction bias and well forward bias from a bench's waveform."""

from dataclasses import dataclass

import numpy as np

from medring.waveform import MeasurementError

SETTLE_AFTER_EDGE = 100e-12
EDGE_SHARE = 0.1  # an edge starts when the pad leaves its level by this share of the swing
PRBS7_EDGE_DENSITY = 64 / 127  # transitions per bit over one period


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    source: str
    drain: str

    @property
    def nets(self):
        return (self.gate, self.source, self.drain)


@dataclass(frozen=True)
class Junction:
    """A drain or well diode, forward biased when its anode is above its cathode."""
    name: str
    anode: str
    cathode: str

    @property
    def nets(self):
        return (self.anode, self.cathode)


@dataclass
class Worst:
    value: float
    device: str
    pair: str
    time: float


def device_nets(devices, columns):
    """Every net that the devices need, refusing a repeated name or a net absent from columns."""
    names = [device.name for device in devices]
    if not names:
        raise MeasurementError("no device to judge stress on")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"devices listed twice: {repeated}")
    absent = [f"{device.name} ({', '.join(net for net in device.nets if net not in columns)})"
              for device in devices if any(net not in columns for net in device.nets)]
    if absent:
        raise MeasurementError(f"the waveform lacks the nets of {', '.join(absent)}")
    return sorted({net for device in devices for net in device.nets})


def terminal_voltages(table, device):
    """|VGS|, |VDS| and |VGD| of one device against time."""
    gate, source, drain = (table[net] for net in device.nets)
    return {
        "vgs": np.abs(gate - source),
        "vds": np.abs(drain - source),
        "vgd": np.abs(gate - drain),
    }


def worst_stress(table, devices, mask):
    """The largest terminal voltage over the devices, at the times where mask is true."""
    device_nets(devices, table)
    if not mask.any():
        raise MeasurementError("no time left to judge stress")
    worst = None
    for device in devices:
        for pair, trace in terminal_voltages(table, device).items():
            index = int(np.argmax(np.where(mask, trace, -np.inf)))
            if worst is None or trace[index] > worst.value:
                worst = Worst(float(trace[index]), device.name, pair, float(table["time"][index]))
    return worst


# EDGE ONSETS

def crossing_time(time, value, index, level):
    """Time at which value passes level between samples index and index + 1."""
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_onsets(time, value, start_level, end_level, ui, enabled):
    """Upward passes of start_level that go on to reach end_level within one UI while enabled."""
    above = value > start_level
    ups = np.nonzero(~above[:-1] & above[1:])[0]
    downs = np.nonzero(above[:-1] & ~above[1:])[0]
    arrivals = np.nonzero(value >= end_level)[0]
    onsets = []
    for index in ups:
        arrival = np.searchsorted(arrivals, index + 1)
        if arrival == arrivals.size:
            continue
        arrival = arrivals[arrival]
        # A pass that drops back below start_level first is chatter, not an edge
        drop = np.searchsorted(downs, index + 1)
        if drop < downs.size and downs[drop] < arrival:
            continue
        onset = crossing_time(time, value, index, start_level)
        if crossing_time(time, value, arrival - 1, end_level) - onset > ui:
            continue
        if not enabled[index:arrival + 1].all():
            continue
        onsets.append(onset)
    return onsets


def edge_onsets(time, pad, low, high, ui, enabled):
    """Times at which the pad leaves its low or high level by EDGE_SHARE of the swing.

    An onset counts only when the pad then reaches the far level, within
    EDGE_SHARE of it, inside one UI and with the driver enabled throughout,
    so that a floating or slowly drifting pad masks nothing.
    """
    swing = high - low
    if swing <= 0:
        raise MeasurementError("the pad has no swing")
    margin = EDGE_SHARE * swing
    rising = rising_onsets(time, pad, low + margin, high - margin, ui, enabled)
    falling = rising_onsets(time, -pad, -high + margin, -low - margin, ui, enabled)
    return np.sort(np.array(rising + falling))


def held_level_onset(time, pad, start, falling, step, end):
    """First time after start, and before end, at which the pad is step beyond its level at start.

    The level is the one the pad holds just before the edge, so a
    de-emphasised level or a lone bit short of its rail still gives the onset.
    """
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"no time to search an edge in from {start:.4g} to {end:.4g} s")
    level = float(np.interp(start, time, pad))
    sign = -1.0 if falling else 1.0
    target = level + sign * step
    beyond = np.nonzero((time > start) & (time <= end) & (sign * pad >= sign * target))[0]
    if beyond.size == 0:
        direction = "fall" if falling else "rise"
        raise MeasurementError(f"the pad does not {direction} {step:.3g} V from {level:.4g} V "
                               f"between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    index = beyond[0]
    if time[index - 1] <= start:
        return float(start + (target - level) / (pad[index] - level) * (time[index] - start))
    return float(crossing_time(time, pad, index - 1, target))


# SETTLED WINDOW

def settled_mask(time, onsets, begin):
    """True from begin on, except within SETTLE_AFTER_EDGE after each edge onset."""
    mask = time >= begin
    for onset in onsets:
        mask &= ~((time >= onset) & (time < onset + SETTLE_AFTER_EDGE))
    return mask


def masked_time(onsets, begin, end):
    """Length of the union of the edge windows inside begin..end."""
    total, covered_to = 0.0, begin
    for onset in np.sort(onsets):
        start, stop = max(onset, covered_to), min(onset + SETTLE_AFTER_EDGE, end)
        if stop > start:
            total += stop - start
            covered_to = stop
    return total


def driven_time(time, enabled, begin):
    """Time from begin on during which the driver is enabled."""
    step = np.diff(time)
    keep = enabled[:-1] & (time[:-1] >= begin)
    return float(step[keep].sum())


def masked_share_limit(ui):
    """Share of driven time that the edge windows of PRBS7 data cover at the most."""
    return PRBS7_EDGE_DENSITY * SETTLE_AFTER_EDGE / ui


# PAD, JUNCTION AND WELLS

def pad_margin(table, begin):
    """Least distance of the pad from 0 V and from VDDH."""
    return worst_pad(table, table["time"] >= begin).value


def junction_min(table, begin):
    """Least reverse bias on the ring junction."""
    return worst_junction(table, table["time"] >= begin).value


def worst_pad(table, mask):
    """Least distance of the pad from 0 V and from VDDH where mask is true, with its side and time."""
    if not mask.any():
        raise MeasurementError("no time left to judge the pad")
    to_ground, to_vddh = table["pad"], table["vddh"] - table["pad"]
    low, high = int(np.argmin(np.where(mask, to_ground, np.inf))), int(np.argmin(np.where(mask, to_vddh, np.inf)))
    if to_ground[low] <= to_vddh[high]:
        return Worst(float(to_ground[low]), "pad", "above 0 V", float(table["time"][low]))
    return Worst(float(to_vddh[high]), "pad", "below VDDH", float(table["time"][high]))


def worst_junction(table, mask):
    """Least reverse bias on the ring junction where mask is true, with its time."""
    if not mask.any():
        raise MeasurementError("no time left to judge the junction")
    index = int(np.argmin(np.where(mask, table["vj"], np.inf)))
    return Worst(float(table["vj"][index]), "ring junction", "reverse bias", float(table["time"][index]))


def worst_forward(table, junctions, mask):
    """The largest forward bias over the junctions, at the times where mask is true."""
    device_nets(junctions, table)
    if not mask.any():
        raise MeasurementError("no time left to judge the wells")
    worst = None
    for junction in junctions:
        bias = table[junction.anode] - table[junction.cathode]
        index = int(np.argmax(np.where(mask, bias, -np.inf)))
        if worst is None or bias[index] > worst.value:
            worst = Worst(float(bias[index]), junction.name, "forward", float(table["time"][index]))
    return worst


"""Wake-up time: EN rising to data-valid with VL settled."""

from dataclasses import dataclass

import numpy as np

from medring.eye import crossings
from medring.waveform import MeasurementError

VL_BAND = 20e-3
FINAL_WINDOW = 20e-9


@dataclass
class Wake:
    ns: float
    en_time: float
    ready_time: float
    data_time: float
    vl_final: float
    vl_entry_time: float


def first_crossing(time, value, level, after, sense):
    when, senses = crossings(time, value, level, after, time[-1])
    when = when[senses == sense]
    if when.size == 0:
        raise MeasurementError(f"no {'rising' if sense > 0 else 'falling'} crossing of {level:.3g} V after {after:.4g} s")
    return float(when[0])


def first_data_edge(table, vdd):
    """The first edge of DIN after READY rises."""
    time = table["time"]
    en_time = first_crossing(time, table["en"], vdd / 2, time[0], 1)
    ready_time = first_crossing(time, table["ready"], vdd / 2, en_time, 1)
    edges, _ = crossings(time, table["din"], vdd / 2, ready_time, time[-1])
    if edges.size == 0:
        raise MeasurementError("no data edge after READY")
    return float(edges[0])


def wake_time(table, vdd):
    """Enable to the later of READY and VL's last entry into its band.

    VL's final value is its mean over the 20 ns before the first data edge.
    The figure is refused when VL lies outside the band at READY or leaves
    it between READY and the first data edge, because the host is then told
    data-valid while VL is still off.
    """
    time, vl = table["time"], table["vl"]
    en_time = first_crossing(time, table["en"], vdd / 2, time[0], 1)
    ready_time = first_crossing(time, table["ready"], vdd / 2, en_time, 1)
    data_time = first_data_edge(table, vdd)
    if data_time - FINAL_WINDOW < ready_time:
        raise MeasurementError("the first data edge comes less than 20 ns after READY")

    window = (time >= data_time - FINAL_WINDOW) & (time <= data_time)
    vl_final = float(np.trapezoid(vl[window], time[window]) / (time[window][-1] - time[window][0]))

    span = (time >= en_time) & (time <= data_time)
    outside = np.abs(vl - vl_final) > VL_BAND
    last_outside = np.nonzero(span & outside)[0]
    entry_time = float(time[last_outside[-1] + 1]) if last_outside.size else en_time

    if entry_time > ready_time:
        error = np.interp(ready_time, time, vl) - vl_final
        raise MeasurementError(
            f"VL is not settled at READY: {error * 1e3:.1f} mV from final at READY, "
            f"in band only from {(entry_time - en_time) * 1e9:.1f} ns after EN")
    return Wake((max(ready_time, entry_time) - en_time) * 1e9, en_time, ready_time, data_time,
                vl_final, entry_time)

"""Behavioural model of the driver at the ring junction, and the model bench that sets its parameters from block runs.

Usage: model.py bench                        (a signoff command bench, in $SIGNOFF_DIR)
       model.py eye PARAMETERS [--prbs N]    (the model's eye from a saved parameter folder)
"""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from medring.eye import crossings, measure_eye  # noqa: E402
from medring.waveform import MeasurementError, print_figure, read_record, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STEP = 2e-12  # time step of the model's waveforms
VL_CODE = 4  # the code and rate of the swing and eye rows
RATE = 2.5e9
SEED = 1


# PARAMETERS

@dataclass
class Parameters:
    ui: float
    one_level: float  # V, junction with the pad at VDDH
    zero_offset: float  # V, junction above VL with the pad at VL
    vl_code: float  # V, the code's nominal VL
    bias_error: float  # V, VL with the loop settled and no data, less vl_code
    rise_delay: float  # s, DIN midpoint to the junction's 50% point on a rising edge
    rise_tau: float  # s, time constant of the rising edge
    fall_delay: float
    fall_tau: float
    vl_tail_tau: float  # s, the slow return of VL after the recorded response
    jitter_rise: float  # s rms, an estimate from .noise
    jitter_fall: float
    vl_rise: np.ndarray  # V, VL's response to one rising edge from its DIN edge, every STEP
    vl_fall: np.ndarray  # V, the same for a falling edge


SCALARS = [field.name for field in fields(Parameters) if field.name not in ("vl_rise", "vl_fall")]


def save_parameters(parameters, folder):
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "parameters.txt").open("w") as handle:
        for name in SCALARS:
            handle.write(f"{name} = {float(getattr(parameters, name))!r}\n")
    for name in ("vl_rise", "vl_fall"):
        np.savetxt(folder / f"{name}.txt", getattr(parameters, name))


def load_parameters(folder):
    """Parameters saved by save_parameters; a missing or garbled file or key is refused."""
    folder = Path(folder)
    record = read_record(folder / "parameters.txt", SCALARS)
    responses = {}
    for name in ("vl_rise", "vl_fall"):
        path = folder / f"{name}.txt"
        if not path.is_file():
            raise MeasurementError(f"{path}: no such response")
        try:
            responses[name] = np.loadtxt(path, ndmin=1)
        except ValueError:
            raise MeasurementError(f"{path}: not a column of numbers") from None
    parameters = Parameters(**{name: record[name] for name in SCALARS}, **responses)
    check(parameters)
    return parameters


def check(parameters):
    for name in ("ui", "rise_tau", "fall_tau", "vl_tail_tau"):
        if not getattr(parameters, name) > 0:
            raise MeasurementError(f"parameter {name} must be positive")
    for name in ("jitter_rise", "jitter_fall"):
        if not getattr(parameters, name) >= 0:
            raise MeasurementError(f"parameter {name} must not be negative")
    if not parameters.one_level > parameters.vl_code + parameters.zero_offset:
        raise MeasurementError("the one level does not lie above the zero level")
    for name in ("vl_rise", "vl_fall"):
        response = getattr(parameters, name)
        if response.size < 2 or not np.all(np.isfinite(response)):
            raise MeasurementError(f"response {name} is empty or not finite")


# MODEL
# v_j(t) = z(t) + (V1 - z(t)) s(t)                      junction
# z(t) = VL(t) + dz                                    zero level follows VL
# s(t) = b0 + sum_k (b_k - b_k-1) h_k(t - t_k - d_k + tau_k ln 2 - j_k)
# h_k(x) = 1 - exp(-x / tau_k) for x > 0, else 0       rise or fall edge
# R(t) = sum_rising r_rise(t - t_k) + sum_falling r_fall(t - t_k)
# VL(t) = Vcode + e + R(t) - mean(R)                   loop holds VL's mean
# t_k = k UI (DIN edges), j_k ~ N(0, sigma_rise or sigma_fall)

def response_at(response, tail_tau, age):
    """A recorded VL response at the ages given, zero before 0, with an exponential tail past its end."""
    length = (response.size - 1) * STEP
    value = np.interp(age, np.arange(response.size) * STEP, response)
    value = np.where(age > length, response[-1] * np.exp(-(age - length) / tail_tau), value)
    return np.where(age < 0, 0.0, value)


def convolve(train, response):
    """train convolved with response, both on the STEP grid, cut to the train's length."""
    size = 1 << int(np.ceil(np.log2(train.size + response.size)))
    product = np.fft.rfft(train, size) * np.fft.rfft(response, size)
    return np.fft.irfft(product, size)[:train.size]


def junction(bits, parameters, rng=None):
    """The model's junction voltage, VL and DIN for a bit sequence whose first bit starts at 0 s.

    Each edge's exponential is evaluated over 30 time constants, after which
    it counts as complete; VL's responses are convolved with the edge trains.
    """
    ui = parameters.ui
    count = len(bits)
    time = np.arange(0, count * ui, STEP)
    size = time.size
    bits = np.asarray(bits, dtype=int)
    state = np.full(size, float(bits[0]))
    steps = np.zeros(size + 1)
    trains = {True: np.zeros(size), False: np.zeros(size)}
    din = np.full(size, float(bits[0]))
    din_steps = np.zeros(size + 1)

    for k in range(1, count):
        change = bits[k] - bits[k - 1]
        if change == 0:
            continue
        edge_time = k * ui
        rising = change > 0
        delay, tau, sigma = ((parameters.rise_delay, parameters.rise_tau, parameters.jitter_rise) if rising
                             else (parameters.fall_delay, parameters.fall_tau, parameters.jitter_fall))
        jitter = rng.normal(0, sigma) if rng is not None and sigma > 0 else 0.0
        start = edge_time + delay - tau * np.log(2) + jitter
        first = min(max(int(np.ceil(start / STEP)), 0), size)
        last = min(first + int(30 * tau / STEP) + 1, size)
        state[first:last] += change * (1 - np.exp(-(time[first:last] - start) / tau))
        steps[last] += change
        index = int(round(edge_time / STEP))
        if index < size:
            trains[rising][index] += 1
        low = min(max(int(np.ceil((edge_time - 15e-12) / STEP)), 0), size)
        high = min(max(int(np.ceil((edge_time + 15e-12) / STEP)), 0), size)
        din[low:high] += change * (time[low:high] - edge_time + 15e-12) / 30e-12
        din_steps[high] += change

    state += np.cumsum(steps)[:size]
    din = 1.8 * (din + np.cumsum(din_steps)[:size])

    # VL RIPPLE
    # The loop's integral action holds VL's mean at its static level, so the
    # ripple is taken about its mean over the record.
    ages = np.arange(0, min(size, parameters.vl_rise.size + parameters.vl_fall.size
                            + int(10 * parameters.vl_tail_tau / STEP))) * STEP
    vl = (convolve(trains[True], response_at(parameters.vl_rise, parameters.vl_tail_tau, ages))
          + convolve(trains[False], response_at(parameters.vl_fall, parameters.vl_tail_tau, ages)))
    vl += parameters.vl_code + parameters.bias_error - vl.mean()
    zero = vl + parameters.zero_offset
    return time, zero + (parameters.one_level - zero) * state, vl, din


def prbs(order, count):
    """A PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) sequence from the all-ones state."""
    taps = {7: (6, 5), 15: (14, 13)}
    if order not in taps:
        raise MeasurementError(f"no PRBS{order} here, only PRBS7 and PRBS15")
    high, low = taps[order]
    state, bits = (1 << order) - 1, []
    for _ in range(count):
        new = ((state >> high) ^ (state >> low)) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return np.array(bits)


def model_eye(parameters, order=7, periods=2, seed=SEED):
    """The model's eye over the last period of a repeated PRBS, with jitter from a seeded draw."""
    length = 2 ** order - 1
    bits = prbs(order, length * periods + 8)
    time, vj, _, din = junction(bits, parameters, np.random.default_rng(seed))
    t_start = (length * (periods - 1) + 4) * parameters.ui
    return measure_eye(time, vj, din, t_start, length, parameters.ui)


# PARAMETERS FROM THE BLOCK RUNS

def mean_between(time, value, begin, end):
    keep = (time >= begin) & (time <= end)
    if not keep.any():
        raise MeasurementError(f"no sample between {begin:.4g} and {end:.4g} s")
    return float(value[keep].mean())


def midpoint_slew(time, value, level, after):
    """|dV/dt| where value first crosses level after a time, from the samples on either side."""
    when, _ = crossings(time, value, level, after, time[-1])
    if when.size == 0:
        raise MeasurementError(f"no crossing of {level:.3g} V after {after:.4g} s")
    index = int(np.searchsorted(time, when[0]))
    return abs((value[index] - value[index - 1]) / (time[index] - time[index - 1]))


def tail_time_constant(time, value, level, begin, end):
    """Time constant of value's return to level between begin and end, from its log-slope."""
    keep = (time >= begin) & (time <= end)
    gap = np.abs(value[keep] - level)
    if gap.size < 2 or np.any(gap <= 0):
        raise MeasurementError("VL crosses its level in the tail")
    slope = np.polyfit(time[keep], np.log(gap), 1)[0]
    if slope >= 0:
        raise MeasurementError("VL does not return to its level in the tail")
    return -1 / slope


def context_edges(time, vj, din, zero, one, begin, vdd):
    """Delay and time constant of the junction edges that follow each DIN edge after begin, by direction.

    The 50% point gives the delay from the DIN edge, and the 30% to 70% time
    gives the time constant of an exponential edge, tau ln(7/3).
    """
    edges, senses = crossings(time, din, vdd / 2, begin, time[-1])
    if edges.size < 4:
        raise MeasurementError(f"{edges.size} DIN edges after {begin:.4g} s, too few to fit")
    fits = {1: [], -1: []}
    for edge, sense in zip(edges, senses):
        points = []
        for share in (0.3, 0.5, 0.7):
            level = zero + share * (one - zero) if sense > 0 else one - share * (one - zero)
            when, found = crossings(time, vj, level, edge + 0.2e-9, time[-1])
            when = when[found == sense]
            if when.size == 0:
                raise MeasurementError(f"the junction edge after the DIN edge at {edge:.4g} s is not complete")
            points.append(when[0])
        fits[int(sense)].append((points[1] - edge, (points[2] - points[0]) / np.log(7 / 3)))
    return {sense: np.median(np.array(values), axis=0) for sense, values in fits.items()}


def parameters_from_runs(edges_folder, noise_log):
    """Model parameters from the edge run and the noise run of one corner."""
    record = read_record(edges_folder / "edges.txt", ["t_stop", "ui", "t_drive", "t_rise", "t_fall", "t_context"])
    table = read_table(edges_folder / "edges.dat", ["vj", "vl", "din", "gp", "gn"], t_stop=record["t_stop"])
    time, vj, vl = table["time"], table["vj"], table["vl"]
    ui, t_rise, t_fall, t_context = record["ui"], record["t_rise"], record["t_fall"], record["t_context"]
    noise = read_record(noise_log, ["gp_noise_v", "gn_noise_v", "gp_trip_v", "gn_trip_v"])
    vdd = float(table["din"].max())

    # LEVELS AND BIAS
    # VL settled with the loop on and no data is read before DRV_EN rises.
    vl_static = mean_between(time, vl, 0.1e-9, record["t_drive"])
    zero_offset = mean_between(time, vj - vl, t_rise - 2e-9, t_rise - 0.2e-9)
    one_level = mean_between(time, vj, t_fall - 2e-9, t_fall - 0.2e-9)
    vl_code = 0.05 * VL_CODE

    # EDGES
    # From the data after t_context, whose edges follow runs of one to three
    # bits as in PRBS7; an edge after a long run comes later.
    fits = context_edges(time, vj, table["din"], vl_static + zero_offset, one_level, t_context, vdd)
    (rise_delay, rise_tau), (fall_delay, fall_tau) = fits[1], fits[-1]

    # VL RESPONSES
    # Each runs from its DIN edge until the next edge, against the level
    # before it. The fall's slow return past its record is exponential.
    fall_before = mean_between(time, vl, t_fall - 2e-9, t_fall - 0.2e-9)
    ages = np.arange(0, t_fall - t_rise, STEP)
    vl_rise = np.interp(t_rise + ages, time, vl) - vl_static
    ages = np.arange(0, t_context - t_fall, STEP)
    vl_fall = np.interp(t_fall + ages, time, vl) - fall_before
    vl_tail_tau = tail_time_constant(time, vl, fall_before, t_context - 6e-9, t_context)

    # JITTER ESTIMATE
    # Noise on each gate at its mid-swing over that gate's slew there: GP sets
    # the rising pad edge and GN the falling one.
    gp_slew = midpoint_slew(time, table["gp"], noise["gp_trip_v"], t_rise)
    gn_slew = midpoint_slew(time, table["gn"], noise["gn_trip_v"], t_fall)

    parameters = Parameters(
        ui=ui, one_level=one_level, zero_offset=zero_offset, vl_code=vl_code,
        bias_error=vl_static - vl_code, rise_delay=rise_delay, rise_tau=rise_tau,
        fall_delay=fall_delay, fall_tau=fall_tau, vl_tail_tau=vl_tail_tau,
        jitter_rise=noise["gp_noise_v"] / gp_slew, jitter_fall=noise["gn_noise_v"] / gn_slew,
        vl_rise=vl_rise, vl_fall=vl_fall)
    check(parameters)
    return parameters


# BENCH

def run_deck(template, folder, header, netlist):
    """Run a bench template from benches/ in its own folder, with the corner's models and cells in front."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / template).read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", *lines[1:]]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    with (folder / "run.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "ROOT": str(ROOT)})
    text = (folder / "run.log").read_text()
    failed = [line for line in text.splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if done.returncode != 0 or failed:
        raise MeasurementError(f"ngspice failed in {folder / 'run.log'}: {failed[:1]}")
    return text


def print_parameters(parameters):
    print_figure("one_level_v", parameters.one_level)
    print_figure("zero_offset_mv", parameters.zero_offset * 1e3)
    print_figure("bias_error_mv", parameters.bias_error * 1e3)
    print_figure("rise_delay_ps", parameters.rise_delay * 1e12)
    print_figure("rise_tau_ps", parameters.rise_tau * 1e12)
    print_figure("fall_delay_ps", parameters.fall_delay * 1e12)
    print_figure("fall_tau_ps", parameters.fall_tau * 1e12)
    print_figure("vl_rise_peak_mv", parameters.vl_rise[np.argmax(np.abs(parameters.vl_rise))] * 1e3)
    print_figure("vl_fall_peak_mv", parameters.vl_fall[np.argmax(np.abs(parameters.vl_fall))] * 1e3)
    print_figure("vl_tail_ns", parameters.vl_tail_tau * 1e9)
    print_figure("jitter_rise_ps_estimate", parameters.jitter_rise * 1e12)
    print_figure("jitter_fall_ps_estimate", parameters.jitter_fall * 1e12)


def bench():
    """Block runs at the corner, the model's PRBS7 eye, and the transistor PRBS7 eye of the core."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"the bench runs under signoff, and {', '.join(missing)} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    run_deck("model_edges.sp", folder / "edges", header, netlist)
    noise = run_deck("model_noise.sp", folder / "noise", header, netlist)
    (folder / "noise" / "noise.txt").write_text(
        "\n".join(line for line in noise.splitlines() if line.startswith(("gp_", "gn_"))) + "\n")
    parameters = parameters_from_runs(folder / "edges", folder / "noise" / "noise.txt")
    save_parameters(parameters, folder / "parameters")
    print_parameters(parameters)
    model = model_eye(parameters)

    run_deck("model_prbs.sp", folder / "prbs", header, netlist)
    meta = read_record(folder / "prbs" / "meta.txt", ["t_stop", "ui", "t_start", "n_ui"])
    table = read_table(folder / "prbs" / "wave.dat", ["vj", "din"], t_stop=meta["t_stop"])
    transistors = measure_eye(table["time"], table["vj"], table["din"], meta["t_start"], int(meta["n_ui"]),
                              meta["ui"])

    for label, eye in (("model", model), ("transistor", transistors)):
        print_figure(f"{label}_veo_v", eye.height)
        print_figure(f"{label}_swing_v", eye.swing)
        print_figure(f"{label}_eye_width_ui", eye.width_ui)
        print_figure(f"{label}_bit_errors", eye.errors)
    if transistors.height <= 0:
        raise MeasurementError("the transistor eye is closed, so the model has no opening to agree with")
    print_figure("veo_error_pct", 100 * abs(model.height - transistors.height) / transistors.height)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    eye = commands.add_parser("eye")
    eye.add_argument("parameters", type=Path)
    eye.add_argument("--prbs", type=int, default=7)
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.command == "bench":
            bench()
        else:
            result = model_eye(load_parameters(arguments.parameters), order=arguments.prbs)
            print_figure("model_veo_v", result.height)
            print_figure("model_eye_width_ui", result.width_ui)
            print_figure("model_bit_errors", result.errors)
    except MeasurementError as error:
        print(f"measurement failed, {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

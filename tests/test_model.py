import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from medring import model  # noqa: E402
from medring.eye import crossings  # noqa: E402
from medring.waveform import MeasurementError  # noqa: E402

UI = 400e-12
ONE, CODE = 3.6, 0.2


def plain(**changes):
    """Parameters of an ideal RC driver: 500 ps delay, 40 ps edges, no ripple, offset or jitter."""
    base = model.Parameters(
        ui=UI, one_level=ONE, zero_offset=0.0, vl_code=CODE, bias_error=0.0,
        rise_delay=500e-12, rise_tau=40e-12, fall_delay=500e-12, fall_tau=40e-12,
        vl_tail_tau=1e-9, jitter_rise=0.0, jitter_fall=0.0,
        vl_rise=np.zeros(2), vl_fall=np.zeros(2))
    return replace(base, **changes)


def single_edges(parameters, rising=True):
    bits = [0] * 10 + [1] * 10 if rising else [1] * 10 + [0] * 10
    return model.junction(bits, parameters)


# EDGES

def test_rc_edge_follows_its_exponential():
    time, vj, _, _ = single_edges(plain())
    start = 10 * UI + 500e-12 - 40e-12 * np.log(2)
    for age in (20e-12, 40e-12, 100e-12):
        expected = CODE + (ONE - CODE) * (1 - np.exp(-age / 40e-12))
        assert np.interp(start + age, time, vj) == pytest.approx(expected, abs=2e-3)
    when, _ = crossings(time, vj, (ONE + CODE) / 2, 0, time[-1])
    assert when[0] - 10 * UI == pytest.approx(500e-12, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(20e-12, 80e-12), (80e-12, 20e-12)])
def test_rise_and_fall_each_take_their_own_time_constant(rise, fall):
    parameters = plain(rise_tau=rise, fall_tau=fall)
    for rising, tau in ((True, rise), (False, fall)):
        time, vj, _, _ = single_edges(parameters, rising)
        low, high = CODE + 0.1 * (ONE - CODE), CODE + 0.9 * (ONE - CODE)
        first, _ = crossings(time, vj, low, 0, time[-1])
        last, _ = crossings(time, vj, high, 0, time[-1])
        assert abs(last[0] - first[0]) == pytest.approx(tau * np.log(9), rel=0.02)


def test_rc_eye_reads_its_known_width():
    # An exponential edge from 30% to 70% takes tau ln(7/3); equal edges cross at mid-swing.
    eye = model.model_eye(plain())
    assert eye.width_ui == pytest.approx(1 - 40e-12 * np.log(7 / 3) / UI, abs=0.006)
    assert eye.swing == pytest.approx(ONE - CODE, rel=0.005)
    assert eye.height == pytest.approx(ONE - CODE, rel=0.01)
    assert eye.errors == 0


# VL RIPPLE AND BIAS

def test_ripple_of_a_known_charge():
    # 40 pF taking 2 pC per falling edge jumps by 50 mV and returns with 1 ns.
    ages = np.arange(0, 10e-9, model.STEP)
    parameters = plain(vl_fall=2e-12 / 40e-12 * np.exp(-ages / 1e-9))
    time, vj, vl, _ = single_edges(parameters, rising=False)
    edge = 10 * UI
    before = np.interp(edge - 0.1e-9, time, vl)
    assert np.interp(edge + 1e-9, time, vl) - before == pytest.approx(0.05 * np.exp(-1), abs=1e-4)
    assert np.interp(edge + 3e-9, time, vl) - before == pytest.approx(0.05 * np.exp(-3), abs=1e-4)
    assert np.interp(edge + 3e-9, time, vj) - np.interp(edge + 3e-9, time, vl) == pytest.approx(0, abs=1e-3)


def test_vl_keeps_its_mean_under_ripple():
    ages = np.arange(0, 10e-9, model.STEP)
    parameters = plain(vl_fall=0.05 * np.exp(-ages / 1e-9), bias_error=0.015)
    _, _, vl, _ = model.junction(model.prbs(7, 300), parameters)
    assert vl.mean() == pytest.approx(CODE + 0.015, abs=1e-6)


@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_known_offset_moves_the_zero_level(offset):
    # Edges of 10 ps leave no tail at the eye centre to lift the levels
    eye = model.model_eye(plain(bias_error=offset, rise_tau=10e-12, fall_tau=10e-12))
    assert eye.zero_level == pytest.approx(CODE + offset, abs=1e-3)
    assert eye.one_level == pytest.approx(ONE, abs=1e-3)


def test_response_tail_returns_exponentially():
    response = np.array([0.0, 0.01, 0.02])
    age = np.array([-1e-12, 2 * model.STEP, 2 * model.STEP + 1e-9])
    value = model.response_at(response, 1e-9, age)
    assert value == pytest.approx([0.0, 0.02, 0.02 * np.exp(-1)])


# JITTER

def test_jitter_closes_the_eye_by_its_spread_and_repeats_with_its_seed():
    quiet = model.model_eye(plain()).width_ui
    noisy = model.model_eye(plain(jitter_rise=10e-12, jitter_fall=10e-12))
    again = model.model_eye(plain(jitter_rise=10e-12, jitter_fall=10e-12))
    assert noisy.width_ui == again.width_ui
    assert 0.06 < quiet - noisy.width_ui < 0.2


# PRBS

def test_prbs_periods():
    for order in (7, 15):
        bits = model.prbs(order, 2 * (2 ** order - 1))
        period = 2 ** order - 1
        assert np.array_equal(bits[:period], bits[period:])
        assert bits[:period].sum() == 2 ** (order - 1)
    with pytest.raises(MeasurementError):
        model.prbs(9, 10)


# PARAMETERS FROM RUNS

def synthetic_runs(folder, rise_tau=35e-12, fall_tau=25e-12, delay=600e-12):
    """An edge run of an RC driver with a VL jump of known size after the long fall, and a noise record."""
    edges = folder / "edges"
    edges.mkdir()
    t_drive, t_rise, t_fall, t_context = 0.5e-9, 20.5e-9, 28.5e-9, 48.5e-9
    t_stop = t_context + 20 * UI
    time = np.arange(0, t_stop + 1e-12, 2e-12)
    din_edges = [(t_rise, 1), (t_fall, -1)]
    previous = 0
    for index, bit in enumerate("1011001110001010" + "0"):
        if int(bit) != previous:
            din_edges.append((t_context + index * UI, int(bit) - previous))
            previous = int(bit)
    state, din = np.zeros_like(time), np.zeros_like(time)
    for edge, sense in din_edges:
        tau = rise_tau if sense > 0 else fall_tau
        age = time - (edge + 15e-12 + delay - tau * np.log(2))
        state += sense * np.where(age > 0, 1 - np.exp(-np.clip(age, 0, None) / tau), 0)
        din += sense * 1.8 * np.clip((time - edge) / 30e-12, 0, 1)
    jump = np.where(time > t_fall + 0.8e-9, 0.04 * np.exp(-(time - t_fall - 0.8e-9) / 5e-9), 0)
    vl = 0.197 + jump
    vj = vl + (ONE - vl) * state
    gp = np.interp(time, [t_rise, t_rise + 60e-12], [3.6, 1.8])
    gn = np.interp(time, [t_fall, t_fall + 30e-12], [0.0, 1.8])
    columns = {"time": time, "vj": vj, "vl": vl, "din": din, "gp": gp, "gn": gn}
    with (edges / "edges.dat").open("w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (edges / "edges.txt").write_text(f"t_stop = {t_stop}\nui = {UI}\nt_drive = {t_drive}\nt_rise = {t_rise}\n"
                                     f"t_fall = {t_fall}\nt_context = {t_context}\n")
    noise = folder / "noise.txt"
    noise.write_text("gp_trip_v = 2.7\ngp_noise_v = 0.03\ngn_trip_v = 0.9\ngn_noise_v = 0.06\n")
    return edges, noise


def test_parameters_from_runs_recover_a_known_driver(tmp_path):
    edges, noise = synthetic_runs(tmp_path)
    parameters = model.parameters_from_runs(edges, noise)
    assert parameters.rise_tau == pytest.approx(35e-12, rel=0.03)
    assert parameters.fall_tau == pytest.approx(25e-12, rel=0.03)
    assert parameters.rise_delay == pytest.approx(600e-12, abs=1e-12)
    assert parameters.fall_delay == pytest.approx(600e-12, abs=1e-12)
    assert parameters.bias_error == pytest.approx(-0.003, abs=1e-6)
    assert parameters.one_level == pytest.approx(ONE, abs=1e-6)
    assert parameters.vl_fall.max() == pytest.approx(0.04, rel=0.01)
    assert parameters.vl_tail_tau == pytest.approx(5e-9, rel=0.02)
    # 0.03 V over 1.8 V in 60 ps, and 0.06 V over 1.8 V in 30 ps
    assert parameters.jitter_rise == pytest.approx(1e-12, rel=0.01)
    assert parameters.jitter_fall == pytest.approx(1e-12, rel=0.01)


def test_parameters_refuse_a_missing_noise_figure(tmp_path):
    edges, noise = synthetic_runs(tmp_path)
    noise.write_text("gp_trip_v = 2.7\ngp_noise_v = 0.03\ngn_trip_v = 0.9\n")
    with pytest.raises(MeasurementError, match="gn_noise_v"):
        model.parameters_from_runs(edges, noise)


def test_parameters_refuse_a_truncated_edge_run(tmp_path):
    edges, noise = synthetic_runs(tmp_path)
    lines = (edges / "edges.dat").read_text().splitlines()
    (edges / "edges.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError, match="before the run's end"):
        model.parameters_from_runs(edges, noise)


# SAVED PARAMETERS

def test_saved_parameters_load_unchanged(tmp_path):
    parameters = plain(vl_fall=np.array([0.0, 0.03, 0.01]), bias_error=np.float64(-0.002))
    model.save_parameters(parameters, tmp_path)
    loaded = model.load_parameters(tmp_path)
    assert loaded.bias_error == pytest.approx(-0.002)
    assert np.allclose(loaded.vl_fall, [0.0, 0.03, 0.01])


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "vl_fall.txt").unlink(), "no such response"),
    (lambda folder: (folder / "vl_rise.txt").write_text("0.0\nlots\n"), "not a column of numbers"),
    (lambda folder: (folder / "parameters.txt").write_text(
        (folder / "parameters.txt").read_text().replace("rise_tau", "rise_tan")), "rise_tau"),
    (lambda folder: (folder / "parameters.txt").write_text(
        (folder / "parameters.txt").read_text().replace("fall_tau = 4e-11", "fall_tau = forty")), "not a number"),
    (lambda folder: (folder / "parameters.txt").write_text(
        (folder / "parameters.txt").read_text().replace("fall_tau = 4e-11", "fall_tau = -4e-11")), "positive"),
])
def test_missing_or_garbled_parameters_are_refused(tmp_path, damage, message):
    model.save_parameters(plain(), tmp_path)
    damage(tmp_path)
    with pytest.raises(MeasurementError, match=message):
        model.load_parameters(tmp_path)


def test_eye_command_refuses_a_missing_folder(tmp_path, capsys):
    assert model.main(["model.py", "eye", str(tmp_path / "absent")]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["model.py", "bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().out

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from medring.eye import bit_errors, measure_eye  # noqa: E402
from medring.post import main as post_main  # noqa: E402
from medring.stress import (Device, edge_onsets, junction_min, pad_margin,  # noqa: E402
                            settled_mask, worst_stress)
from medring.wake import wake_time  # noqa: E402
from medring.waveform import MeasurementError, read_record, read_table  # noqa: E402
from synthetic import nrz, prbs7, write_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 400e-12
LOW, HIGH = 0.2, 3.4


def synthetic_eye(rise, fall, shift=None, count=140):
    bits = prbs7(count)
    time, value = nrz(bits, UI, 1e-9, LOW, HIGH, rise, fall, shift)
    return bits, time, value


# EYE WIDTH AND SWING

def test_symmetric_eye_reads_its_known_width():
    # A linear edge spends 40% of its ramp inside +-20% of the swing.
    _, time, value = synthetic_eye(100e-12, 100e-12)
    eye = measure_eye(time, value, 1.5e-9, 127, UI)
    assert eye.width_ui == pytest.approx(1 - 0.4 * 100 / 400, abs=0.01)
    assert eye.swing == pytest.approx(HIGH - LOW, rel=0.005)
    assert eye.crossing_level == pytest.approx((LOW + HIGH) / 2, abs=0.03)
    assert eye.height == pytest.approx(HIGH - LOW, rel=0.005)


def test_edge_jitter_closes_the_eye_by_its_peak_to_peak():
    shift = np.where(np.arange(140) % 2 == 0, 10e-12, -10e-12)
    _, time, value = synthetic_eye(100e-12, 100e-12, shift)
    eye = measure_eye(time, value, 1.5e-9, 127, UI)
    assert eye.width_ui == pytest.approx((400 - 40 - 20) / 400, abs=0.01)


@pytest.mark.parametrize("rise, fall, level_share", [(60e-12, 100e-12, 0.625), (100e-12, 60e-12, 0.375)])
def test_unequal_edges_in_both_orders(rise, fall, level_share):
    # Rising and falling ramps cross at tf/(tr+tf) of the swing; both orders leave 40 ps in the band.
    _, time, value = synthetic_eye(rise, fall)
    eye = measure_eye(time, value, 1.5e-9, 127, UI)
    assert eye.crossing_level == pytest.approx(LOW + level_share * (HIGH - LOW), abs=0.03)
    assert eye.width_ui == pytest.approx(0.9, abs=0.01)


def test_one_late_edge_early_or_late_in_the_pattern():
    widths = []
    for index in (6, 104):
        shift = np.zeros(140)
        shift[index] = 30e-12
        bits = prbs7(140)
        assert bits[index] != bits[index - 1]
        time, value = nrz(bits, UI, 1e-9, LOW, HIGH, 100e-12, 100e-12, shift)
        widths.append(measure_eye(time, value, 1.5e-9, 127, UI).width_ui)
    assert widths[0] == pytest.approx(widths[1], abs=0.005)
    assert widths[0] == pytest.approx((400 - 40 - 30) / 400, abs=0.01)


# BIT ERRORS

def errors_against_source(received_bits):
    """Bit errors and lag of a received NRZ against a PRBS7 source, on a shared time grid."""
    source_time, source = nrz(prbs7(140), UI, 1e-9, 0, 1.8, 30e-12, 30e-12)
    time, value = nrz(received_bits, UI, 1e-9 + 150e-12, LOW, HIGH, 80e-12, 80e-12)
    grid = np.union1d(source_time, time)
    eye = measure_eye(grid, np.interp(grid, time, value), 3e-9, 127, UI)
    return bit_errors(eye, grid, np.interp(grid, source_time, source), UI)


def test_delayed_copy_has_no_errors_and_a_flipped_bit_is_counted():
    bits = prbs7(140)
    lagged = np.concatenate([[bits[0]] * 2, bits[:-2]])
    errors, lag = errors_against_source(lagged)
    assert errors == 0
    assert lag in (2, 3)

    flipped = lagged.copy()
    flipped[60] ^= 1
    errors, _ = errors_against_source(flipped)
    assert errors in (1, 2)


# FILES

def test_truncated_waveform_fails():
    with pytest.raises(MeasurementError, match="before the run's end"):
        read_table(CASES / "truncated.dat", ["vj", "din"], t_stop=60e-9)


def test_window_past_the_end_fails():
    table = read_table(CASES / "truncated.dat", ["vj", "din"])
    with pytest.raises(MeasurementError, match="not inside"):
        measure_eye(table["time"], table["vj"], 0, 127, UI)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "absent.dat"])
def test_missing_or_garbled_file_fails(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name, ["vj", "din"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="missing columns"):
        read_table(CASES / "truncated.dat", ["vj", "pad"])


def test_record_without_a_key_fails(tmp_path):
    (tmp_path / "meta.txt").write_text("ui = 4e-10\nt_stop\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "meta.txt", ["ui", "t_stop"])


def test_post_fails_on_a_truncated_run(tmp_path, capsys):
    bits, time, value = synthetic_eye(100e-12, 100e-12)
    keep = time < 20e-9
    write_table(tmp_path / "wave.dat", {"time": time[keep], "vj": value[keep], "din": value[keep] / 2})
    (tmp_path / "meta.txt").write_text("t_stop 5.8e-08\nui 4e-10\nt_start 1.5e-09\nn_ui 127\n")
    assert post_main(["post.py", "prbs", str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_post_prints_prbs_figures(tmp_path, capsys):
    bits, time, value = synthetic_eye(100e-12, 100e-12)
    source_time, source = nrz(bits, UI, 1e-9, 0, 1.8, 30e-12, 30e-12)
    grid = np.union1d(time, source_time)
    write_table(tmp_path / "wave.dat", {"time": grid, "vj": np.interp(grid, time, value),
                                        "din": np.interp(grid, source_time, source)})
    (tmp_path / "meta.txt").write_text(f"t_stop {grid[-1]}\nui 4e-10\nt_start 1.5e-09\nn_ui 127\n")
    assert post_main(["post.py", "prbs", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["swing_vpp"]) == pytest.approx(3.2, rel=0.005)
    assert float(printed["eye_width_ui"]) == pytest.approx(0.9, abs=0.01)
    assert float(printed["prbs_bit_errors"]) == 0


# STRESS: THE WORST DEVICE, TERMINAL PAIR AND SIDE IN EITHER ORDER

def stress_table(first, second):
    time = np.linspace(0, 1e-9, 11)
    zero = np.zeros_like(time)
    table = {"time": time, "g1": zero + first, "s1": zero, "d1": zero,
             "g2": zero, "s2": zero, "d2": zero + second}
    return table, [Device("MA", "g1", "s1", "d1"), Device("MB", "g2", "s2", "d2")]


@pytest.mark.parametrize("first, second, device, pair", [(2.0, 1.5, "MA", "vgs"), (1.5, 2.0, "MB", "vds")])
def test_worst_stress_in_both_orders(first, second, device, pair):
    table, devices = stress_table(first, second)
    worst = worst_stress(table, devices, np.ones(11, bool))
    assert worst.value == pytest.approx(max(first, second))
    assert worst.device == device
    assert worst.pair in (pair, "vgd")


def test_settled_stress_skips_only_100_ps_after_an_onset():
    time = np.arange(0, 2e-9, 10e-12)
    pad = np.where(time < 0.5e-9, 3.6, 0.0)
    pad = np.interp(time, [0, 0.5e-9, 0.55e-9, 2e-9], [3.6, 3.6, 0.0, 0.0])
    onsets = edge_onsets(time, pad, 0.0, 3.6)
    assert len(onsets) == 1
    assert onsets[0] == pytest.approx(0.5e-9 + 0.05e-9 * 0.1, abs=11e-12)
    gate = np.where((time > 0.52e-9) & (time < 0.58e-9), 2.5, 1.0)
    gate[np.argmin(np.abs(time - 1.5e-9))] = 2.0
    table = {"time": time, "g": gate, "s": np.zeros_like(time), "d": np.zeros_like(time)}
    settled = worst_stress(table, [Device("M", "g", "s", "d")], settled_mask(time, onsets, 0))
    peak = worst_stress(table, [Device("M", "g", "s", "d")], time >= 0)
    assert peak.value == pytest.approx(2.5)
    assert settled.value == pytest.approx(2.0)


@pytest.mark.parametrize("pad_value, expected", [(-0.01, -0.01), (3.61, -0.01)])
def test_pad_margin_below_ground_or_above_vddh(pad_value, expected):
    time = np.linspace(0, 1e-9, 5)
    pad = np.array([1.0, pad_value, 1.0, 1.0, 1.0])
    table = {"time": time, "pad": pad, "vddh": np.full(5, 3.6), "vj": pad}
    assert pad_margin(table, 0) == pytest.approx(expected)


@pytest.mark.parametrize("dip_at", [1, 3])
def test_junction_minimum_anywhere(dip_at):
    time = np.linspace(0, 1e-9, 5)
    vj = np.full(5, 1.0)
    vj[dip_at] = -0.02
    assert junction_min({"time": time, "vj": vj}, 0) == pytest.approx(-0.02)


# WAKE-UP

def wake_table(vl_settle_time, vl_after_ready=None):
    time = np.arange(0, 200e-9, 0.1e-9)
    en = np.where(time >= 10e-9, 1.8, 0.0)
    ready = np.where(time >= 90e-9, 1.8, 0.0)
    din = np.where(time >= 130e-9, 1.8, 0.0)
    vl = np.interp(time, [0, 10e-9, vl_settle_time, 200e-9], [0.0, 0.0, 0.75, 0.75])
    if vl_after_ready is not None:
        vl = np.where((time > 95e-9) & (time < 97e-9), vl_after_ready, vl)
    return {"time": time, "en": en, "ready": ready, "din": din, "vl": vl}


def test_wake_is_ready_when_vl_settles_first():
    wake = wake_time(wake_table(60e-9), 1.8)
    assert wake.ns == pytest.approx(80, abs=0.2)


def test_wake_refused_when_vl_settles_after_ready():
    with pytest.raises(MeasurementError, match="not settled at READY"):
        wake_time(wake_table(99e-9), 1.8)


def test_wake_refused_when_vl_leaves_the_band_after_ready():
    with pytest.raises(MeasurementError, match="not settled at READY"):
        wake_time(wake_table(60e-9, vl_after_ready=0.70), 1.8)

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from medring import plot  # noqa: E402
from medring.eye import count_bit_errors, measure_eye  # noqa: E402
from medring.post import OUTPUT_STAGE, burst  # noqa: E402
from medring.post import main as post_main  # noqa: E402
from medring.stress import (Device, edge_onsets, junction_min,  # noqa: E402
                            masked_share_limit, masked_time, pad_margin, settled_mask, worst_stress)
from medring.wake import wake_time  # noqa: E402
from medring.waveform import MeasurementError, read_record, read_table  # noqa: E402
from synthetic import burst_run, nrz, prbs7, set_pulse, write_run, write_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 400e-12
LOW, HIGH = 0.2, 3.4


def synthetic_eye(rise, fall, shift=None, count=140, bits=None, t_start=1.5e-9, n_ui=127):
    """Eye of a PRBS7 NRZ record against its source, sent 150 ps ahead of it."""
    bits = prbs7(count) if bits is None else bits
    time, value = nrz(bits, UI, 1e-9, LOW, HIGH, rise, fall, shift)
    return measure_against_source(bits, time, value, t_start, n_ui)


def measure_against_source(bits, time, value, t_start=1.5e-9, n_ui=127):
    source_time, source = nrz(bits, UI, 1e-9 - 150e-12, 0, 1.8, 30e-12, 30e-12)
    grid = np.union1d(time, source_time)
    return measure_eye(grid, np.interp(grid, time, value), np.interp(grid, source_time, source), t_start, n_ui, UI)


def share_of_swing(level):
    return (level - LOW) / (HIGH - LOW)


def edge_shift(bits, rising=0.0, falling=0.0):
    """Delay of each edge by its direction, indexed as nrz() takes it."""
    step = np.diff(np.concatenate([[bits[0]], bits]))
    return np.where(step > 0, rising, np.where(step < 0, falling, 0.0))


# EYE: CROSSING AND WIDTH
# Linear ramps of 100 ps: an edge spends 40 ps inside +-20% of the swing, so
# an eye of equal edges reads (400 - 40) / 400 = 0.90 UI. Each width case also
# tells a band of half or twice the size apart (0.95 and 0.80 UI).

def test_linear_edges_read_their_known_eye():
    eye = synthetic_eye(100e-12, 100e-12)
    assert eye.width_ui == pytest.approx(0.90, abs=0.01)
    assert eye.swing == pytest.approx(HIGH - LOW, rel=0.005)
    assert share_of_swing(eye.crossing_level) == pytest.approx(0.5, abs=0.01)
    assert eye.height == pytest.approx(HIGH - LOW, rel=0.005)
    assert eye.errors == 0
    assert eye.rising > 20 and eye.falling > 20


def test_late_rising_edges_move_the_crossing_not_the_width():
    # Rising ramps 20 ps late meet the falling ones at 60 ps, 40% of the swing.
    bits = prbs7(140)
    eye = synthetic_eye(100e-12, 100e-12, edge_shift(bits, rising=20e-12), bits=bits)
    assert share_of_swing(eye.crossing_level) == pytest.approx(0.40, abs=0.01)
    assert eye.width_ui == pytest.approx(0.90, abs=0.01)


@pytest.mark.parametrize("rise, fall, level_share", [(60e-12, 100e-12, 0.625), (100e-12, 60e-12, 0.375)])
def test_unequal_edges_in_both_orders(rise, fall, level_share):
    # Rising and falling ramps cross at tf/(tr+tf) of the swing; both orders leave 40 ps in the band.
    eye = synthetic_eye(rise, fall)
    assert share_of_swing(eye.crossing_level) == pytest.approx(level_share, abs=0.01)
    assert eye.width_ui == pytest.approx(0.90, abs=0.01)


def test_alternating_jitter_closes_the_eye_by_its_peak_to_peak():
    # Every other edge of each direction 10 ps early, the rest 10 ps late, so
    # the mean traces still meet at mid-swing and the eye loses 20 ps.
    bits = prbs7(140)
    step = np.diff(np.concatenate([[bits[0]], bits]))
    shift = np.zeros(bits.size)
    for sense in (1, -1):
        edges = np.nonzero(step == sense)[0]
        shift[edges] = np.where(np.arange(edges.size) % 2 == 0, 10e-12, -10e-12)
    eye = synthetic_eye(100e-12, 100e-12, shift, bits=bits)
    assert share_of_swing(eye.crossing_level) == pytest.approx(0.5, abs=0.01)
    assert eye.width_ui == pytest.approx((400 - 40 - 20) / 400, abs=0.01)


def test_pattern_dependent_rising_edges_cross_where_the_mean_traces_meet():
    # Rising edges after three or more zeros are 24 ps late. In the linear
    # part the mean rising ramp is late by the mean delay d, so the mean traces
    # meet at 50% - d / 2 per 100 ps of ramp.
    bits = prbs7(140)
    shift = np.zeros(bits.size)
    for index in range(3, bits.size):
        if bits[index] == 1 and not bits[index - 3:index].any():
            shift[index] = 24e-12
    eye = synthetic_eye(100e-12, 100e-12, shift, bits=bits)
    step = np.diff(np.concatenate([[bits[0]], bits]))
    first = int(np.ceil((1.5e-9 - 1e-9) / UI))
    window = slice(first + 1, first + 127)
    delays = shift[window][step[window] > 0]
    assert 0.1 < np.count_nonzero(delays) / delays.size < 0.5
    assert share_of_swing(eye.crossing_level) == pytest.approx(0.5 - delays.mean() / 200e-12, abs=0.03)
    # The late edges open the band 24 ps later and the on-time ones close it
    assert eye.width_ui == pytest.approx((400 - 40 - 24) / 400, abs=0.01)


@pytest.mark.parametrize("late, level_share", [(50e-12, 0.25), (76e-12, 0.12)])
def test_crossing_low_in_the_swing_is_measured(late, level_share):
    bits = prbs7(140)
    eye = synthetic_eye(100e-12, 100e-12, edge_shift(bits, rising=late), bits=bits)
    assert share_of_swing(eye.crossing_level) == pytest.approx(level_share, abs=0.01)


def test_crossing_near_a_level_is_refused():
    # Rising edges 90 ps late meet the falling ones at 5% of the swing.
    bits = prbs7(140)
    with pytest.raises(MeasurementError, match="within 10% of a level"):
        synthetic_eye(100e-12, 100e-12, edge_shift(bits, rising=90e-12), bits=bits)


def test_bits_are_counted_where_the_eye_is_refused():
    # Rising edges 90 ps late put the crossing at 5% of the swing, but every
    # bit still lies on its side of mid-swing at the centre; a lone one that
    # stops at 15% does not.
    bits = prbs7(140)
    time, value = nrz(bits, UI, 1e-9, LOW, HIGH, 100e-12, 100e-12, edge_shift(bits, rising=90e-12))
    source_time, source = nrz(bits, UI, 1e-9 - 150e-12, 0, 1.8, 30e-12, 30e-12)
    grid = np.union1d(time, source_time)
    errors, lag, swing = count_bit_errors(grid, np.interp(grid, time, value), np.interp(grid, source_time, source),
                                          1.5e-9, 127, UI)
    assert (errors, swing) == (0, pytest.approx(HIGH - LOW, rel=0.01))
    _, time, value = lone_bit(bits, 0.15)
    grid = np.union1d(time, source_time)
    errors, _, _ = count_bit_errors(grid, np.interp(grid, time, value), np.interp(grid, source_time, source),
                                    1.5e-9, 127, UI)
    assert errors == 1


def test_record_with_rising_edges_only_is_refused():
    # The source toggles early on; the measured window sees one rising edge.
    bits = np.concatenate([np.arange(10) % 2, np.zeros(70, int), np.ones(70, int)])
    with pytest.raises(MeasurementError, match="0 falling"):
        synthetic_eye(100e-12, 100e-12, bits=bits, count=bits.size, t_start=12e-9, n_ui=100)


def lone_bit(bits, height):
    """The first lone one of bits, after 20 UI, as an index, with the waveform stopping at height of the swing."""
    index = next(k for k in range(20, bits.size - 1) if bits[k - 1:k + 2].tolist() == [0, 1, 0])
    time, value = nrz(bits, UI, 1e-9, LOW, HIGH, 100e-12, 100e-12)
    begin, end = 1e-9 + index * UI, 1e-9 + (index + 1) * UI + 100e-12
    inside = (time > begin) & (time < end)
    value[inside] = LOW + height * (value[inside] - LOW)
    return index, time, value


def test_lone_one_that_stops_short_closes_the_eye():
    bits = prbs7(140)
    _, time, value = lone_bit(bits, 0.15)
    eye = measure_against_source(bits, time, value)
    assert eye.errors == 1
    assert eye.width_ui == 0


def test_height_is_the_inner_opening_not_the_mean_levels():
    # A lone one at 80% leaves the inner opening at 80% of the swing while the means hardly move.
    bits = prbs7(140)
    _, time, value = lone_bit(bits, 0.8)
    eye = measure_against_source(bits, time, value)
    assert eye.errors == 0
    assert eye.height == pytest.approx(0.8 * (HIGH - LOW), rel=0.01)
    assert eye.swing == pytest.approx(HIGH - LOW, rel=0.01)


def test_one_late_edge_early_or_late_in_the_pattern():
    widths = []
    for index in (6, 104):
        shift = np.zeros(140)
        shift[index] = 30e-12
        bits = prbs7(140)
        assert bits[index] != bits[index - 1]
        widths.append(synthetic_eye(100e-12, 100e-12, shift, bits=bits).width_ui)
    assert widths[0] == pytest.approx(widths[1], abs=0.005)
    assert widths[0] == pytest.approx((400 - 40 - 30) / 400, abs=0.01)


@pytest.mark.parametrize("start_ui, n_ui", [(0.0, 127), (0.37, 127), (0.81, 127), (0.0, 254), (0.5, 200)])
def test_one_answer_whatever_the_window(start_ui, n_ui):
    bits = prbs7(300)
    shift = edge_shift(bits, rising=-15e-12)
    eye = synthetic_eye(80e-12, 120e-12, shift, count=300, bits=bits, t_start=1.5e-9 + start_ui * UI, n_ui=n_ui)
    reference = synthetic_eye(80e-12, 120e-12, shift, count=300, bits=bits)
    assert eye.crossing_level == pytest.approx(reference.crossing_level, abs=0.005)
    assert eye.width_ui == pytest.approx(reference.width_ui, abs=0.0051)
    assert np.mod(eye.crossing_phase + start_ui * UI, UI) == pytest.approx(reference.crossing_phase, abs=2e-12)


# BIT ERRORS

def errors_against_source(received_bits):
    """Bit errors and lag of a received NRZ against a PRBS7 source, on a shared time grid."""
    source_time, source = nrz(prbs7(140), UI, 1e-9, 0, 1.8, 30e-12, 30e-12)
    time, value = nrz(received_bits, UI, 1e-9 + 150e-12, LOW, HIGH, 80e-12, 80e-12)
    grid = np.union1d(source_time, time)
    eye = measure_eye(grid, np.interp(grid, time, value), np.interp(grid, source_time, source), 3e-9, 127, UI)
    return eye.errors, eye.lag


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


@pytest.mark.parametrize("delay", [1, 5])
def test_lock_lag_is_the_one_of_fewest_errors_early_or_late(delay):
    bits = prbs7(140)
    errors, lag = errors_against_source(np.concatenate([[bits[0]] * delay, bits[:-delay]]))
    assert errors == 0
    assert lag == delay


# FILES

def test_truncated_waveform_fails():
    with pytest.raises(MeasurementError, match="before the run's end"):
        read_table(CASES / "truncated.dat", ["vj", "din"], t_stop=60e-9)


def test_window_past_the_end_fails():
    table = read_table(CASES / "truncated.dat", ["vj", "din"])
    with pytest.raises(MeasurementError, match="not inside"):
        measure_eye(table["time"], table["vj"], table["din"], 0, 127, UI)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "absent.dat"])
def test_missing_or_garbled_file_fails(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name, ["vj", "din"])


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("0 0.2 0\n1e-10 0.2 0\n2e-10 0.2 0\n", "header"),
    ("time vj vj din\n0 0 0 0\n1e-10 0 0 0\n", "repeated"),
    ("time vj din\n0 0.2 0\n", "fewer than two samples"),
    ("time vj din\n0 0.2 0\n2e-10 0.2 0\n1e-10 0.2 0\n", "does not increase"),
    ("time vj din\n0 0.2 0\n1e-10 nan 0\n2e-10 0.2 0\n", "not finite"),
    ("time vj din\n0 0.2 0\n1e-10 0.2 0 0\n2e-10 0.2 0\n", "fields"),
])
def test_malformed_table_fails(tmp_path, text, message):
    (tmp_path / "wave.dat").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(tmp_path / "wave.dat", ["vj", "din"])


def test_repeated_time_keeps_the_later_sample(tmp_path):
    (tmp_path / "wave.dat").write_text("time vj din\n0 0.2 0\n1e-10 0.2 0\n1e-10 0.9 1.8\n2e-10 0.9 1.8\n")
    table = read_table(tmp_path / "wave.dat", ["vj", "din"])
    assert list(table["time"]) == [0, 1e-10, 2e-10]
    assert list(table["vj"]) == [0.2, 0.9, 0.9]


@pytest.mark.parametrize("text", ["ui = 4e-10\nt_stop = 5e-8 s\n", "ui = 4e-10\nt_stop = fifty\n"])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "meta.txt").write_text(text)
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "meta.txt", ["ui", "t_stop"])


def test_absent_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        read_record(tmp_path / "meta.txt", ["ui"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="missing columns"):
        read_table(CASES / "truncated.dat", ["vj", "pad"])


def test_record_without_a_key_fails(tmp_path):
    (tmp_path / "meta.txt").write_text("ui = 4e-10\nt_stop\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "meta.txt", ["ui", "t_stop"])


def test_post_fails_on_a_truncated_run(tmp_path, capsys):
    time, value = nrz(prbs7(140), UI, 1e-9, LOW, HIGH, 100e-12, 100e-12)
    keep = time < 20e-9
    write_table(tmp_path / "wave.dat", {"time": time[keep], "vj": value[keep], "din": value[keep] / 2})
    (tmp_path / "meta.txt").write_text("t_stop 5.8e-08\nui 4e-10\nt_start 1.5e-09\nn_ui 127\n")
    assert post_main(["post.py", "prbs", str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_post_prints_prbs_figures(tmp_path, capsys):
    bits = prbs7(140)
    time, value = nrz(bits, UI, 1e-9 + 150e-12, LOW, HIGH, 100e-12, 100e-12)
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


# STRESS: THE WORST DEVICE, TERMINAL PAIR AND TIME IN EITHER ORDER

# Gate, source and drain levels at which one pair alone reads 2 V, with either sign
PAIR_LEVELS = {
    "vgs": [(2.0, 0.0, 1.0), (0.0, 2.0, 1.0)],
    "vds": [(1.0, 0.0, 2.0), (1.0, 2.0, 0.0)],
    "vgd": [(1.0, 0.0, -1.0), (0.0, -1.0, -2.0)],
}


def constant_table(levels, count=11):
    time = np.linspace(0, 1e-9, count)
    table = {"time": time}
    for name, level in levels.items():
        table[name] = np.full(count, float(level))
    return table


@pytest.mark.parametrize("pair", ["vgs", "vds", "vgd"])
@pytest.mark.parametrize("polarity", [0, 1])
def test_each_terminal_pair_is_judged(pair, polarity):
    gate, source, drain = PAIR_LEVELS[pair][polarity]
    table = constant_table({"g": gate, "s": source, "d": drain})
    worst = worst_stress(table, [Device("M", "g", "s", "d")], np.ones(11, bool))
    assert worst.value == pytest.approx(2.0)
    assert worst.pair == pair


@pytest.mark.parametrize("first, second, device", [(2.0, 1.5, "MA"), (1.5, 2.0, "MB")])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_device_in_both_orders(first, second, device, reverse):
    table = constant_table({"g1": first, "g2": second, "s": 0.0, "d": 0.5})
    devices = [Device("MA", "g1", "s", "d"), Device("MB", "g2", "s", "d")]
    worst = worst_stress(table, devices[::-1] if reverse else devices, np.ones(11, bool))
    assert (worst.value, worst.device, worst.pair) == (pytest.approx(max(first, second)), device, "vgs")


@pytest.mark.parametrize("early, late", [(2.0, 1.5), (1.5, 2.0)])
def test_worst_time_in_both_orders(early, late):
    table = constant_table({"g": 1.0, "s": 0.0, "d": 0.0})
    table["g"][3], table["g"][7] = early, late
    worst = worst_stress(table, [Device("M", "g", "s", "d")], np.ones(11, bool))
    assert worst.value == pytest.approx(2.0)
    assert worst.time == pytest.approx(table["time"][3 if early > late else 7])


def test_stress_outside_the_mask_is_ignored():
    table = constant_table({"g": 1.0, "s": 0.0, "d": 0.0})
    table["g"][2] = 3.0
    mask = table["time"] >= table["time"][4]
    assert worst_stress(table, [Device("M", "g", "s", "d")], mask).value == pytest.approx(1.0)


def test_device_with_an_absent_net_is_refused():
    table = constant_table({"g": 1.0, "s": 0.0, "d": 0.0})
    with pytest.raises(MeasurementError, match=r"MT \(tp\)"):
        worst_stress(table, [Device("M", "g", "s", "d"), Device("MT", "tp", "s", "d")], np.ones(11, bool))


# EDGE ONSETS AND THE SETTLED WINDOW

EDGE_LOW, EDGE_HIGH, EDGE_START = 0.2, 3.4, 0.5e-9
ONSET_SHARE = 0.1  # of the swing, from the level the pad leaves


def one_edge(sense, ramp=200e-12, top=1.0, drive_until=None):
    """A pad with a single linear edge from EDGE_START, on a 2 ps grid, and its DRV_EN."""
    time = np.arange(1000) * 2e-12
    share = top * np.interp(time, [EDGE_START, EDGE_START + ramp], [0, 1])
    pad = EDGE_LOW + (EDGE_HIGH - EDGE_LOW) * (share if sense > 0 else 1 - share)
    enabled = np.ones(time.size, bool) if drive_until is None else time < drive_until
    return time, pad, enabled


def onsets_of(time, pad, enabled):
    return edge_onsets(time, pad, EDGE_LOW, EDGE_HIGH, UI, enabled)


@pytest.mark.parametrize("sense", [1, -1])
def test_onset_at_a_tenth_of_the_swing(sense):
    onsets = onsets_of(*one_edge(sense))
    assert onsets == pytest.approx([EDGE_START + ONSET_SHARE * 200e-12], abs=0.5e-12)


@pytest.mark.parametrize("pair", ["vgs", "vds", "vgd"])
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("after, settled", [(90e-12, 1.0), (110e-12, 2.0)])
def test_spike_masked_only_within_100_ps_of_an_onset(pair, sense, after, settled):
    time, pad, enabled = one_edge(sense)
    onsets = onsets_of(time, pad, enabled)
    table = {"time": time, "g": np.full(time.size, 1.0), "s": np.zeros(time.size), "d": np.full(time.size, 0.5)}
    spike = np.argmin(np.abs(time - (EDGE_START + ONSET_SHARE * 200e-12 + after)))
    gate, source, drain = PAIR_LEVELS[pair][0]
    table["g"][spike], table["s"][spike], table["d"][spike] = gate, source, drain
    device = [Device("M", "g", "s", "d")]
    begin = 0.1e-9
    assert worst_stress(table, device, time >= begin).value == pytest.approx(2.0)
    worst = worst_stress(table, device, settled_mask(time, onsets, begin))
    assert worst.value == pytest.approx(settled)
    if settled == 2.0:
        assert worst.pair == pair


@pytest.mark.parametrize("level", [EDGE_LOW + ONSET_SHARE * (EDGE_HIGH - EDGE_LOW),
                                   EDGE_HIGH - ONSET_SHARE * (EDGE_HIGH - EDGE_LOW)])
def test_chattering_pad_gives_no_onset_and_a_stuck_stress_stays(level):
    time = np.arange(2000) * 10e-12
    pad = level + 5e-3 * np.where(np.arange(2000) % 2 == 0, 1, -1)
    onsets = onsets_of(time, pad, np.ones(2000, bool))
    assert onsets.size == 0
    table = {"time": time, "g": np.full(2000, 2.05), "s": np.zeros(2000), "d": np.full(2000, 1.0)}
    settled = worst_stress(table, [Device("M", "g", "s", "d")], settled_mask(time, onsets, 1e-9))
    assert settled.value == pytest.approx(2.05)


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("drive_until", [0.3e-9, 0.6e-9])
def test_edge_without_drv_en_to_its_end_gives_no_onset(sense, drive_until):
    assert onsets_of(*one_edge(sense, drive_until=drive_until)).size == 0


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("ramp, count", [(450e-12, 1), (550e-12, 0)])
def test_edge_must_complete_within_one_ui(sense, ramp, count):
    # The pad crosses from 10% to 90% of its swing in 0.8 of the ramp
    assert onsets_of(*one_edge(sense, ramp=ramp)).size == count


@pytest.mark.parametrize("sense", [1, -1])
def test_edge_that_stops_short_gives_no_onset(sense):
    assert onsets_of(*one_edge(sense, top=0.85)).size == 0


@pytest.mark.parametrize("sense", [1, -1])
def test_glitch_across_the_threshold_before_an_edge_counts_once(sense):
    time, pad, enabled = one_edge(sense)
    step = (EDGE_HIGH - EDGE_LOW) * 0.15 * sense
    glitch = (time > EDGE_START - 150e-12) & (time < EDGE_START - 120e-12)
    pad[glitch] += step
    assert onsets_of(time, pad, enabled) == pytest.approx([EDGE_START + ONSET_SHARE * 200e-12], abs=0.5e-12)


def test_masked_time_counts_overlapping_windows_once():
    onsets = np.array([1.0e-9, 1.05e-9, 1.3e-9])
    assert masked_time(onsets, 0, 2e-9) == pytest.approx(250e-12)
    assert masked_time(onsets, 1.02e-9, 1.35e-9) == pytest.approx(180e-12)


def test_masked_share_limit_of_prbs7_at_2g5():
    assert masked_share_limit(UI) == pytest.approx(64 / 127 * 0.25)


# PAD AND JUNCTION

def pad_table(events, begin_dip=None):
    time = np.linspace(0, 1e-9, 11)
    pad = np.full(11, 1.0)
    for index, value in events:
        pad[index] = value
    if begin_dip is not None:
        pad[1] = begin_dip
    return {"time": time, "pad": pad, "vddh": np.full(11, 3.6), "vj": pad}


@pytest.mark.parametrize("below, above, expected", [(-0.02, 3.61, -0.02), (-0.01, 3.62, -0.02)])
@pytest.mark.parametrize("below_first", [True, False])
def test_pad_margin_below_ground_or_above_vddh(below, above, expected, below_first):
    events = [(4, below), (8, above)] if below_first else [(4, above), (8, below)]
    assert pad_margin(pad_table(events), 0) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(-0.02, -0.01), (-0.01, -0.02)])
def test_junction_minimum_in_both_orders(first, second):
    table = pad_table([(4, first), (8, second)])
    assert junction_min(table, 0) == pytest.approx(-0.02)


def test_pad_and_junction_ignore_time_before_their_start():
    table = pad_table([(6, -0.01)], begin_dip=-0.3)
    begin = table["time"][3]
    assert pad_margin(table, begin) == pytest.approx(-0.01)
    assert junction_min(table, begin) == pytest.approx(-0.01)


# WAKE-UP

def wake_table(vl_settle_time, offset=0.0, offset_from=85e-9, offset_to=92e-9):
    time = np.arange(0, 200e-9, 0.1e-9)
    en = np.where(time >= 10e-9, 1.8, 0.0)
    ready = np.where(time >= 90e-9, 1.8, 0.0)
    din = np.where(time >= 130e-9, 1.8, 0.0)
    vl = np.interp(time, [0, 10e-9, vl_settle_time, 200e-9], [0.0, 0.0, 0.75, 0.75])
    vl = np.where((time > offset_from) & (time < offset_to), vl + offset, vl)
    return {"time": time, "en": en, "ready": ready, "din": din, "vl": vl}


def test_wake_is_ready_when_vl_settles_first():
    wake = wake_time(wake_table(60e-9), 1.8)
    assert wake.ns == pytest.approx(80, abs=0.2)
    assert wake.vl_final == pytest.approx(0.75)


def test_wake_refused_when_vl_settles_after_ready():
    with pytest.raises(MeasurementError, match="not settled at READY"):
        wake_time(wake_table(99e-9), 1.8)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset_from, offset_to", [(85e-9, 92e-9), (95e-9, 97e-9)])
def test_vl_15_mv_off_is_in_band_and_25_mv_is_not(sign, offset_from, offset_to):
    wake = wake_time(wake_table(60e-9, sign * 15e-3, offset_from, offset_to), 1.8)
    assert wake.ns == pytest.approx(80, abs=0.2)
    with pytest.raises(MeasurementError, match="not settled at READY"):
        wake_time(wake_table(60e-9, sign * 25e-3, offset_from, offset_to), 1.8)


# BURST RUN THROUGH POST

def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def planted_burst():
    """A synthetic burst with an M2 gate dip inside an edge window, M3 drain dips
    90 ps and 110 ps after rising onsets, and a pad dip before stress_from."""
    columns, record, rising, falling = burst_run()
    onset = ONSET_SHARE * 80e-12
    first, second, third = rising[10], rising[20], rising[30]
    set_pulse(columns, "pc", first + 84e-12, first + 96e-12, 1.16)
    set_pulse(columns, "xn", second + onset + 108e-12, second + onset + 112e-12, 3.55 - 1.93)
    set_pulse(columns, "xn", third + onset + 88e-12, third + onset + 92e-12, 3.55 - 2.05)
    set_pulse(columns, "pad", 1.0e-9, 1.04e-9, -0.3)
    set_pulse(columns, "vj", 1.0e-9, 1.04e-9, -0.3)
    return columns, record, rising, falling


def run_post(folder, capsys):
    status = post_main(["post.py", "burst", str(folder)])
    return status, capsys.readouterr().out


def test_burst_figures_through_post(tmp_path, capsys):
    columns, record, rising, falling = planted_burst()
    write_run(tmp_path, columns, record)
    status, out = run_post(tmp_path, capsys)
    assert status == 0, out
    printed = figures(out)
    assert printed["wake_ns"] == pytest.approx(40, abs=0.1)
    assert printed["vl_final_v"] == pytest.approx(0.2, abs=1e-3)
    assert printed["bit_errors"] == 0
    assert printed["burst_swing_vpp"] == pytest.approx(3.35, rel=0.005)
    assert printed["stress_peak_v"] == pytest.approx(2.44, abs=1e-3)
    assert "stress peak at M2 vgs" in out
    assert printed["stress_settled_v"] == pytest.approx(1.93, abs=1e-3)
    assert "stress settled worst at M3 vds" in out
    assert printed["pad_margin_v"] == pytest.approx(0.05, abs=1e-4)
    assert printed["junction_min_v"] == pytest.approx(0.2, abs=1e-4)
    assert printed["edges"] == rising.size + falling.size
    driven = columns["time"][-1] - 10e-9 - 41e-9
    share = 100 * (rising.size + falling.size) * 100e-12 / driven
    assert printed["stress_masked_pct"] == pytest.approx(share, rel=0.01)
    assert "measurement failed" not in out


def test_burst_judges_m1_from_vddh_and_the_junction_apart_from_the_pad(tmp_path, capsys):
    # GP dips to 1.5 V while the pad is low: only M1, whose source is VDDH,
    # sees 2.1 V. The junction alone dips to 0.12 V while the pad stays at VL.
    columns, record, _, falling = burst_run()
    onset = ONSET_SHARE * 80e-12
    set_pulse(columns, "gp", falling[5] + onset + 150e-12, falling[5] + onset + 170e-12, 1.5)
    set_pulse(columns, "vj", falling[8] + onset + 150e-12, falling[8] + onset + 170e-12, 0.12)
    write_run(tmp_path, columns, record)
    status, out = run_post(tmp_path, capsys)
    assert status == 0, out
    printed = figures(out)
    assert printed["stress_settled_v"] == pytest.approx(2.1, abs=1e-3)
    assert "stress settled worst at M1 vgs" in out
    assert printed["junction_min_v"] == pytest.approx(0.12, abs=1e-3)
    assert printed["pad_margin_v"] == pytest.approx(0.05, abs=1e-4)


def test_burst_chattering_pad_hides_no_stuck_stress(tmp_path, capsys):
    columns, record, rising, falling = burst_run()
    quiet = (columns["time"] > 42e-9) & (columns["time"] < 66e-9)
    threshold = 3.55 - ONSET_SHARE * 3.35
    columns["pad"][quiet] = threshold + 5e-3 * np.where(np.arange(quiet.sum()) % 2 == 0, 1, -1)
    columns["gp"][quiet] = 3.6 - 2.05
    write_run(tmp_path, columns, record)
    status, out = run_post(tmp_path, capsys)
    assert status == 0, out
    printed = figures(out)
    assert printed["stress_settled_v"] == pytest.approx(2.05, abs=1e-3)
    assert printed["edges"] == rising.size + falling.size


def test_burst_settled_figure_refused_when_edges_mask_too_much(tmp_path, capsys):
    # A 1010 pattern makes an edge every UI, twice the density of PRBS7
    columns, record, _, _ = burst_run(bits=np.arange(400) % 2)
    write_run(tmp_path, columns, record)
    status, out = run_post(tmp_path, capsys)
    printed = figures(out)
    assert printed["stress_masked_pct"] > 100 * masked_share_limit(UI)
    assert "stress_settled_v" not in printed
    assert "measurement failed, stress_settled" in out
    assert "stress_peak_v" in printed


def test_burst_refuses_a_device_whose_nets_are_not_written(tmp_path):
    columns, record, _, _ = burst_run()
    write_run(tmp_path, columns, record)
    devices = OUTPUT_STAGE + (Device("MT0", gate="tp0", source="vddh", drain="yp"),)
    with pytest.raises(MeasurementError, match=r"MT0 \(tp0\)"):
        burst(tmp_path, devices)


def test_burst_refuses_a_device_listed_twice(tmp_path):
    columns, record, _, _ = burst_run()
    write_run(tmp_path, columns, record)
    with pytest.raises(MeasurementError, match="listed twice"):
        burst(tmp_path, OUTPUT_STAGE + OUTPUT_STAGE[:1])


@pytest.mark.parametrize(
    "part, key, message",
    [("column", "drv_en", "drv_en"), ("column", "pc", "pc"), ("column", "vj", "vj"),
     ("record", "stress_from", "missing keys ['stress_from']"),
     ("record", "vdd", "missing keys ['vdd']"),
     ("record", "n_bits", "missing keys ['n_bits']")],
)
def test_burst_without_a_column_or_record_key_fails(tmp_path, capsys, part, key, message):
    columns, record, _, _ = burst_run()
    del (columns if part == "column" else record)[key]
    write_run(tmp_path, columns, record)
    status, out = run_post(tmp_path, capsys)
    assert status == 1
    assert message in out
    if part == "column":
        assert "measurement failed" in out


def test_burst_truncated_run_fails(tmp_path, capsys):
    columns, record, _, _ = burst_run()
    keep = columns["time"] < 100e-9
    write_run(tmp_path, {name: values[keep] for name, values in columns.items()}, record)
    status, out = run_post(tmp_path, capsys)
    assert status == 1
    assert "before the run's end" in out


def test_post_without_a_run_folder_fails(tmp_path, capsys):
    assert post_main(["post.py", "burst", str(tmp_path / "absent")]) == 1
    assert "no run folder" in capsys.readouterr().err


# EYE DIAGRAM

def test_plot_draws_the_burst_eye(tmp_path):
    columns, record, _, _ = burst_run()
    write_run(tmp_path, columns, record)
    output = tmp_path / "eye.png"
    assert plot.main(["plot.py", str(tmp_path), str(output), "synthetic burst"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_fails_clearly_without_matplotlib(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    assert plot.main(["plot.py", str(tmp_path), str(tmp_path / "eye.png"), "title"]) == 1
    assert "matplotlib is not installed" in capsys.readouterr().err


def test_plot_of_a_missing_run_fails(tmp_path, capsys):
    assert plot.main(["plot.py", str(tmp_path / "absent"), str(tmp_path / "eye.png"), "title"]) == 1
    assert "plot failed" in capsys.readouterr().err

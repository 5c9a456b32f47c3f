import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from medring.post import main as post_main  # noqa: E402
from medring.waveform import figures_of  # noqa: E402
from synthetic import edge_run, set_pulse, write_run, write_table  # noqa: E402

VDD, VDDH, VL, PAD_HIGH = 1.8, 3.6, 0.2, 3.55
RAMP = 60e-12
STEP = 0.1 * (VDDH - VL)


def onset_of(start):
    """Where a synthetic edge has left its rail by 10% of VDDH - VL."""
    return start + RAMP * STEP / (PAD_HIGH - VL)


def run_post(folder, capsys):
    code = post_main(["post.py", "edge", str(folder)])
    lines = capsys.readouterr().out.splitlines()
    return code, lines, figures_of(lines)


def spikes(columns, name, onset, levels):
    """Short pulses on one column, 90 and 110 ps after an onset."""
    for delay, level in zip((90e-12, 110e-12), levels):
        set_pulse(columns, name, onset + delay - 1e-12, onset + delay + 1e-12, level)


def check_intact(folder, capsys):
    code, _, figures = run_post(folder, capsys)
    assert code == 0
    assert figures["stress_settled_v"] == pytest.approx(1.9, abs=1e-6)


# KNOWN ANSWERS OF A QUIET RUN

def test_quiet_run_reads_its_known_figures(tmp_path, capsys):
    columns, record, edges = edge_run()
    write_run(tmp_path, columns, record)
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 0
    # The ringing 70 ps after the first onset is peak only, the one at 150 ps is settled
    assert figures["stress_peak_v"] == pytest.approx(2.03, abs=1e-6)
    assert figures["stress_settled_v"] == pytest.approx(1.9, abs=1e-6)
    assert figures["predriver_stress_peak_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["predriver_stress_settled_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["pulse_stress_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["pad_margin_v"] == pytest.approx(VDDH - PAD_HIGH, abs=1e-6)
    assert figures["junction_min_v"] == pytest.approx(VL, abs=1e-6)
    assert figures["well_forward_v"] == pytest.approx(0, abs=1e-6)
    # Seven windows of 100 ps in the driven time from 0.6 ns
    assert figures["stress_masked_pct"] == pytest.approx(100 * 7 * 100e-12 / (record["t_stop"] - 0.6e-9),
                                                         rel=1e-3)
    printed = [line for line in lines if line.startswith("edge ")]
    assert len(printed) == 7
    for line, (start, falling) in zip(printed, edges):
        assert ("falls" if falling else "rises") in line
        assert float(line.split()[-2]) == pytest.approx(onset_of(start) * 1e9, abs=1e-3)


# EDGE WINDOWS

def test_first_edge_after_drv_en_has_its_window(tmp_path, capsys):
    columns, record, edges = edge_run()
    onset = onset_of(edges[0][0])
    spikes(columns, "vl", onset, (VDD - 2.05, VDD - 2.0))
    write_run(tmp_path, columns, record)
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["stress_peak_v"] == pytest.approx(2.05, abs=1e-6)
    assert figures["stress_settled_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["predriver_stress_settled_v"] == pytest.approx(VDD, abs=1e-6)
    worst = next(line for line in lines if line.startswith("stress settled worst at"))
    assert worst.split()[4:6] == ["M4", "vgs"]
    assert float(worst.split()[6]) == pytest.approx((onset + 110e-12) * 1e9, abs=2e-3)


@pytest.mark.parametrize("index, falling", [(1, False), (2, True)])
def test_data_edge_of_each_direction_has_its_window(tmp_path, capsys, index, falling):
    columns, record, edges = edge_run()
    start, direction = edges[index]
    assert direction == falling
    onset = onset_of(start)
    spikes(columns, "vl", onset, (VDD - 2.05, VDD - 2.0))
    write_run(tmp_path, columns, record)
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["stress_peak_v"] == pytest.approx(2.05, abs=1e-6)
    assert figures["stress_settled_v"] == pytest.approx(2.0, abs=1e-6)
    worst = next(line for line in lines if line.startswith("stress settled worst at"))
    assert float(worst.split()[6]) == pytest.approx((onset + 110e-12) * 1e9, abs=2e-3)


def test_predriver_spike_reaches_only_the_predriver_figures(tmp_path, capsys):
    # K above VDDH: MNK's drain to source, a net that no stack device has
    columns, record, edges = edge_run()
    onset = onset_of(edges[0][0])
    spikes(columns, "ph_k", onset, (VDD + 2.05, VDD + 2.0))
    write_run(tmp_path, columns, record)
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["predriver_stress_peak_v"] == pytest.approx(2.05, abs=1e-6)
    assert figures["predriver_stress_settled_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["stress_peak_v"] == pytest.approx(2.03, abs=1e-6)
    assert figures["stress_settled_v"] == pytest.approx(1.9, abs=1e-6)
    assert figures["pulse_stress_v"] == pytest.approx(VDD, abs=1e-6)
    worst = next(line for line in lines if line.startswith("predriver stress settled worst at"))
    assert worst.split()[5:7] == ["xph.MNK", "vds"]


def test_carry_and_well_figures_take_their_own_devices(tmp_path, capsys):
    # MCU's gate 0.3 V below ground, and the pad 0.3 V above YP on a settled one level
    columns, record, edges = edge_run()
    write_run(tmp_path, columns, record)
    check_intact(tmp_path, capsys)
    quiet = onset_of(edges[1][0]) + 1e-9
    set_pulse(columns, "ph_vb", quiet - 1e-12, quiet + 1e-12, -0.3)
    set_pulse(columns, "pad", quiet + 50e-12, quiet + 52e-12, VDDH + 0.3)
    write_run(tmp_path, columns, record)
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["pulse_stress_v"] == pytest.approx(VDD + 0.3, abs=1e-6)
    assert figures["well_forward_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["pad_margin_v"] == pytest.approx(-0.3, abs=1e-6)
    assert any(line.startswith("well forward worst at M2 drain forward") for line in lines)
    assert any(line.startswith("pad margin at pad below VDDH") for line in lines)
    assert figures["stress_settled_v"] == pytest.approx(VDDH + 0.3 - VDD, abs=1e-6)


# REFUSALS

def test_missing_device_net_is_refused(tmp_path, capsys):
    columns, record, _ = edge_run()
    write_run(tmp_path, columns, record)
    check_intact(tmp_path, capsys)
    del columns["ph_k"]
    write_table(tmp_path / "wave.dat", columns)
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 1
    assert any(line.startswith("measurement failed") and "xph.MPK (ph_k)" in line for line in lines)
    assert "predriver_stress_settled_v" not in figures


def test_truncated_wave_is_refused(tmp_path, capsys):
    columns, record, _ = edge_run()
    write_run(tmp_path, columns, record)
    check_intact(tmp_path, capsys)
    rows = (tmp_path / "wave.dat").read_text().splitlines()
    (tmp_path / "wave.dat").write_text("\n".join(rows[:len(rows) * 2 // 3]) + "\n")
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 1
    assert any(line.startswith("measurement failed") and "before the run's end" in line for line in lines)
    assert not figures


def test_first_edge_that_never_comes_is_a_failure(tmp_path, capsys):
    columns, record, _ = edge_run()
    write_run(tmp_path, columns, record)
    check_intact(tmp_path, capsys)
    # Held high past the first data edge's reading, so the edge after DRV_EN is lost
    columns, record, _ = edge_run(first_edge=record["tdata"] + 0.4e-9)
    write_run(tmp_path, columns, record)
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 1
    assert any(line.startswith("measurement failed") and "does not fall" in line for line in lines)
    assert "stress_settled_v" not in figures


def test_lone_zero_short_of_its_rail_keeps_its_windows(tmp_path, capsys):
    # The lone zero reaches 40% of the swing; its edges start from the levels held before them
    columns, record, edges = edge_run(lone_zero=0.6)
    (fall, falling), (rise, rising) = edges[4], edges[5]
    assert falling and not rising
    partial = RAMP * STEP / (0.4 * (PAD_HIGH - VL))
    spikes(columns, "vl", rise + partial, (VDD - 2.05, VDD - 2.0))
    write_run(tmp_path, columns, record)
    code, lines, figures = run_post(tmp_path, capsys)
    assert code == 0
    printed = [line for line in lines if line.startswith("edge data")]
    assert float(printed[3].split()[-2]) == pytest.approx((fall + partial) * 1e9, abs=1e-3)
    assert float(printed[4].split()[-2]) == pytest.approx((rise + partial) * 1e9, abs=1e-3)
    assert figures["stress_peak_v"] == pytest.approx(2.05, abs=1e-6)
    assert figures["stress_settled_v"] == pytest.approx(2.0, abs=1e-6)

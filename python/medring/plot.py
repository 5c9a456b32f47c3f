"""Eye diagram of a burst or prbs run folder.

Usage: plot.py RUN_FOLDER OUTPUT.png TITLE
"""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from medring.eye import BAND, POINTS_PER_UI, fold, measure_eye  # noqa: E402
from medring.wake import first_data_edge  # noqa: E402
from medring.waveform import MeasurementError, read_record, read_table  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        import matplotlib
    except ImportError:
        print("plot failed, matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    try:
        draw(Path(argv[1]), Path(argv[2]), argv[3])
    except MeasurementError as error:
        print(f"plot failed, {error}", file=sys.stderr)
        return 1
    return 0


def draw(folder, output, title):
    import matplotlib.pyplot as plt

    meta = read_record(folder / "meta.txt", ["t_stop", "ui"])
    ui = meta["ui"]
    if "n_bits" in meta:
        meta = read_record(folder / "meta.txt", ["t_stop", "ui", "n_bits", "vdd"])
        table = read_table(folder / "wave.dat", ["vj", "din", "en", "ready"], t_stop=meta["t_stop"])
        t_start, n_ui = first_data_edge(table, meta["vdd"]), int(meta["n_bits"])
    else:
        meta = read_record(folder / "meta.txt", ["t_stop", "ui", "t_start", "n_ui"])
        table = read_table(folder / "wave.dat", ["vj", "din"], t_stop=meta["t_stop"])
        t_start, n_ui = meta["t_start"], int(meta["n_ui"])

    time, vj = table["time"], table["vj"]
    eye = measure_eye(time, vj, table["din"], t_start, n_ui, ui)
    # Two UIs with the eye centre at 0.5 and 1.5
    shift = eye.centre_phase + ui / 2
    traces = fold(time, vj, t_start + shift, n_ui - 2, ui)
    pairs = np.hstack([traces[:-1], traces[1:]])
    phase = np.arange(2 * POINTS_PER_UI) / POINTS_PER_UI

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for trace in pairs:
        axes.plot(phase, trace, color="tab:blue", linewidth=0.5, alpha=0.3)
    for offset in (-1, 1):
        axes.axhline(eye.crossing_level + offset * BAND * eye.swing, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("junction reverse bias (V)")
    axes.set_title(f"{title}\nswing {eye.swing:.2f} Vpp, eye width {eye.width_ui:.2f} UI at 20% of swing")
    axes.set_xlim(0, 2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

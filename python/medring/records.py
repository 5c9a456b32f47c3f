"""Tables of doc/burst_records.md from the run folders of `make burst_records`.

Usage: records.py RUN_FOLDER...   (build/signoff/burstrec_BENCH)
"""

import hashlib
import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from medring.waveform import figures_of, markdown_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# COLUMNS OF EACH BENCH
COLUMNS = {
    "data_at_ready": [
        ("bit_errors", "Bit errors", 0),
        ("stress_peak_v", "Peak stress (V)", 3),
        ("stress_settled_v", "Settled stress (V)", 3),
        ("pad_margin_v", "Pad margin (V)", 4),
        ("junction_min_v", "Junction (V)", 4),
        ("ready_ns", "EN to READY (ns)", 1),
        ("vl_at_ready_error_mv", "VL at READY from burst mean (mV)", 1),
    ],
    "wake_short_powerdown": [
        ("second_wake_ns", "Second wake (ns)", 1),
        ("second_vl_at_en_error_mv", "VL at second EN from final (mV)", 1),
        ("second_bit_errors", "Second bit errors", 0),
        ("bit_errors", "First bit errors", 0),
        ("stress_peak_v", "Peak stress (V)", 3),
        ("stress_settled_v", "Settled stress (V)", 3),
        ("pad_margin_v", "Pad margin (V)", 4),
        ("junction_min_v", "Junction (V)", 4),
    ],
    "ffe_wake": [
        ("wake_ns", "Wake (ns)", 1),
        ("bit_errors", "Bit errors", 0),
        ("wake_stress_peak_v", "Wake peak stress (V)", 3),
        ("wake_stress_settled_v", "Wake settled stress (V)", 3),
        ("wake_pad_margin_v", "Wake pad margin (V)", 4),
        ("wake_junction_min_v", "Wake junction (V)", 4),
        ("stress_settled_v", "Run settled stress (V)", 3),
    ],
    "static_midnode": [
        ("stress_peak_v", "Peak stress (V)", 3),
        ("stress_settled_v", "Settled stress (V)", 3),
        ("pad_margin_v", "Pad margin (V)", 4),
        ("junction_min_v", "Junction (V)", 4),
    ],
}

PHASE_COLUMNS = [
    ("us", "Length (us)", 1, 1),
    ("yp_v", "YP at end (V)", 4, 1),
    ("yp_drift_mv", "YP drift (uV)", 2, 1e3),
    ("xn_v", "XN at end (V)", 4, 1),
    ("xn_drift_mv", "XN drift (uV)", 2, 1e3),
    ("stress_settled_v", "Settled stress (V)", 3, 1),
    ("stress_end_v", "Stress at end (V)", 3, 1),
    ("pad_margin_v", "Pad margin (V)", 4, 1),
    ("pad_v", "Pad at end (V)", 3, 1),
    ("junction_v", "Junction at end (V)", 3, 1),
]


def read_point(folder):
    """Figures, failure lines and run seconds of one run folder."""
    log = folder / "post.log"
    lines = log.read_text().splitlines() if log.is_file() else ["measurement failed, no post.log"]
    figures = figures_of(lines)
    failures = [line.removeprefix("measurement failed, ") for line in lines if line.startswith("measurement failed")]
    deck, run = folder / "run.sp", folder / "run.log"
    seconds = run.stat().st_mtime - deck.stat().st_mtime if deck.is_file() and run.is_file() else math.nan
    return figures, failures, seconds, circuit(folder / "cells.spice")


def circuit(path):
    """Eight hex digits of the leaf netlists that a run simulated, without signoff's first line that names the bench."""
    if not path.is_file():
        return "none"
    text = path.read_text().split("\n", 1)[-1]
    return hashlib.md5(text.encode()).hexdigest()[:8]


def point_key(name):
    corner, _, rest = name.partition("_vl_code_")
    order = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return order, float(rest.split("_")[0] or 0)


def shown(value, digits):
    if value is None or math.isnan(value):
        return "refused"
    return f"{value:.{digits}f}"


def bench_tables(folder):
    out = []
    for bench_folder in sorted((folder / "spec").iterdir()):
        if not bench_folder.is_dir():
            continue
        bench = bench_folder.name
        points = sorted((path for path in bench_folder.iterdir() if path.is_dir()), key=lambda path: point_key(path.name))
        rows, phase_rows, refused = [], [], {}
        for point in points:
            figures, failures, seconds, netlists = read_point(point)
            corner, _, code = point.name.partition("_vl_code_")
            code = f"{float(code.split('_')[0]):g}"
            rows.append([corner, code] + [shown(figures.get(name), digits) for name, _, digits in COLUMNS[bench]]
                        + [f"{seconds:.0f}", netlists])
            if bench == "static_midnode":
                for phase in ("one", "zero"):
                    phase_rows.append([corner, code, phase] + [shown(figures.get(f"{phase}_{name}", math.nan) * scale, digits)
                                                                for name, _, digits, scale in PHASE_COLUMNS])
            for failure in failures:
                refused.setdefault(failure, []).append(f"{corner} code {code}")
        out.append(f"### {bench}\n")
        out.append(markdown_table(["Corner", "Code"] + [title for _, title, _ in COLUMNS[bench]] + ["Run (s)", "Circuit"], rows))
        if phase_rows:
            out.append("")
            out.append(markdown_table(["Corner", "Code", "Phase"] + [title for _, title, _, _ in PHASE_COLUMNS], phase_rows))
        if refused:
            out.append("\nRefused measurements:\n")
            for failure, where in refused.items():
                out.append(f"- {failure} ({'every point' if len(where) == len(points) else ', '.join(where)})")
        out.append("")
    return out


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    lines = []
    for name in argv[1:]:
        folder = Path(name)
        if not (folder / "spec").is_dir():
            print(f"records: no run under {folder}", file=sys.stderr)
            return 1
        lines += bench_tables(folder)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Tables of the recorded single-edge runs, read from the run folders of `signoff sim`.

Usage: edge_records.py kick|deemphasis|powerdown|dvdd FOLDER
"""

import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from medring.waveform import figures_of, markdown_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# LIMITS OF THE SPECIFICATION
# Figure, then the bound it must keep and its sense. A figure beyond its bound
# is printed in bold.
LIMITS = {
    "stress_peak_v": (2.1, "max"),
    "stress_settled_v": (1.98, "max"),
    "pad_margin_v": (0.0, "min"),
    "junction_min_v": (0.0, "min"),
    "well_forward_v": (0.4, "max"),
    "pulse_stress_v": (2.1, "max"),
    "predriver_stress_peak_v": (2.1, "max"),
    "predriver_stress_settled_v": (1.98, "max"),
    "skew_ps": (20.0, "max"),
}

PARAMETER = re.compile(r"^\.param ([a-z_][a-z0-9_]*)=(\S+)$", re.IGNORECASE)


class Run:
    def __init__(self, folder):
        self.folder = folder
        deck = (folder / "run.sp").read_text().splitlines()
        # The deck's title names the process only, so the corner comes from the folder's name
        named = [corner for corner in CORNERS if folder.name.startswith(corner + "_")]
        self.corner = named[0] if named else folder.name.split("_")[0]
        self.params = {}
        for line in deck:
            found = PARAMETER.match(line.strip())
            if found:
                self.params.setdefault(found.group(1).lower(), found.group(2))
        self.figures = {}
        log = folder / "run.log"
        lines = log.read_text(errors="replace").splitlines() if log.exists() else []
        # A measure that finds nothing is expected where the deck presets its value
        self.errors = [line for line in lines if line.startswith("Error") and "measure" not in line]
        if not lines:
            self.errors.append("no log")
        self.figures.update(figures_of(lines))
        # Benches with a post-processor print their stress, pad, junction and well figures there
        post = folder / "post.log"
        if post.exists():
            post_lines = post.read_text(errors="replace").splitlines()
            self.errors += [line for line in post_lines if line.startswith("measurement failed")]
            self.figures.update(figures_of(post_lines))

    def param(self, name):
        return float(self.params[name])

    def get(self, name):
        return self.figures.get(name, math.nan)


def read_runs(folder, bench):
    runs = [Run(path.parent) for path in sorted((Path(folder) / "spec" / bench).glob("*/run.sp"))]
    if not runs:
        raise SystemExit(f"no runs of bench {bench} under {folder}")
    for run in runs:
        if run.errors:
            print(f"Run {run.folder.name} of {bench} has simulator errors ({run.errors[0]}), "
                  "so its figures may be void.\n")
    return runs


def cell(name, value, digits=3, scale=1.0):
    if math.isnan(value):
        return "no value"
    text = f"{value * scale:.{digits}f}"
    bound = LIMITS.get(name)
    if bound and ((bound[1] == "max" and value > bound[0]) or (bound[1] == "min" and value < bound[0])):
        return f"**{text}**"
    return text


def table(header, rows):
    print(markdown_table(header, rows))
    print()


def corner_order(run):
    return CORNERS.index(run.corner) if run.corner in CORNERS else len(CORNERS)


# KICK TIMING

def kick(folder):
    late = read_runs(folder, "kick")
    early = read_runs(folder, "kick_early")
    nominal = {(run.corner, run.param("vl_code")): run for run in late if run.param("kick_late") == 0}
    steps = [(run.param("kick_late"), run) for run in late] + [(-run.param("kick_early"), run) for run in early]
    steps.sort(key=lambda step: (corner_order(step[1]), step[1].param("vl_code"), step[0]))
    names = ["stress_peak_v", "stress_settled_v", "pad_margin_v", "junction_min_v", "well_forward_v",
             "pulse_stress_v", "predriver_stress_peak_v", "predriver_stress_settled_v", "skew_ps"]
    rows = []
    for step, run in steps:
        label = "nominal" if step == 0 else f"{'late' if step > 0 else 'early'} {abs(int(step))}"
        base = nominal.get((run.corner, run.param("vl_code")))
        shift_pc = run.get("kick_pc_ps") - (base.get("kick_pc_ps") if base else math.nan)
        shift_nc = run.get("kick_nc_ps") - (base.get("kick_nc_ps") if base else math.nan)
        rows.append([run.corner, str(int(run.param("vl_code"))), label,
                     cell("", shift_pc, 1), cell("", shift_nc, 1), cell("", run.get("kick_missed"), 0)]
                    + [cell(name, run.get(name), 1, 1e3) if name == "pad_margin_v"
                       else cell(name, run.get(name), 1 if name == "skew_ps" else 3) for name in names])
    table(["Corner", "Code", "Kick", "PC shift (ps)", "NC shift (ps)", "Missed kicks",
           "Peak (V)", "Settled (V)", "Pad margin (mV)", "Junction (V)", "Well forward (V)",
           "Carry devices (V)", "Pre-driver peak (V)", "Pre-driver settled (V)", "Skew (ps)"], rows)


# DE-EMPHASIS

def deemphasis(folder):
    runs = read_runs(folder, "deemphasis")
    weights = sorted({int(run.param("eq")) for run in runs})
    codes = sorted({int(run.param("vl_code")) for run in runs})
    index = {(run.corner, int(run.param("vl_code")), int(run.param("eq"))): run for run in runs}

    def grid(title, pair):
        print(f"{title}, one level / zero level:\n")
        rows = []
        for corner in CORNERS:
            for code in codes:
                row = [corner, str(code)]
                for weight in weights:
                    run, base = index.get((corner, code, weight)), index.get((corner, code, 0))
                    row.append("not run" if run is None else " / ".join(cell("", value, 0)
                                                                        for value in pair(run, base)))
                rows.append(row)
        table(["Corner", "Code"] + [f"EQ {weight}" for weight in weights], rows)

    grid("De-emphasis at the pad in mV, first bit of a run against its end",
         lambda run, base: (run.get("pad_deemph_one_mv"), run.get("pad_deemph_zero_mv")))
    grid("De-emphasis at the junction in mV, first bit of a run against its end",
         lambda run, base: (run.get("j_deemph_one_mv"), run.get("j_deemph_zero_mv")))
    no_base = (math.nan, math.nan)
    grid("Pull of the tap on the pad at the end of a run in mV, against EQ 0",
         lambda run, base: no_base if base is None else
         (1e3 * (base.get("pad_run_one_v") - run.get("pad_run_one_v")),
          1e3 * (run.get("pad_run_zero_v") - base.get("pad_run_zero_v"))))
    leads = [run.get(name) for run in runs for name in ("tap_p_lead_ps", "tap_n_lead_ps")]
    leads = [lead for lead in leads if not math.isnan(lead)]
    if leads:
        print(f"Tap switches lead the second bit at the pad by {min(leads):.0f} to {max(leads):.0f} ps.\n")


# POWER-DOWN EDGE

def powerdown(folder):
    runs = read_runs(folder, "powerdown")
    runs.sort(key=lambda run: (corner_order(run), run.param("vl_code"), -run.param("data_rise"),
                               run.param("edge_ps")))
    groups = {}
    for run in runs:
        groups.setdefault((run.corner, int(run.param("vl_code")), int(run.param("data_rise"))), []).append(run)

    def worst(group, name, pick, digits=3, scale=1.0):
        values = [(run.get(name), run.param("edge_ps")) for run in group if not math.isnan(run.get(name))]
        if not values:
            return "no value"
        value, shift = pick(values)
        return f"{cell(name, value, digits, scale)} ({shift:+.0f})"

    print("Worst over the sweep, with the edge's place in ps:\n")
    rows = []
    for (corner, code, rise), group in groups.items():
        settle = [run.get("pd_settle_ns") for run in group if not math.isnan(run.get("pd_settle_ns"))]
        reached = sum(1 for run in group if run.get("pd_reached") == 1)
        rows.append([corner, str(code), "rise" if rise else "fall",
                     worst(group, "stress_peak_v", max), worst(group, "stress_settled_v", max),
                     worst(group, "pad_margin_v", min, 1, 1e3), worst(group, "junction_min_v", min),
                     worst(group, "well_forward_v", max),
                     f"{min(settle):.2f} to {max(settle):.2f}" if settle else "no value",
                     f"{reached} of {len(group)}" if reached == len(group) else f"**{reached} of {len(group)}**"])
    table(["Corner", "Code", "Data", "Peak (V)", "Settled (V)", "Pad margin (mV)", "Junction (V)",
           "Well forward (V)", "One state after (ns)", "Reached"], rows)

    print("Every point:\n")
    rows = []
    for run in runs:
        reached = run.get("pd_reached")
        rows.append([run.corner, str(int(run.param("vl_code"))), "rise" if run.param("data_rise") else "fall",
                     f"{run.param('edge_ps'):+.0f}", cell("", run.get("pad_edges"), 0),
                     cell("", run.get("pad_turn_v"), 2),
                     cell("stress_peak_v", run.get("stress_peak_v")),
                     cell("stress_settled_v", run.get("stress_settled_v")),
                     cell("pad_margin_v", run.get("pad_margin_v"), 1, 1e3),
                     cell("junction_min_v", run.get("junction_min_v")),
                     cell("well_forward_v", run.get("well_forward_v")),
                     cell("", run.get("pd_settle_ns"), 2),
                     "no value" if math.isnan(reached) else ("yes" if reached else "**no**")])
    table(["Corner", "Code", "Data", "Edge (ps)", "Pad edges", "Turn (V)", "Peak (V)", "Settled (V)",
           "Pad margin (mV)", "Junction (V)", "Well forward (V)", "One state after (ns)", "Reached"], rows)


# DVDD CURRENT

def dvdd(folder):
    runs = read_runs(folder, "dvdd")
    runs.sort(key=lambda run: (corner_order(run), run.param("vl_code"), run.param("eq")))
    rows = []
    for run in runs:
        rows.append([run.corner, str(int(run.param("vl_code"))), str(int(run.param("eq")))]
                    + [cell("", run.get(f"dvdd_{level}_{stat}_ma"), 1)
                       for level in ("ones", "zeros") for stat in ("min", "max", "mean", "held")])
    table(["Corner", "Code", "EQ", "Ones min (mA)", "Ones max (mA)", "Ones mean (mA)", "Ones held (mA)",
           "Zeros min (mA)", "Zeros max (mA)", "Zeros mean (mA)", "Zeros held (mA)"], rows)


RECORDS = {"kick": kick, "deemphasis": deemphasis, "powerdown": powerdown, "dvdd": dvdd}


def main(argv):
    if len(argv) != 3 or argv[1] not in RECORDS:
        print(__doc__, file=sys.stderr)
        return 2
    RECORDS[argv[1]](argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Merges the fingers of a Magic extraction into one instance per device."""

import re
import sys
from collections import OrderedDict

AREA_KEYS = ("ad", "as", "pd", "ps")


def parse_instance(line):
    words = line.split()
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise ValueError(f"unparsed parameter {word!r} in {line.strip()!r}")
        params[key.lower()] = value
    for key in ("w", "l") + AREA_KEYS:
        if key not in params:
            raise ValueError(f"no {key} in {line.strip()!r}")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Returns the subcircuit with parallel fingers as one instance and m."""
    groups = OrderedDict()
    out = []
    inside = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            inside = True
            out.append(line)
            out.append(None)
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if inside and line[:1] in "Xx" and "fet_" in line:
            name, drain, gate, source, bulk, model, params = parse_instance(line)
            # Drain and source are interchangeable, so each finger is turned to
            # one orientation and its junctions follow its terminals.
            if drain > source:
                drain, source = source, drain
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            key = (model, drain, gate, source, bulk, params["w"], params["l"])
            group = groups.setdefault(key, {"count": 0, **{k: 0.0 for k in AREA_KEYS}})
            group["count"] += 1
            for k in AREA_KEYS:
                group[k] += float(params[k])
            continue
        out.append(line)

    devices = []
    for index, (key, group) in enumerate(groups.items()):
        model, drain, gate, source, bulk, width, length = key
        count = group["count"]
        areas = " ".join(f"{k}={group[k] / count:.6g}" for k in AREA_KEYS)
        devices.append(f"X{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} {areas} m={count}\n")
    slot = out.index(None)
    return out[:slot] + devices + out[slot + 1:]


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(re.match(r"\.subckt\s", line, re.I) for line in lines):
        raise SystemExit(f"{source}: no .subckt")
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* merged from {source} by python/medring/merge_fingers.py\n")
        handle.writelines(merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])

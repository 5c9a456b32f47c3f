"""Reading the waveform tables and run records that the benches write."""

import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or record that cannot give a figure."""


def read_columns(path):
    """Column names of an ngspice wrdata table, from its header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: first line is not a header starting with time")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a column name is repeated")
    return names


def read_table(path, columns, t_stop=None):
    """Read an ngspice wrdata table (single scale, vector names) into arrays.

    Every name in columns must be present. With t_stop, a table that ends
    more than 1 ps early is a truncated run and is refused.
    """
    path = Path(path)
    names = read_columns(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two samples")

    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing columns {missing}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")

    # ngspice can write a breakpoint twice with the same time stamp; the later
    # sample is the one after the breakpoint, so it is kept.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time does not increase")
    data = data[np.append(step > 0, True)]
    time = data[:, 0]
    if t_stop is not None and time[-1] < t_stop - 1e-12:
        raise MeasurementError(f"{path}: ends at {time[-1]:.4g} s, before the run's end {t_stop:.4g} s")

    table = {"time": time}
    for name in columns:
        table[name] = data[:, names.index(name)]
    return table


def read_record(path, keys):
    """Read 'key = value' lines that a deck printed; every key must be present.

    ngspice prefixes a key with its plot (tran1.t_stop) when the printed
    vectors come from more than one plot, so the prefix is dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.replace("=", " ").split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'key = value'")
        try:
            record[fields[0].rsplit(".", 1)[-1]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    missing = [key for key in keys if key not in record]
    if missing:
        raise MeasurementError(f"{path}: missing keys {missing}")
    return record


FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def figures_of(lines):
    """The 'name = number' lines of a log as a dict; a value that is not a number is left out."""
    figures = {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures


def print_figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


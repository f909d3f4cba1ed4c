"""Tables that the testbenches write with wrdata, and the figures that the scripts print."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or os.getcwd())


class Table:
    def __init__(self, path, names, columns):
        self.path, self.names, self.columns = path, names, columns

    @property
    def scale(self):
        return self.columns[self.names[0]]

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path} has no column {name} (it has {', '.join(self.names)})")
        return self.columns[name]


def read_table(name, folder=None):
    path = Path(folder or run_folder()) / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the deck failed before writing it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} has no data rows")
    header, rows = [word.lower() for word in lines[0]], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number} has {len(words)} columns, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a row of numbers: {' '.join(words)[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")

    # wrdata gives a complex vector two columns under one name
    names, columns, index = [], {}, 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
        names.append(name)
    return Table(path, names, columns)


def read_values(name, folder=None):
    path = Path(folder or run_folder()) / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the deck failed before writing it")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        key, _, value = line.partition("=")
        try:
            values[key.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path} line {number} is not 'name = number': {line[:80]}") from None
        if not math.isfinite(values[key.strip()]):
            raise MeasureError(f"{path} line {number} holds no finite number")
    return values


def value(values, key, source="the values"):
    if key not in values:
        raise MeasureError(f"{source} give no {key}")
    return values[key]


def emit(figures):
    for name, number in figures.items():
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not a finite number")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def main(measure):
    try:
        emit(measure())
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)

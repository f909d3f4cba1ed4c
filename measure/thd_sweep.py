"""THD and gain at each level of the closed-loop distortion sweep, and the level where THD reaches a limit."""

import csv
import math

import numpy as np

from tone import amplitude, settled_gain, thd_pct
from waves import MeasureError, main, read_table, read_values, run_folder, value

# label and peak input of each level, in the order of benches/thd_sweep.sp
LEVELS = [("100pa", 141.42e-12), ("3na", 4.2426e-9), ("100na", 141.42e-9), ("200na_peak", 200e-9), ("1ua", 1.4142e-6)]
CASES = {"q1": "cf_q1_hz", "qmax": "cf_qmax_hz"}
COLUMNS = ["level_a", "peak_a", "case", "thd_pct", "gain_db"]
CYCLES = 8


def measure_level(folder, number, peak, frequency):
    table = read_table(f"level{number}.txt", folder)
    time, source, output = table.scale, table["i(vin)"], table["i(vout)"]
    start = time[-1] - CYCLES / frequency
    given = amplitude(time, source, frequency, start, CYCLES)
    if abs(20 * np.log10(given / peak)) > 0.5:
        raise MeasureError(f"{folder.name}/level{number}.txt has {given:.4g} A peak in, not {peak:.4g} A: "
                           "the deck and LEVELS differ")
    gain = settled_gain(time, source, output, frequency, CYCLES, label=f"{folder.name}/level{number}")
    return thd_pct(time, output, frequency, start, CYCLES), gain


def sweep(folder=None):
    """Rows of thd.csv, each case at every level."""
    root, rows = run_folder() if folder is None else folder, []
    for case, key in CASES.items():
        where = root / case
        frequency = value(read_values("cf.txt", where), key, f"{case}/cf.txt")
        for number, (_, peak) in enumerate(LEVELS, start=1):
            thd, gain = measure_level(where, number, peak, frequency)
            rows.append({"level_a": peak / math.sqrt(2), "peak_a": peak, "case": case, "thd_pct": thd, "gain_db": gain})
    return rows


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(COLUMNS)
        for row in rows:
            table.writerow([f"{row['level_a']:.6g}", f"{row['peak_a']:.6g}", row["case"], f"{row['thd_pct']:.6g}", f"{row['gain_db']:.6g}"])


def read_csv(path):
    """Rows of a thd.csv, with every field checked."""
    try:
        text = open(path, newline="").read()
    except OSError as error:
        raise MeasureError(f"{path} cannot be read: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise MeasureError(f"{path} does not start with the header {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            for name in ("level_a", "peak_a", "thd_pct", "gain_db"):
                row[name] = float(row[name])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a field that is not a number: {','.join(fields)[:80]}") from None
        if not all(math.isfinite(row[name]) for name in ("level_a", "peak_a", "thd_pct", "gain_db")) or row["level_a"] <= 0:
            raise MeasureError(f"{path} line {number} holds no finite positive level or a nan")
        if row["case"] not in CASES:
            raise MeasureError(f"{path} line {number} has the case {row['case']!r}, not one of {', '.join(CASES)}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} has no data rows")
    return rows


def worst_by_level(rows):
    """(rms level, larger THD of the cases, gain of that case) at each level, quietest first."""
    worst = {}
    for row in rows:
        key = round(math.log10(row["level_a"]), 6)
        if key not in worst or row["thd_pct"] > worst[key][1]:
            worst[key] = (row["level_a"], row["thd_pct"], row["gain_db"])
    return [worst[key] for key in sorted(worst)]


def level_at_thd(levels, thds, limit):
    """The level where THD first rises through limit, linear in log level; (level, True), or (top level, False) if it never does."""
    levels, thds = np.asarray(levels, float), np.asarray(thds, float)
    if len(levels) < 2 or len(levels) != len(thds) or np.any(np.diff(levels) <= 0):
        raise MeasureError("the levels must be two or more, rising, each with one THD")
    if thds[0] > limit:
        raise MeasureError(f"the THD is {thds[0]:.3g}% at the quietest level, already over {limit:g}%")
    for index in range(len(levels) - 1):
        if thds[index + 1] > limit:
            share = (limit - thds[index]) / (thds[index + 1] - thds[index])
            low, high = np.log10(levels[index]), np.log10(levels[index + 1])
            return float(10 ** (low + share * (high - low))), True
    return float(levels[-1]), False


def dynamic_range_db(level, noise):
    if level <= 0 or noise <= 0:
        raise MeasureError("the level and the noise must both be positive")
    return 20 * math.log10(level / noise)


def figures():
    rows = sweep()
    write_csv(rows, run_folder() / "thd.csv")
    found = {}
    for row in rows:
        label = LEVELS[[peak for _, peak in LEVELS].index(row["peak_a"])][0]
        found[f"thd_{row['case']}_{label}_pct"] = row["thd_pct"]
        found[f"gain_{row['case']}_{label}_db"] = row["gain_db"]
    for label, _ in LEVELS:
        found[f"thd_{label}_pct"] = max(found[f"thd_{case}_{label}_pct"] for case in CASES)
    return found


if __name__ == "__main__":
    main(figures)

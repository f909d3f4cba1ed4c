"""Typical-curve plots of the datasheet, from the model's long sweeps and the transistor runs."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from noise import VOLTS_PER_AMP, band_power  # noqa: E402
from response import at, band, peak  # noqa: E402
from tone import cycle_gains  # noqa: E402
from waves import MeasureError, read_table, read_values, value  # noqa: E402

EXTRACTED = "transistors, 2P1Z extracted"
SIZE_INCHES, DPI = (6.4, 4.2), 100
TEST_TONE_A = 10e-12
SUPPLY_TONE = "10 mV rms"

# agc_step's pairs, the time of their first step, and the model sweep's
PAIRS = {"pair1": "50pA_5nA", "pair2": "1nA_100nA"}
BENCH_STEP_S, MODEL_STEP_S = 30e-3, 60e-3


class PlotError(Exception):
    pass


def read_csv(path, numbers, words=()):
    """Columns of a CSV file by name, the listed number columns as arrays; every line must parse."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path} cannot be read: {error.strerror}") from None
    lines = [fields for fields in csv.reader(text.splitlines()) if fields]
    if not lines:
        raise PlotError(f"{path} is empty")
    header = [name.strip() for name in lines[0]]
    if missing := [name for name in [*numbers, *words] if name not in header]:
        raise PlotError(f"{path} has no column {', '.join(missing)} (its header is {','.join(header)})")
    if len(lines) < 2:
        raise PlotError(f"{path} has no data rows")
    columns = {name: [] for name in [*numbers, *words]}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        row = dict(zip(header, fields))
        for name in numbers:
            try:
                value = float(row[name])
            except ValueError:
                raise PlotError(f"{path} line {number} has {row[name]!r} in {name}, not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path} line {number} has no finite number in {name}")
            columns[name].append(value)
        for name in words:
            columns[name].append(row[name].strip())
    return {name: np.array(values) if name in numbers else values for name, values in columns.items()}


def level_label(amps):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if amps >= scale * 0.999:
            return f"{amps / scale:.3g} {unit}"
    return f"{amps:.3g} A"


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing for this Python, so no plot was drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    return plt


def figure(plt, title, source, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    fig.suptitle(title, y=0.985)
    fig.text(0.5, 0.925, source, ha="center", va="top" if "\n" in source else "baseline", fontsize=8, color="0.3")
    return fig, [row[0] for row in axes]


def save(plt, fig, out, bottom=0.0):
    fig.tight_layout(rect=(0, bottom, 1, 0.925 if fig.texts[0].get_text().count("\n") == 0 else 0.87))
    fig.savefig(out, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def draw_response(args):
    data = read_csv(args.csv, ["level_a", "freq_hz", "gain_db"])
    levels = sorted(set(data["level_a"]))
    plt = pyplot()
    fig, (axis,) = figure(plt, f"Closed-loop response at {len(levels)} input levels", f"model, parameters of {args.run}")
    for level in levels:
        chosen = data["level_a"] == level
        if np.count_nonzero(chosen) < 2:
            raise PlotError(f"{args.csv} has a single frequency at {level_label(level)}")
        order = np.argsort(data["freq_hz"][chosen])
        axis.semilogx(data["freq_hz"][chosen][order], data["gain_db"][chosen][order], marker=".", label=f"{level_label(level)} rms")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(plt, fig, args.out)


def draw_level(args):
    thd = read_csv(args.thd, ["level_a", "thd_pct", "gain_db"], ["case"])
    model = read_csv(args.agc, ["level_a", "gain_db"]) if args.agc else None
    cases = {"q1": ("Q=1 centre tone", "s"), "qmax": ("maximum-Q centre tone", "o")}
    if unknown := set(thd["case"]) - set(cases):
        raise PlotError(f"{args.thd} has the cases {', '.join(sorted(unknown))}, not q1 or qmax")
    source = f"THD and gain: {EXTRACTED}, {args.thd_run}"
    if model is not None:
        source = f"gain: model, parameters of {args.run}\n" + source
    plt = pyplot()
    fig, (gain_axis,) = figure(plt, "Gain and THD against input level, AGC closed", source)
    thd_axis = gain_axis.twinx()
    if model is not None:
        order = np.argsort(model["level_a"])
        gain_axis.semilogx(model["level_a"][order], model["gain_db"][order], color="C0", label="gain, model")
    for case, (label, marker) in cases.items():
        chosen = np.array([one == case for one in thd["case"]])
        if not chosen.any():
            continue
        order = np.argsort(thd["level_a"][chosen])
        levels = thd["level_a"][chosen][order]
        gain_axis.semilogx(levels, thd["gain_db"][chosen][order], marker=marker, linestyle="none", color="C0",
                           fillstyle="none", label=f"gain, transistors, {label}")
        thd_axis.semilogx(levels, thd["thd_pct"][chosen][order], marker=marker, color="C3", linestyle=":",
                          label=f"THD, transistors, {label}")
    thd_axis.axhline(5, color="C3", linewidth=0.8, alpha=0.5)
    gain_axis.set_xlabel("Input level (A rms)")
    gain_axis.set_ylabel("Gain (dB)", color="C0")
    thd_axis.set_ylabel("THD (%)", color="C3")
    thd_axis.set_ylim(bottom=0)
    gain_axis.grid(True, which="both", alpha=0.3)
    handles = gain_axis.get_legend_handles_labels()
    more = thd_axis.get_legend_handles_labels()
    fig.legend(handles[0] + more[0], handles[1] + more[1], loc="lower center", ncol=2, fontsize=7, frameon=False)
    save(plt, fig, args.out, bottom=0.1)


def bench_steps(folder):
    """Per-cycle gain of each agc_step pair, from 5 ms on, on the model's time axis."""
    found = {}
    for pair, name in PAIRS.items():
        where = Path(folder) / pair
        try:
            frequency = value(read_values("cf.txt", where), "cf_qmax_hz", "cf.txt")
            table = read_table("agc_step.txt", where)
        except MeasureError as error:
            raise PlotError(str(error)) from None
        time = table.scale
        cycles = int((time[-1] - 5e-3) * frequency) - 1
        if cycles < 100:
            raise PlotError(f"{where}/agc_step.txt holds only {cycles} cycles after 5 ms")
        starts = 5e-3 + np.arange(cycles) / frequency
        gains = cycle_gains(time, table["i(vin)"], table["i(vout)"], frequency, 5e-3, cycles)
        found[name] = (starts + 0.5 / frequency + MODEL_STEP_S - BENCH_STEP_S, gains)
    return found


def draw_step(args):
    data = read_csv(args.csv, ["time_s", "level_a", "gain_db", "ipd_a"], ["pair"])
    bench = bench_steps(args.transistors) if args.transistors else {}
    source = f"model, parameters of {args.run}"
    if bench:
        source += f"\ndashed: {EXTRACTED}, agc_step bench, {args.transistor_run}"
    plt = pyplot()
    fig, (gain_axis, detector_axis) = figure(plt, "AGC response to 40 dB input steps", source, rows=2)
    for pair in dict.fromkeys(data["pair"]):
        chosen = np.array([one == pair for one in data["pair"]])
        if np.count_nonzero(chosen) < 2:
            raise PlotError(f"{args.csv} has a single point for pair {pair}")
        order = np.argsort(data["time_s"][chosen])
        time = 1e3 * data["time_s"][chosen][order]
        levels = data["level_a"][chosen][order]
        label = f"{level_label(levels.min())} and {level_label(levels.max())} rms"
        line, = gain_axis.plot(time, data["gain_db"][chosen][order], label=label)
        detector_axis.semilogy(time, data["ipd_a"][chosen][order], label=label)
        if pair in bench:
            gain_axis.plot(1e3 * bench[pair][0], bench[pair][1], "--", color=line.get_color(), linewidth=1)
    gain_axis.set_ylabel("Gain (dB)")
    detector_axis.set_ylabel("Ipd (A)")
    detector_axis.set_xlabel("Time (ms)")
    for axis in (gain_axis, detector_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend()
    save(plt, fig, args.out)


def transfer(folder, name):
    table = read_table(name, folder)
    return np.real(table.scale), table["i(vin)"], table["i(vout)"]


def draw_psr(args):
    frequency, source, output = transfer(args.folder, "psr_input.txt")
    supply_frequency, _, supply = transfer(args.folder, "psr_supply.txt")
    if len(frequency) != len(supply_frequency) or not np.allclose(frequency, supply_frequency):
        raise PlotError(f"{args.folder}: psr_input.txt and psr_supply.txt have different frequency points")
    response = output / source
    gain_db, centre = peak(frequency, response)
    referred = at(frequency, supply, centre) / 10 ** (gain_db / 20)
    plt = pyplot()
    fig, (axis,) = figure(plt, f"Supply rejection, test mode at maximum Q, {SUPPLY_TONE} on VDD",
                          f"{EXTRACTED}, nominal devices, {args.run}")
    axis.loglog(frequency, 1e9 * abs(supply), label=f"output from {SUPPLY_TONE} on VDD")
    axis.loglog(frequency, 1e9 * TEST_TONE_A * abs(response), label="output from 10 pA rms at IIN (the limit)")
    axis.axvline(centre, color="0.5", linewidth=0.8)
    axis.annotate(f"{1e12 * referred:.2f} pA at the input at {centre / 1e3:.2f} kHz", (centre, 1e9 * at(frequency, supply, centre)),
                  xytext=(12, 10), textcoords="offset points", fontsize=8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output current (nA rms)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower center")
    save(plt, fig, args.out)


def draw_noise(args):
    frequency, source, output = transfer(args.folder, "noise_ac.txt")
    spectrum = read_table("noise_spectrum.txt", args.folder)
    response = output / source
    gain_db, centre = peak(frequency, response)
    low, high = band(frequency, response, 3)
    noise_frequency = np.real(spectrum.scale)
    density = spectrum["onoise_spectrum"] / VOLTS_PER_AMP
    gain = np.interp(noise_frequency, frequency, abs(response))
    total = math.sqrt(band_power(noise_frequency, density ** 2, low, high)) / 10 ** (gain_db / 20)
    plt = pyplot()
    fig, (axis,) = figure(plt, "Input-referred noise, test mode at maximum Q, estimated by .noise",
                          f"{EXTRACTED}, nominal devices, {args.run}")
    axis.semilogy(noise_frequency, 1e12 * density / gain, label="input-referred density")
    axis.axvspan(low, high, color="C1", alpha=0.15, label=f"3 dB band, {total * 1e12:.2f} pA rms in it")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise (pA/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(plt, fig, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    for name, inputs in (("response", ["csv"]), ("step", ["csv"]), ("psr", ["folder"]), ("noise", ["folder"])):
        command = commands.add_parser(name)
        for one in inputs:
            command.add_argument(f"--{one}", required=True)
        command.add_argument("--run", required=True, help="the run that made the input, named in the plot")
        command.add_argument("--out", required=True)
    command = commands.choices["step"]
    command.add_argument("--transistors", help="an agc_step run folder with pair1 and pair2, drawn dashed")
    command.add_argument("--transistor-run", help="the run that made that folder")
    command = commands.add_parser("level")
    command.add_argument("--thd", required=True, help="thd.csv of the transistor distortion sweep")
    command.add_argument("--thd-run", required=True, help="the run of that sweep")
    command.add_argument("--agc", help="agc_curve.csv of the model")
    command.add_argument("--run", help="the run whose parameters the model had")
    command.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    draw = {"response": draw_response, "level": draw_level, "step": draw_step, "psr": draw_psr, "noise": draw_noise}
    try:
        if args.plot == "level" and bool(args.agc) != bool(args.run):
            raise PlotError("--agc and --run go together")
        if args.plot == "step" and bool(args.transistors) != bool(args.transistor_run):
            raise PlotError("--transistors and --transistor-run go together")
        if not all(str(getattr(args, name) or "x").strip() for name in ("run", "thd_run") if hasattr(args, name)):
            raise PlotError("a run needs a name")
        draw[args.plot](args)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

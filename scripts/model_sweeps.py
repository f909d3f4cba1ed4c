"""Level, frequency and step sweeps of the channel model, from its run driver, into build/sweeps."""

import csv
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "sweeps"
WORKERS = 2

AGC_LEVELS = [10 ** (-11 + k / 4) for k in range(21)]
RESPONSE_LEVELS = (50e-12, 3e-9, 100e-9)
RESPONSE_FREQUENCIES = [1e3 * 8 ** (k / 29) for k in range(30)]
STEP_PAIRS = {"50pA_5nA": (50e-12, 5e-9), "1nA_100nA": (1e-9, 100e-9)}
LEVEL_TIME = 60e-3

# a stitched step record may jump this much where one run hands over to the next
JOIN_DB = 0.05
JOIN_IPD = 0.005


class SweepError(Exception):
    pass


def centre_frequency(params):
    for line in params.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == "cf_qmax_hz":
            try:
                return float(words[1])
            except (IndexError, ValueError):
                break
    raise SweepError(f"{params}: no readable cf_qmax_hz")


def build():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    program = OUTPUT / "ronzgf_run.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), "model/ronzgf.sv", "model/ronzgf_run.sv"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"iverilog failed: {result.stderr.strip()}")
    return program


def run(program, params, freq, level, step=None, trace=None):
    command = ["vvp", "-n", str(program), f"+params={params}", f"+freq={freq:.9g}", f"+level={level:.9g}"]
    if step:
        command += [f"+step_level={step[0]:.9g}", f"+step_at={step[1]:.9g}"]
    if trace:
        command.append(f"+trace={trace}")
    result = subprocess.run(command, capture_output=True, text=True)
    what = f"run at {freq:.6g} Hz and {level:.4g} A"
    if result.returncode != 0:
        errors = [line for line in result.stdout.splitlines() if line.startswith("Error:")]
        raise SweepError(f"{what} exited {result.returncode}: {errors[0] if errors else result.stderr.strip()}")

    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name not in ("gain_db", "ipd", "q", "f0_hz") or name in figures:
            raise SweepError(f"{what}: unexpected line {line!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SweepError(f"{what}: unreadable line {line!r}") from None
    if len(figures) != 4:
        raise SweepError(f"{what}: printed {sorted(figures)}, not gain_db, ipd, q and f0_hz")
    return figures


def read_trace(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            time_s, gain_db, ipd_a = (float(word) for word in line.split())
        except ValueError:
            raise SweepError(f"{path} line {number}: not three numbers") from None
        rows.append((time_s, gain_db, ipd_a))
    if not rows:
        raise SweepError(f"{path} is empty")
    return rows


def run_all(jobs):
    """Runs (function, arguments) jobs two at a time and stops at the first failure."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        try:
            return [future.result() for future in futures]
        except SweepError:
            pool.shutdown(cancel_futures=True)
            raise


def write(name, header, rows):
    with open(OUTPUT / name, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {OUTPUT.relative_to(ROOT) / name}, {len(rows)} rows")


def stitch(pair, quiet, loud, traces):
    """Joins three runs into quiet, loud and quiet for LEVEL_TIME each.

    One run carries one step, so the up step, the down step and the last level
    come from three runs (quiet stepped up at LEVEL_TIME, loud stepped down at
    2 LEVEL_TIME, and quiet held to 3 LEVEL_TIME by a step to the same level).
    Each run ends once it has settled, and the next one takes over there,
    provided that both agree to within JOIN_DB and JOIN_IPD at the handover.
    The held run is cut at 3 LEVEL_TIME, and a run that settles later is kept whole.
    """
    up, down, hold = traces
    segments = [(up, LEVEL_TIME, quiet, loud, None), (down, 2 * LEVEL_TIME, loud, quiet, None),
                (hold, 3 * LEVEL_TIME, quiet, quiet, 3 * LEVEL_TIME)]
    if up[-1][0] > 2 * LEVEL_TIME:
        raise SweepError(f"{pair}: the up step did not settle before the down step at {2 * LEVEL_TIME:g} s")

    rows = []
    end = 0.0
    for trace, step_at, before, after, stop in segments:
        later = [row for row in trace if row[0] > end + 1e-12 and (stop is None or row[0] <= stop + 1e-12)]
        if not later:
            continue
        if rows:
            handover = min(trace, key=lambda row: abs(row[0] - rows[-1][1]))
            if abs(handover[1] - rows[-1][3]) > JOIN_DB or abs(handover[2] - rows[-1][4]) > JOIN_IPD * rows[-1][4]:
                raise SweepError(f"{pair}: runs disagree at {rows[-1][1]:.4g} s, "
                                 f"{rows[-1][3]:.4f} against {handover[1]:.4f} dB")
        for time_s, gain_db, ipd_a in later:
            rows.append((pair, time_s, after if time_s > step_at else before, gain_db, ipd_a))
        end = rows[-1][1]
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: model_sweeps.py PARAMS")
    params = Path(sys.argv[1]).resolve()
    started = time.monotonic()
    try:
        if not params.is_file():
            raise SweepError(f"{params} not found")
        tone = centre_frequency(params)
        program = build()

        # closed-loop gain against level at the maximum-Q centre frequency
        results = run_all([(run, (program, params, tone, level)) for level in AGC_LEVELS])
        write("agc_curve.csv", ["level_a", "gain_db", "ipd_a", "q"],
              [(f"{level:.4e}", f"{result['gain_db']:.4f}", f"{result['ipd']:.6e}", f"{result['q']:.5f}")
               for level, result in zip(AGC_LEVELS, results)])

        # settled closed-loop response at three levels
        points = [(level, freq) for level in RESPONSE_LEVELS for freq in RESPONSE_FREQUENCIES]
        results = run_all([(run, (program, params, freq, level)) for level, freq in points])
        write("response.csv", ["level_a", "freq_hz", "gain_db"],
              [(f"{level:.4e}", f"{freq:.2f}", f"{result['gain_db']:.4f}") for (level, freq), result in zip(points, results)])

        # steps up and back down, one trace a run
        traces = OUTPUT / "traces"
        traces.mkdir(exist_ok=True)
        jobs = []
        for pair, (quiet, loud) in STEP_PAIRS.items():
            jobs += [(run, (program, params, tone, quiet, (loud, LEVEL_TIME), traces / f"{pair}_up.txt")),
                     (run, (program, params, tone, loud, (quiet, 2 * LEVEL_TIME), traces / f"{pair}_down.txt")),
                     (run, (program, params, tone, quiet, (quiet, 3 * LEVEL_TIME), traces / f"{pair}_hold.txt"))]
        run_all(jobs)
        rows = []
        for pair, (quiet, loud) in STEP_PAIRS.items():
            parts = [read_trace(traces / f"{pair}_{part}.txt") for part in ("up", "down", "hold")]
            rows += stitch(pair, quiet, loud, parts)
        write("step.csv", ["pair", "time_s", "level_a", "gain_db", "ipd_a"],
              [(pair, f"{time_s:.6e}", f"{level:.4e}", f"{gain_db:.4f}", f"{ipd_a:.6e}")
               for pair, time_s, level, gain_db, ipd_a in rows])
    except SweepError as error:
        sys.exit(f"Error: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = len(AGC_LEVELS) + len(RESPONSE_LEVELS) * len(RESPONSE_FREQUENCIES) + 3 * len(STEP_PAIRS)
    print(f"model sweeps: {runs} runs, CPU time {usage.ru_utime + usage.ru_stime:.1f} s "
          f"(user {usage.ru_utime:.1f}, sys {usage.ru_stime:.1f}), {time.monotonic() - started:.1f} s elapsed")


if __name__ == "__main__":
    main()

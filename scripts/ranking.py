#!/usr/bin/env python3
"""Mismatch ranking: one-sigma steps on each device group against test-mode THD and the maximum-Q peak."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
from tone import harmonics  # noqa: E402
from waves import MeasureError, read_table  # noqa: E402

CELLS = ["ronzgf_bias", "ronzgf_splitter", "ronzgf_biquad_lp", "ronzgf_biquad_2p1z", "ronzgf_output",
         "ronzgf_agc_lpf", "ronzgf_ecell", "ronzgf_ota", "ronzgf_qcontrol", "ronzgf_testmux", "ronzgf"]
BIQUADS = ("ronzgf_biquad_lp", "ronzgf_biquad_2p1z")
WORKERS = 2
AMPLITUDE = 200e-9
CYCLES = 6

# threshold mismatch coefficients in mV um, the worse bin where the kit has two
PELGROM = {
    "sky130_fd_pr__nfet_01v8_lvt": 5.5,
    "sky130_fd_pr__nfet_01v8": 7.4,
    "sky130_fd_pr__pfet_01v8": 7.4,
    "sky130_fd_pr__pfet_01v8_lvt": 13.9,
}
SLOPE = 1.3
THERMAL_VOLTAGE = 25.85e-3

# Each group steps the upper-half member of one device kind, in every section that has it,
# by one sigma of its own current, so the lower half keeps its nominal size.
GROUPS = [
    ("damping sinks", {cell: ["XQU"] for cell in BIQUADS}),
    ("IQ line diode", {"ronzgf_qcontrol": ["Xdiode_u"]}),
    ("IQ source at Q=1", {"ronzgf_qcontrol": ["Xunit_u"]}),
    ("IQ floor string", {"ronzgf_qcontrol": [f"Xfloor_u{k}" for k in range(1, 11)]}),
    ("splitter lower mirror", {"ronzgf_splitter": ["XPLO"]}),
    ("splitter input diode", {"ronzgf_splitter": ["XDU"]}),
    ("splitter level source", {"ronzgf_splitter": ["XPSU"]}),
    ("splitter level sink", {"ronzgf_splitter": ["XSSU"]}),
    ("level sources", {cell: ["XPU1", "XPU2"] for cell in BIQUADS}),
    ("level sinks", {cell: ["XSU1", "XSU2"] for cell in BIQUADS}),
    ("level diodes", {cell: ["XLU1", "XLU2"] for cell in BIQUADS}),
    ("state readers", {cell: ["XRU1", "XRU2"] for cell in BIQUADS}),
    ("copy mirror outputs", {cell: ["XPCU1", "XPCU2"] for cell in BIQUADS}),
    ("copy diodes", {cell: ["XDU1", "XDU2"] for cell in BIQUADS}),
    ("charging devices", {cell: ["XMIU", "XMXU", "XM2U"] for cell in BIQUADS}),
    ("cross sinks", {cell: ["XXU1", "XXU2"] for cell in BIQUADS}),
    ("zero device", {"ronzgf_biquad_2p1z": ["XZU"]}),
    ("output state copy", {"ronzgf_output": ["XOU"]}),
    ("output mirror", {"ronzgf_output": ["XPO"]}),
]

BENCH = """
.param vdd=1.8
.param qmax=0 fc=2.8k amp=0
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p
Btone 0 innorton I={amp}*min(time/1m,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1
Rin innorton 0 1g
Cin innorton 0 0.2p
Vin innorton iin 0
Vout vout 0 0.6
Rout iout vout 10k
Cout iout 0 1p
Vtp vtp 0 0.6
Rtp tp vtp 10k
Ctp tp 0 1p
Vtest ntest 0 {vdd}
Rtest ntest test 1k
Vqmax nqmax 0 {qmax*vdd}
Rqmax nqmax qmax 1k
Vtpsel1 ntpsel1 0 0
Rtpsel1 ntpsel1 tpsel1 1k
Vtpsel0 ntpsel0 0 0
Rtpsel0 ntpsel0 tpsel0 1k
X1 vdd 0 ibias iin iout tp test qmax tpsel1 tpsel0 ronzgf
.option abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

* centre frequency at Q=1
ac dec 200 300 20k
let gain = db(i(vout)/i(vin))
let top = vecmax(gain)
let at = 0
let k = 1
while k < length(gain) - 1
  if gain[k] >= top
    let at = k
  end
  let k = k + 1
end
if at < 0.5
  echo Error: the Q=1 gain peaks at an end of the sweep
  quit 1
end
let bend = 0.5*(gain[at-1]-gain[at+1])/(gain[at-1]-2*gain[at]+gain[at+1])
let cf = real(frequency[at])*exp(bend*ln(real(frequency[at+1])/real(frequency[at])))
set cf_q1 = "$&cf"
echo "cf_q1_hz $cf_q1" > cf.txt

* tone ramped over 1 ms, then CYCLES_PLUS cycles
alterparam fc=$cf_q1
alterparam amp=AMPLITUDE
reset
let stop = 1.5m + CYCLES_PLUS/$cf_q1
set tstop = "$&stop"
tran 1u $tstop 0 1u
wrdata tone.txt i(vin) i(vout)

* maximum Q
alterparam amp=0
alterparam qmax=1
reset
ac dec 400 1k 10k
wrdata qmax.txt i(vin) i(vout)
quit 0
.endc
.end
"""


def sigma_pct(line):
    """One sigma of drain current in percent for the device on a netlist line, weak inversion."""
    model = next((word for word in line.split() if word.startswith("sky130_fd_pr__")), None)
    if model not in PELGROM:
        raise MeasureError(f"no mismatch coefficient for the device on: {line.strip()}")
    size = {key: float(value) for key, value in re.findall(r"\b(w|l|m)=([0-9.eE+-]+)", line)}
    area = size["w"] * size["l"] * size.get("m", 1.0)
    return 100 * PELGROM[model] * 1e-3 / math.sqrt(area) / (SLOPE * THERMAL_VOLTAGE)


def stepped(text, names, divide=1.0):
    """The cell text with each named instance widened by one sigma of its current, and the steps taken."""
    lines, steps = text.split("\n"), []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in names:
            sigma = sigma_pct(line) / divide
            width = float(re.search(r"\bw=([0-9.eE+-]+)", line).group(1))
            lines[index] = re.sub(r"\bw=[0-9.eE+-]+", f"w={width * (1 + sigma / 100):.6g}", line)
            steps.append((words[0], sigma))
    missing = set(names) - {name for name, _ in steps}
    if missing:
        raise MeasureError(f"instances {', '.join(sorted(missing))} are not in the cell")
    return "\n".join(lines), steps


def build(folder, group):
    """Write the cells of one run; group is None for the nominal run. Returns a description of the step."""
    folder.mkdir(parents=True, exist_ok=True)
    texts, steps = [], []
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        text = path.read_text()
        if group and cell in group:
            # a series string moves as one device of its whole length
            divide = math.sqrt(len(group[cell])) if cell == "ronzgf_qcontrol" and len(group[cell]) > 1 else 1.0
            text, taken = stepped(text, group[cell], divide)
            steps += [(cell, name, sigma) for name, sigma in taken]
        texts.append(text)
    (folder / "cells.spice").write_text("\n".join(texts))
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    deck = (f"* ronzgf mismatch ranking run\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            ".include cells.spice\n"
            + BENCH.replace("AMPLITUDE", f"{AMPLITUDE:g}").replace("CYCLES_PLUS", str(CYCLES + 2)))
    (folder / "run.sp").write_text(deck)
    return steps


def simulate(folder):
    for name in ("cf.txt", "tone.txt", "qmax.txt"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {code}), see run.log")
    return measure(folder)


def measure(folder):
    words = (folder / "cf.txt").read_text().split() if (folder / "cf.txt").is_file() else []
    if len(words) != 2 or words[0] != "cf_q1_hz":
        raise MeasureError(f"{folder}/cf.txt is missing or garbled")
    centre = float(words[1])
    tone = read_table("tone.txt", folder)
    time, output = tone.scale, tone["i(vout)"]
    start = time[-1] - CYCLES / centre
    lines = np.abs(harmonics(time, output, centre, start, CYCLES, 10))
    if lines[0] == 0:
        raise MeasureError(f"{folder}: no fundamental at the output")
    sweep = read_table("qmax.txt", folder)
    gain = 20 * np.log10(np.abs(sweep["i(vout)"]) / np.abs(sweep["i(vin)"]))
    top = int(np.argmax(gain))
    if top in (0, len(gain) - 1):
        raise MeasureError(f"{folder}: the maximum-Q gain peaks at an end of the sweep")
    bend = 0.5 * (gain[top - 1] - gain[top + 1]) / (gain[top - 1] - 2 * gain[top] + gain[top + 1])
    peak = gain[top] - 0.25 * (gain[top - 1] - gain[top + 1]) * bend
    return {
        "cf_q1_khz": centre / 1e3,
        "thd_pct": 100 * math.sqrt(float(np.sum(lines[1:] ** 2))) / lines[0],
        "hd2_pct": 100 * lines[1] / lines[0],
        "peak_qmax_db": float(peak),
    }


def main():
    out = ROOT / "build" / "ranking"
    jobs = [("nominal", None)] + GROUPS
    folders = {name: out / re.sub(r"\W+", "_", name) for name, _ in jobs}
    steps = {name: build(folders[name], group) for name, group in jobs}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip([name for name, _ in jobs], pool.map(simulate, [folders[name] for name, _ in jobs])))

    nominal = results["nominal"]
    print(f"nominal, tt, test mode at Q=1 with {AMPLITUDE * 1e9:g} nA peak: cf {nominal['cf_q1_khz']:.3f} kHz, "
          f"THD {nominal['thd_pct']:.2f}%, HD2 {nominal['hd2_pct']:.2f}%; maximum-Q peak {nominal['peak_qmax_db']:.2f} dB")
    rows = []
    for name, _ in GROUPS:
        result, taken = results[name], steps[name]
        devices = sorted({f"{instance}" for _, instance, _ in taken})
        cells = sorted({cell.replace("ronzgf_", "") for cell, _, _ in taken})
        sigmas = sorted({round(sigma, 1) for _, _, sigma in taken})
        rows.append((name, f"{' '.join(devices)} in {', '.join(cells)}",
                     "/".join(f"{sigma:g}" for sigma in sigmas),
                     result["thd_pct"] - nominal["thd_pct"], result["hd2_pct"] - nominal["hd2_pct"],
                     result["peak_qmax_db"] - nominal["peak_qmax_db"]))
    rows.sort(key=lambda row: (abs(row[3]), abs(row[5])), reverse=True)
    print("| Group | Devices (upper half) | Step, % of current | dTHD, points | dHD2, points | dPeak, dB |")
    print("|---|---|---|---|---|---|")
    for name, devices, sigma, thd, hd2, peak in rows:
        print(f"| {name} | {devices} | {sigma} | {thd:+.2f} | {hd2:+.2f} | {peak:+.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"ranking: {error}", file=sys.stderr)
        sys.exit(1)

"""Parameters of the channel model from the block simulations, and the file that carries them."""

import math
from pathlib import Path

import numpy as np

from response import at, peak
from tone import amplitude, cycle_gains
from waves import MeasureError, read_table, read_values, value

SCALARS = ("f0_q1_hz", "q_q1", "f0_qmax_hz", "q_qmax", "gain", "iq_floor", "det_gain", "det_floor_a",
           "attack_s", "release_s", "cf_qmax_hz")
LAW_POINTS = 41
STAIR_S = 1e-3
TABLES = {"law": ("Ipd", 8), "det_law": ("Isum", 8), "compression": ("amplitude", 3)}
STAIRS = 6
STAIR_CYCLES = 4
READ_CYCLES = 2


def ozgf(frequency, f0, quality):
    """Three low-pass sections and the 2P1Z section, all at f0 and quality."""
    s, w0 = 2j * np.pi * np.asarray(frequency, float), 2 * np.pi * f0
    section = s ** 2 + s * w0 / quality + w0 ** 2
    return w0 ** 7 * (s + w0 / 10) / section ** 4


def _sorted_response(frequency, response):
    frequency, response = np.real(np.asarray(frequency)).astype(float), np.asarray(response)
    if frequency.shape != response.shape or frequency.ndim != 1 or len(frequency) < 8:
        raise MeasureError("the response needs one frequency for each point and at least 8 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(frequency <= 0):
        raise MeasureError("the response holds a frequency at or below 0, nan or inf")
    order = np.argsort(frequency)
    frequency, response = frequency[order], response[order]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the response repeats a frequency")
    if np.any(response == 0):
        raise MeasureError("the response is zero at some frequency")
    return frequency, response


def _near_peak(frequency, response, below_db=10):
    """The contiguous points around the largest one that lie within below_db of it."""
    gain = 20 * np.log10(np.abs(response))
    top = int(np.argmax(gain))
    low = top
    while low > 0 and gain[low - 1] >= gain[top] - below_db:
        low -= 1
    high = top
    while high < len(gain) - 1 and gain[high + 1] >= gain[top] - below_db:
        high += 1
    if low == 0 or high == len(gain) - 1:
        raise MeasureError(f"the response does not fall {below_db} dB under its peak on both sides of the sweep")
    if high - low < 6:
        raise MeasureError(f"only {high - low + 1} points lie within {below_db} dB of the peak")
    return frequency[low:high + 1], gain[low:high + 1]


def _misfit(frequency, gain, log_f0, log_q):
    """Residuals in dB after the best gain offset, and that offset."""
    residual = gain - 20 * np.log10(np.abs(ozgf(frequency, math.exp(log_f0), math.exp(log_q))))
    offset = float(np.mean(residual))
    return residual - offset, offset


def fit_q1(frequency, response):
    """(f0, Q, k) of the ideal four-section response that fits the dB response within 10 dB of its peak."""
    frequency, response = _sorted_response(frequency, response)
    band, gain = _near_peak(frequency, response)
    centre = float(band[np.argmax(gain)])

    # coarse grid, then Gauss-Newton steps in log f0 and log Q
    best = None
    for log_f0 in np.log(centre) + np.linspace(-1.0, 1.0, 81):
        for log_q in np.linspace(math.log(0.2), math.log(10), 81):
            cost = float(np.sum(_misfit(band, gain, log_f0, log_q)[0] ** 2))
            if best is None or cost < best[0]:
                best = (cost, log_f0, log_q)
    point = np.array(best[1:])
    cost = best[0]
    for _ in range(100):
        residual = _misfit(band, gain, *point)[0]
        jacobian = np.empty((len(band), 2))
        for column in range(2):
            delta = np.zeros(2)
            delta[column] = 1e-6
            jacobian[:, column] = (_misfit(band, gain, *(point + delta))[0] - residual) / 1e-6
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        for _ in range(30):
            trial = point + step
            trial_cost = float(np.sum(_misfit(band, gain, *trial)[0] ** 2))
            if trial_cost <= cost:
                break
            step /= 2
        else:
            break
        point, moved, cost = trial, float(np.max(np.abs(step))), trial_cost
        if moved < 1e-10:
            break
    offset = _misfit(band, gain, *point)[1]
    return math.exp(point[0]), math.exp(point[1]), 10 ** (offset / 20)


def ideal_peak(quality):
    """(peak gain in dB, peak frequency over f0) of the ideal response with k = 1."""
    ratio = np.linspace(0.3, 1.5, 2401)
    gain = 20 * np.log10(np.abs(ozgf(ratio, 1.0, quality)))
    top = int(np.argmax(gain))
    if top in (0, len(ratio) - 1):
        raise MeasureError(f"the ideal response at Q={quality:.4g} peaks outside 0.3 to 1.5 f0")

    # golden section on the bracket around the grid's largest point
    low, high = ratio[top - 1], ratio[top + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if abs(ozgf(left, 1.0, quality)) > abs(ozgf(right, 1.0, quality)):
            high = right
        else:
            low = left
    centre = (low + high) / 2
    return 20 * math.log10(abs(ozgf(centre, 1.0, quality))), centre


def solve_qmax(frequency, response, gain):
    """(f0, Q) whose ideal response, times gain, peaks at the response's own peak frequency and gain."""
    frequency, response = _sorted_response(frequency, response)
    peak_db, centre = peak(frequency, response)
    wanted = peak_db - 20 * math.log10(gain)
    low, high = math.log(0.5), math.log(50)
    if not ideal_peak(math.exp(low))[0] < wanted < ideal_peak(math.exp(high))[0]:
        raise MeasureError(f"no Q from 0.5 to 50 gives a peak of {peak_db:.4g} dB with gain {gain:.4g}")
    for _ in range(60):
        middle = (low + high) / 2
        if ideal_peak(math.exp(middle))[0] < wanted:
            low = middle
        else:
            high = middle
    quality = math.exp((low + high) / 2)
    return centre / ideal_peak(quality)[1], quality


def law_points(time, decade, test, iq, stair_s=STAIR_S, points=LAW_POINTS):
    """(Ipd, IQ) of each step of the law's staircase, read at 95% of the step while TEST is low."""
    time, decade, test, iq = (np.asarray(column, float) for column in (time, decade, test, iq))
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the law's time column does not rise")
    found = []
    for step in range(points):
        at = (step + 0.95) * stair_s
        if at > time[-1]:
            raise MeasureError(f"the law's run ends at {time[-1] * 1e3:.4g} ms, before step {step}")
        reached = np.interp(at, time, decade)
        if abs(reached - step) > 1e-3:
            raise MeasureError(f"the law's staircase reads {reached:.4g} at step {step}")
        if np.interp(at, time, test) > 0.1:
            raise MeasureError(f"TEST is high at step {step} of the law")
        found.append((1e-10 * 10 ** (step / 10), float(np.interp(at, time, iq))))
    return found


def test_mode_iq(time, test, qmax, iq):
    """(IQ at Q=1, IQ at maximum Q), each the last value before the next switch."""
    time, test, qmax, iq = (np.asarray(column, float) for column in (time, test, qmax, iq))
    q1 = (test > 0.5) & (qmax < 0.1)
    top = (test > 0.5) & (qmax > 0.5)
    if not q1.any() or not top.any():
        raise MeasureError("the law's run has no stretch with TEST=1 at both QMAX settings")
    return float(iq[np.flatnonzero(q1)[-1]]), float(iq[np.flatnonzero(top)[-1]])


def cap_table(folder):
    """(Ipd in A, capacitor voltage) at DC from the detector run, Ipd rising."""
    table = read_table("detector_dc.txt", folder)
    ipd, cap = table["ipd_a"], table["cap_v"]
    order = np.argsort(ipd)
    ipd, cap = ipd[order], cap[order]
    if np.any(np.diff(ipd) <= 0) or np.any(np.diff(cap) <= 0) or ipd[0] <= 0:
        raise MeasureError("the detector's capacitor voltage does not rise with Ipd")
    return ipd, cap


def cap_voltage(ipd, table):
    """The DC capacitor voltage for an Ipd inside the table, linear in log Ipd."""
    currents, voltages = table
    if not currents[0] <= ipd <= currents[-1]:
        raise MeasureError(f"Ipd {ipd:.4g} A lies outside the detector table ({currents[0]:.4g} to {currents[-1]:.4g} A)")
    return float(np.interp(math.log(ipd), np.log(currents), voltages))


def detector_law(pin, ipd, floor):
    """(Isum, Ipd) at DC, with Isum = sqrt(pin^2 + floor^2) as the model forms it, Isum rising.

    The splitter's own sum sits above that form near the floor, so the law is
    tabulated against the model's Isum rather than the measured sum. Points with
    no positive pin current, and any that fail to rise in both, are dropped.
    """
    pin, ipd = np.asarray(pin, float), np.asarray(ipd, float)
    if pin.shape != ipd.shape or pin.ndim != 1:
        raise MeasureError("the detector table needs one Ipd for each pin current")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(ipd))):
        raise MeasureError("the detector table holds nan or inf")
    if not (math.isfinite(floor) and floor > 0):
        raise MeasureError(f"the detector floor must be a positive number, not {floor!r}")
    keep = pin > 0
    isum = np.sqrt(pin[keep] ** 2 + floor ** 2)
    order = np.argsort(isum)
    found = []
    for total, current in zip(isum[order], ipd[keep][order]):
        if current > 0 and (not found or (total > found[-1][0] and current > found[-1][1])):
            found.append((float(total), float(current)))
    if len(found) < 8:
        raise MeasureError(f"the detector table gives {len(found)} rising points, at least 8 are needed")
    return found


def centre_q1(testmode):
    """(frequency, small-signal gain) at the peak of the test-mode response at Q=1."""
    q1 = read_table("testmode_q1.txt", testmode)
    top_db, frequency = peak(q1.scale, q1["i(vout)"] / q1["i(vin)"])
    return frequency, 10 ** (top_db / 20)


def compression_points(time, source, output, frequency, small_signal, stairs=STAIRS):
    """(linear output amplitude, large over small-signal gain) of each level of the staircase.

    Level k is 1 nA * 10^(k/2) peak for STAIR_CYCLES cycles, read over its last
    READ_CYCLES. The linear amplitude is the input times the small-signal gain.
    """
    time, source, output = (np.asarray(column, float) for column in (time, source, output))
    if not (math.isfinite(small_signal) and small_signal > 0):
        raise MeasureError(f"the small-signal gain must be a positive number, not {small_signal!r}")
    found = []
    for stair in range(stairs):
        start = ((stair + 1) * STAIR_CYCLES - READ_CYCLES) / frequency
        given = amplitude(time, source, frequency, start, READ_CYCLES)
        wanted = 1e-9 * 10 ** (stair / 2)
        if abs(20 * math.log10(max(given, 1e-30) / wanted)) > 0.5:
            raise MeasureError(f"level {stair} of the compression run has {given:.4g} A peak in, not {wanted:.4g} A")
        gains = cycle_gains(time, source, output, frequency, start, READ_CYCLES)
        if gains.max() - gains.min() > 0.1:
            raise MeasureError(f"the gain at level {stair} of the compression run moves "
                               f"{gains.max() - gains.min():.3f} dB between its read cycles")
        factor = amplitude(time, output, frequency, start, READ_CYCLES) / given / small_signal
        found.append((given * small_signal, factor))
    if any(later[0] <= earlier[0] for earlier, later in zip(found, found[1:])):
        raise MeasureError("the compression run's levels do not rise")
    return found


def build(testmode, law, detector, compression, corner):
    """Every parameter from the four run folders: testmode, agc_law, detector and compression."""
    q1 = read_table("testmode_q1.txt", testmode)
    top = read_table("testmode_qmax.txt", testmode)
    f0_q1, q_q1, gain = fit_q1(q1.scale, q1["i(vout)"] / q1["i(vin)"])
    response = top["i(vout)"] / top["i(vin)"]
    f0_qmax, q_qmax = solve_qmax(top.scale, response, gain)
    cf_qmax = peak(top.scale, response)[1]

    frequency, _ = centre_q1(testmode)
    small_signal = at(q1.scale, q1["i(vout)"] / q1["i(vin)"], frequency)
    tones = read_table("model_compression.txt", compression)
    stairs = compression_points(tones.scale, tones["i(vin)"], tones["i(vout)"], frequency, small_signal)

    staircase = read_table("agc_law.txt", law)
    time, iq = staircase.scale, staircase["iq_a"]
    points = law_points(time, staircase["v(decade)"], staircase["v(test)"], iq)
    iq_q1, iq_qmax = test_mode_iq(time, staircase["v(test)"], staircase["v(qmax)"], iq)
    if not 0 < iq_qmax < iq_q1:
        raise MeasureError(f"IQ at maximum Q ({iq_qmax:.4g} A) is not between 0 and IQ at Q=1 ({iq_q1:.4g} A)")

    found = read_values("detector.txt", detector)
    floor = value(found, "det_floor_na", "detector.txt") * 1e-9
    table = read_table("detector_dc.txt", detector)
    params = {
        "corner": corner,
        "f0_q1_hz": f0_q1, "q_q1": q_q1, "f0_qmax_hz": f0_qmax, "q_qmax": q_qmax, "gain": gain,
        "iq_floor": iq_qmax / iq_q1,
        "det_gain": value(found, "det_gain", "detector.txt"),
        "det_floor_a": floor,
        "attack_s": value(found, "attack_ms", "detector.txt") * 1e-3,
        "release_s": value(found, "release_ms", "detector.txt") * 1e-3,
        "cf_qmax_hz": cf_qmax,
        "law": [(ipd, current / iq_q1) for ipd, current in points],
        "det_law": detector_law(table["pin_a"], table["ipd_a"], floor),
        "compression": stairs,
    }
    check(params)
    return params


def check(params):
    missing = [name for name in ("corner", *SCALARS, *TABLES) if name not in params]
    if missing:
        raise MeasureError(f"the parameters lack {', '.join(missing)}")
    if not str(params["corner"]).strip() or len(str(params["corner"]).split()) != 1:
        raise MeasureError("the corner name must be one word")
    for name in SCALARS:
        number = params[name]
        if not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
            raise MeasureError(f"{name} must be a positive finite number, not {number!r}")
    if not params["iq_floor"] < 1:
        raise MeasureError(f"iq_floor must lie below 1, not {params['iq_floor']:.4g}")
    for name, (abscissa, least) in TABLES.items():
        points = params[name]
        if len(points) < least:
            raise MeasureError(f"the {name} has {len(points)} points, at least {least} are needed")
        for first, second in points:
            if not (math.isfinite(first) and math.isfinite(second) and first > 0 and second > 0):
                raise MeasureError(f"the {name} point {first!r} {second!r} is not two positive numbers")
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise MeasureError(f"the {name}'s {abscissa} does not rise from point to point")


def write(path, params, source="benches/model.py"):
    check(params)
    lines = [f"# ronzgf model parameters at {params['corner']}, written by {source} from block simulations",
             f"corner {params['corner']}"]
    lines += [f"{name} {params[name]:.9g}" for name in SCALARS]
    for name in TABLES:
        lines += [f"{name} {first:.9g} {second:.9g}" for first, second in params[name]]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    params, tables = {}, {name: [] for name in TABLES}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] in TABLES and len(words) == 3:
                tables[words[0]].append((float(words[1]), float(words[2])))
                continue
            if words[0] == "corner" and len(words) == 2:
                params["corner"] = words[1]
                continue
            if words[0] in SCALARS and len(words) == 2:
                if words[0] in params:
                    raise MeasureError(f"{path} line {number} repeats {words[0]}")
                params[words[0]] = float(words[1])
                continue
        except ValueError:
            pass
        raise MeasureError(f"{path} line {number} is not a parameter line: {line.strip()[:80]}")
    params |= tables
    check(params)
    return params

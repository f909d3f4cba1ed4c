import sys
from pathlib import Path

import numpy as np
import pytest

MEASURE = Path(__file__).resolve().parents[1]
CASES = MEASURE.parent / "tests" / "cases"
sys.path.insert(0, str(MEASURE))

import model_params  # noqa: E402
from model_params import build, fit_q1, ideal_peak, law_points, ozgf, read, solve_qmax, write  # noqa: E402
from waves import MeasureError  # noqa: E402

# the testmode bench's sweep, 200 points a decade from 100 Hz to 20 kHz
SWEEP = np.logspace(2, np.log10(20e3), int(200 * np.log10(200)) + 1)


@pytest.mark.parametrize("f0, quality, gain", [(3677.0, 0.92, 1.34), (2500.0, 1.3, 0.6), (4100.0, 0.7, 2.0)])
def test_fit_returns_a_known_response(f0, quality, gain):
    found = fit_q1(SWEEP, gain * ozgf(SWEEP, f0, quality))
    assert found == pytest.approx((f0, quality, gain), rel=0.01)


def test_fit_takes_points_in_any_order():
    order = np.random.default_rng(3).permutation(len(SWEEP))
    found = fit_q1(SWEEP[order], (1.34 * ozgf(SWEEP, 3677.0, 0.92))[order])
    assert found == pytest.approx((3677.0, 0.92, 1.34), rel=0.01)
    assert fit_q1(SWEEP[::-1], (1.34 * ozgf(SWEEP, 3677.0, 0.92))[::-1]) == pytest.approx(found, rel=1e-6)


def test_fit_through_noise():
    noise = 10 ** (np.random.default_rng(7).normal(0, 0.05, len(SWEEP)) / 20)
    found = fit_q1(SWEEP, 1.34 * ozgf(SWEEP, 3677.0, 0.92) * noise)
    assert found == pytest.approx((3677.0, 0.92, 1.34), rel=0.01)


def test_fit_refuses_a_sweep_without_both_edges():
    keep = SWEEP > 2500
    with pytest.raises(MeasureError, match="10 dB under its peak"):
        fit_q1(SWEEP[keep], ozgf(SWEEP[keep], 3677.0, 0.92))


@pytest.mark.parametrize("bad", ["nan", "zero", "repeat", "short"])
def test_fit_refuses_garbled_input(bad):
    frequency, response = SWEEP.copy(), ozgf(SWEEP, 3677.0, 0.92)
    if bad == "nan":
        response[300] = np.nan
    elif bad == "zero":
        response[300] = 0
    elif bad == "repeat":
        frequency[301] = frequency[300]
    else:
        frequency, response = frequency[:5], response[:5]
    with pytest.raises(MeasureError):
        fit_q1(frequency, response)


@pytest.mark.parametrize("quality", [1.0, 5.0])
def test_ideal_peak_against_a_dense_search(quality):
    ratio = np.linspace(0.5, 1.5, 1_000_001)
    gain = 20 * np.log10(np.abs(ozgf(ratio, 1.0, quality)))
    top = int(np.argmax(gain))
    assert ideal_peak(quality) == pytest.approx((gain[top], ratio[top]), abs=1e-4)


def test_maximum_q_from_peak_and_gain():
    f0, quality = solve_qmax(SWEEP, 1.34 * ozgf(SWEEP, 3370.0, 4.75), 1.34)
    assert (f0, quality) == pytest.approx((3370.0, 4.75), rel=0.01)

    # reversed order gives the same, and a gain twice as large must lower Q
    assert solve_qmax(SWEEP[::-1], 1.34 * ozgf(SWEEP, 3370.0, 4.75)[::-1], 1.34) == pytest.approx((f0, quality), rel=1e-6)
    assert solve_qmax(SWEEP, 1.34 * ozgf(SWEEP, 3370.0, 4.75), 2.68)[1] < 0.9 * quality


def test_maximum_q_out_of_range_fails():
    with pytest.raises(MeasureError, match="no Q"):
        solve_qmax(SWEEP, 1e-4 * ozgf(SWEEP, 3370.0, 4.75), 1.0)


def staircase(test_high_at=None, short=False):
    """The law bench's staircase with IQ = 0.2 nA + Ipd/10, then the two test modes."""
    time = np.arange(0, 48e-3 + 1e-9, 10e-6)
    cycle = np.floor(time / 1e-3)
    decade = np.minimum(40, cycle - 1 + np.minimum(1, 10 * (time / 1e-3 - cycle)))
    iq = 0.2e-9 + 1e-10 * 10 ** (np.maximum(decade, 0) / 10) / 10
    test = np.where(time > 42e-3, 1.8, 0.0)
    qmax = np.where(time > 45e-3, 1.8, 0.0)
    iq = np.where(test > 0.9, np.where(qmax > 0.9, 0.22e-9, 1.47e-9), iq)
    if test_high_at is not None:
        test = np.where(abs(time - (test_high_at + 0.95) * 1e-3) < 0.2e-3, 1.8, test)
    if short:
        time, decade, test, qmax, iq = (column[time < 20e-3] for column in (time, decade, test, qmax, iq))
    return time, decade, test, qmax, iq


def test_law_reads_every_step():
    time, decade, test, qmax, iq = staircase()
    points = law_points(time, decade, test, iq)
    assert len(points) == 41
    assert points[0] == pytest.approx((1e-10, 0.21e-9), rel=1e-3)
    assert points[20] == pytest.approx((1e-8, 1.2e-9), rel=1e-3)
    assert points[40] == pytest.approx((1e-6, 100.2e-9), rel=1e-3)
    assert model_params.test_mode_iq(time, test, qmax, iq) == pytest.approx((1.47e-9, 0.22e-9))


def test_law_refuses_a_short_or_disturbed_run():
    with pytest.raises(MeasureError, match="before step"):
        law_points(*[staircase(short=True)[index] for index in (0, 1, 2, 4)])
    with pytest.raises(MeasureError, match="TEST is high at step 12"):
        law_points(*[staircase(test_high_at=12)[index] for index in (0, 1, 2, 4)])
    time, decade, test, qmax, iq = staircase()
    with pytest.raises(MeasureError, match="staircase reads"):
        law_points(time, decade * 1.01, test, iq)


def typical():
    return {
        "corner": "tt", "f0_q1_hz": 3676.85, "q_q1": 0.92015, "f0_qmax_hz": 3369.87, "q_qmax": 4.7486,
        "gain": 1.33593, "iq_floor": 0.14877, "det_gain": 1.083, "det_floor_a": 6.0418e-10, "attack_s": 9.0188e-3,
        "release_s": 4.8986e-3, "cf_qmax_hz": 3341.69,
        "law": [(1e-10 * 10 ** (step / 10), 0.15 + 0.03 * step) for step in range(41)],
        "det_law": [(6e-10 * 10 ** (step / 5), 6.2e-10 * 10 ** (step / 5.3)) for step in range(16)],
        "compression": [(1.38e-9 * 10 ** (step / 2), 0.97 * 10 ** (-step / 8)) for step in range(6)],
    }


def test_file_round_trip(tmp_path):
    write(tmp_path / "params.txt", typical())
    back = read(tmp_path / "params.txt")
    assert back.pop("corner") == "tt"
    expected = typical()
    for name in ("law", "det_law", "compression"):
        assert np.array(back.pop(name)) == pytest.approx(np.array(expected[name]), rel=1e-8)
    for name, number in back.items():
        assert number == pytest.approx(expected[name], rel=1e-8), name
    assert (tmp_path / "params.txt").read_text().startswith("# ronzgf model parameters at tt")


def test_reads_the_model_test_input():
    params = read(CASES / "model_params_typical.txt")
    assert params["f0_q1_hz"] == 3350 and params["det_floor_a"] == pytest.approx(0.6e-9)
    assert params["law"][0] == (1e-9, 0.16) and len(params["law"]) == 10


def test_refuses_the_garbled_test_input():
    with pytest.raises(MeasureError, match="line 5"):
        read(CASES / "model_params_garbled.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("q_q1 ", "q_q2 "), "line 4"),
    (lambda text: text.replace("gain 1.33593", "gain"), "line 7"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("release_s")), "release_s"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("law"))
     + "\nlaw 1e-9 0.2\nlaw 2e-9 0.3", "at least 8"),
    (lambda text: text.replace("law 1e-10 ", "law 1e-6 "), "does not rise"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("det_law")), "det_law has 0"),
    (lambda text: text.replace("det_law 6e-10 ", "det_law 6e-8 "), "det_law's Isum does not rise"),
    (lambda text: text.replace("det_law 6e-10 6.2e-10", "det_law 6e-10 -6.2e-10"), "not two positive"),
    (lambda text: text + "det_law 1e-6\n", "not a parameter line"),
    (lambda text: text.replace("compression 1.38e-09 ", "compression 1e-06 "), "compression's amplitude does not rise"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("compression")), "compression has 0"),
    (lambda text: text + "iq_floor 0.2\n", "repeats iq_floor"),
    (lambda text: text.replace("iq_floor 0.14877", "iq_floor 1.2"), "below 1"),
    (lambda text: text.replace("attack_s 0.0090188", "attack_s nan"), "attack_s"),
])
def test_refuses_a_garbled_file(tmp_path, change, message):
    write(tmp_path / "params.txt", typical())
    path = tmp_path / "params.txt"
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "params.txt")


def squeeze(amplitude):
    """A made-up compression law, large over small-signal gain against the linear output peak."""
    return 1 / np.sqrt(1 + amplitude / 10e-9)


def staircase_tone(frequency, small_signal, moving=None, levels=6):
    """The compression deck's staircase, with the output squeezed by squeeze()."""
    time = np.arange(0, 4 * levels * 100 + 26) / (100 * frequency)
    stair = np.minimum(np.floor(time * frequency / 4 + 1e-6), levels - 1)
    level = 1e-9 * 10 ** (stair / 2)
    source = level * np.sin(2 * np.pi * frequency * time)
    factor = squeeze(level * small_signal)
    if moving is not None:
        factor = np.where(stair == moving, factor * (1 + 0.1 * (time * frequency % 4) / 4), factor)
    return time, source, small_signal * factor * level * np.sin(2 * np.pi * frequency * time)


def test_compression_reads_a_known_law():
    points = model_params.compression_points(*staircase_tone(2754.0, 1.38), 2754.0, 1.38)
    assert len(points) == 6
    for stair, (linear, factor) in enumerate(points):
        assert linear == pytest.approx(1.38e-9 * 10 ** (stair / 2), rel=1e-3)
        assert factor == pytest.approx(squeeze(linear), rel=1e-3)

    # the same run against a small-signal gain twice as large halves every factor
    doubled = model_params.compression_points(*staircase_tone(2754.0, 1.38), 2754.0, 2.76)
    assert [factor for _, factor in doubled] == pytest.approx([factor / 2 for _, factor in points], rel=1e-6)


@pytest.mark.parametrize("bad, message", [("moving", "moves"), ("level", "peak in"), ("short", "outside the run"),
                                          ("gain", "positive number")])
def test_compression_refuses_a_garbled_run(bad, message):
    time, source, output = staircase_tone(2754.0, 1.38, moving=3 if bad == "moving" else None)
    small_signal = float("nan") if bad == "gain" else 1.38
    if bad == "level":
        source = source * 2
    if bad == "short":
        time, source, output = (column[time < 20 / 2754.0] for column in (time, source, output))
    with pytest.raises(MeasureError, match=message):
        model_params.compression_points(time, source, output, 2754.0, small_signal)


def block_runs(folder):
    """Run folders as the four block decks write them, with known answers."""
    testmode, law, detector, compression = (folder / name for name in ("testmode", "agc_law", "detector", "compression"))
    for where in (testmode, law, detector, compression):
        where.mkdir()
    for case, f0, quality in (("q1", 3677.0, 0.92), ("qmax", 3370.0, 4.75)):
        output = 1.34 * ozgf(SWEEP, f0, quality)
        data = np.column_stack([SWEEP, np.ones_like(SWEEP), np.zeros_like(SWEEP), output.real, output.imag])
        np.savetxt(testmode / f"testmode_{case}.txt", data, header="frequency i(vin) i(vin) i(vout) i(vout)",
                   comments="", fmt="%.12e")
    time, decade, test, qmax, iq = staircase()
    np.savetxt(law / "agc_law.txt", np.column_stack([time, decade, test, qmax, iq]),
               header="time v(decade) v(test) v(qmax) iq_a", comments="", fmt="%.12e")
    (detector / "detector.txt").write_text("det_gain = 1.083\ndet_floor_na = 0.604\nattack_ms = 9.02\nrelease_ms = 4.9\n")
    ipd = 0.6e-9 * 10 ** (np.arange(16) / 5)
    np.savetxt(detector / "detector_dc.txt", np.column_stack([np.arange(16), ipd, ipd, ipd, 0.16 + 0.033 * np.log(ipd / 0.6e-9)]),
               header="v-sweep pin_a isum_a ipd_a cap_v", comments="", fmt="%.12e")
    frequency, top = model_params.centre_q1(testmode)
    np.savetxt(compression / "model_compression.txt", np.column_stack(staircase_tone(frequency, top)),
               header="time i(vin) i(vout)", comments="", fmt="%.12e")
    return testmode, law, detector, compression


def test_build_from_block_runs(tmp_path):
    params = build(*block_runs(tmp_path), "tt")
    assert (params["f0_q1_hz"], params["q_q1"], params["gain"]) == pytest.approx((3677.0, 0.92, 1.34), rel=0.01)
    assert (params["f0_qmax_hz"], params["q_qmax"]) == pytest.approx((3370.0, 4.75), rel=0.01)
    assert params["cf_qmax_hz"] == pytest.approx(3370.0 * ideal_peak(4.75)[1], rel=1e-3)
    assert params["iq_floor"] == pytest.approx(0.22 / 1.47)
    assert params["law"][20] == pytest.approx((1e-8, 1.2 / 1.47), rel=1e-3)
    assert params["det_floor_a"] == pytest.approx(0.604e-9)
    assert (params["attack_s"], params["release_s"]) == pytest.approx((9.02e-3, 4.9e-3))
    pin = 0.6e-9 * 10 ** (10 / 5)
    assert params["det_law"][10] == pytest.approx((np.hypot(pin, 0.604e-9), pin), rel=1e-9)
    top = 1.34 * 10 ** (ideal_peak(0.92)[0] / 20)
    linear, factor = params["compression"][4]
    assert linear == pytest.approx(100e-9 * top, rel=2e-3)
    assert factor == pytest.approx(squeeze(linear), rel=2e-3)

    table = model_params.cap_table(tmp_path / "detector")
    assert model_params.cap_voltage(6e-9, table) == pytest.approx(0.16 + 0.033 * np.log(10), abs=1e-6)
    with pytest.raises(MeasureError, match="outside the detector table"):
        model_params.cap_voltage(1e-6, table)


def test_build_fails_on_a_missing_run(tmp_path):
    testmode, law, detector, compression = block_runs(tmp_path)
    (compression / "model_compression.txt").unlink()
    with pytest.raises(MeasureError, match="model_compression.txt is missing"):
        build(testmode, law, detector, compression, "tt")
    (tmp_path / "again").mkdir()
    block_runs(tmp_path / "again")
    testmode, law, detector, compression = (tmp_path / "again" / name for name in ("testmode", "agc_law", "detector", "compression"))
    (detector / "detector.txt").write_text("det_gain = 1.083\nattack_ms = 9.02\nrelease_ms = 4.9\n")
    with pytest.raises(MeasureError, match="det_floor_na"):
        build(testmode, law, detector, compression, "tt")
    (testmode / "testmode_qmax.txt").unlink()
    with pytest.raises(MeasureError, match="testmode_qmax.txt is missing"):
        build(testmode, law, detector, compression, "tt")


def test_capacitor_table_must_rise(tmp_path):
    block_runs(tmp_path)
    ipd = 0.6e-9 * 10 ** (np.arange(16) / 5)
    cap = 0.16 + 0.033 * np.log(ipd / 0.6e-9)
    cap[6] = cap[4]
    np.savetxt(tmp_path / "detector" / "detector_dc.txt", np.column_stack([np.arange(16), ipd, ipd, ipd, cap]),
               header="v-sweep pin_a isum_a ipd_a cap_v", comments="", fmt="%.12e")
    with pytest.raises(MeasureError, match="does not rise"):
        model_params.cap_table(tmp_path / "detector")


def test_detector_law_against_the_model_sum():
    pin = 1e-9 * 10 ** (np.arange(-1, 16) / 5)
    ipd = 1.26 * pin * (pin / 1e-9) ** -0.07
    law = model_params.detector_law(pin, ipd, 0.6e-9)
    assert len(law) == 17
    assert law[1] == pytest.approx((np.hypot(1e-9, 0.6e-9), 1.26e-9), rel=1e-9)
    assert law[-1][1] / law[-1][0] == pytest.approx(1.26 * 1000 ** -0.07, rel=1e-3)

    # any order, and a doubled floor moves the low end
    order = np.random.default_rng(5).permutation(len(pin))
    assert np.array(model_params.detector_law(pin[order], ipd[order], 0.6e-9)) == pytest.approx(np.array(law), rel=1e-12)
    assert model_params.detector_law(pin, ipd, 1.2e-9)[0][0] > 1.5 * law[0][0]


def test_detector_law_drops_points_that_fall():
    pin = np.concatenate([[-1.8e-10, -6e-11, 0.0], 1e-9 * 10 ** (np.arange(10) / 5)])
    ipd = np.concatenate([[6.2e-10, 6.1e-10, 6.3e-10], 1e-9 * 10 ** (np.arange(10) / 5)])
    ipd[7] = ipd[6]
    law = model_params.detector_law(pin, ipd, 0.6e-9)
    assert len(law) == 9
    assert all(later[0] > earlier[0] and later[1] > earlier[1] for earlier, later in zip(law, law[1:]))


@pytest.mark.parametrize("bad", ["short", "nan", "shape", "floor"])
def test_detector_law_refuses_garbled_input(bad):
    pin = 1e-9 * 10 ** (np.arange(12) / 5)
    ipd, floor = pin.copy(), 0.6e-9
    if bad == "short":
        pin, ipd = pin[:7], ipd[:7]
    elif bad == "nan":
        ipd[4] = np.nan
    elif bad == "shape":
        ipd = ipd[:-1]
    else:
        floor = float("nan")
    with pytest.raises(MeasureError):
        model_params.detector_law(pin, ipd, floor)

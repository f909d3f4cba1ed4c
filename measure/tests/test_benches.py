import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import agc_gain  # noqa: E402
import agc_step  # noqa: E402
import channel  # noqa: E402
import noise  # noqa: E402
import power  # noqa: E402
import psr  # noqa: E402
import quiet  # noqa: E402
import ringdown  # noqa: E402
import startup  # noqa: E402
import testmux  # noqa: E402
import thd  # noqa: E402
from waves import MeasureError  # noqa: E402

QMAX, Q1, F0 = 3700.0, 3000.0, 3730.0


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    (tmp_path / "cf.txt").write_text(f"cf_qmax_hz = {QMAX}\ncf_q1_hz = {Q1}\n")
    return tmp_path


def write(path, columns):
    """A table as wrdata writes it, a complex column under its name twice."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    np.savetxt(path, np.column_stack(data), header=" ".join(names), comments="", fmt="%.12e")


def times(stop, frequency, per_cycle=40):
    steps = (0.7 + 0.6 * np.random.default_rng(3).random(int(1.5 * stop * frequency * per_cycle))) / (frequency * per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def closed_loop(frequency, rms, gain_db, distortion=0.0, stop=None):
    stop = stop or 25e-3 + 8 / frequency
    time = times(stop, frequency)
    phase = 2 * np.pi * frequency * time
    source = rms * np.sqrt(2) * np.sin(phase)
    output = 10 ** (gain_db / 20) * rms * np.sqrt(2) * (np.sin(phase) + distortion * np.sin(3 * phase))
    return time, source, output


def ozgf(frequency, quality):
    s, w0 = 2j * np.pi * np.asarray(frequency), 2 * np.pi * F0
    return w0 ** 7 * (s + w0 / 10) / (s ** 2 + s * w0 / quality + w0 ** 2) ** 4


@pytest.mark.parametrize("loud_qmax, loud_q1", [(8.0, 11.0), (11.0, 8.0)])
def test_agc_gain_keeps_the_larger_loud_gain(loud_qmax, loud_q1):
    found = agc_gain.figures({"50pa": 47.0, "100pa": 45.0, "100na_qmax": loud_qmax, "100na_q1": loud_q1})
    assert found["drop_db"] == pytest.approx(34.0)
    assert found["gain_50pa_db"] == 47.0


def test_agc_gain_from_files(folder):
    for run, frequency, rms, gain in [("50pa", QMAX, 50e-12, 46.0), ("100pa", QMAX, 100e-12, 44.0),
                                      ("100na_qmax", QMAX, 100e-9, 8.0), ("100na_q1", Q1, 100e-9, 6.0)]:
        time, source, output = closed_loop(frequency, rms, gain)
        write(folder / f"gain_{run}.txt", {"time": time, "i(vin)": source, "i(vout)": output})
    found = agc_gain.figures(agc_gain.gains())
    assert found["gain_50pa_db"] == pytest.approx(46.0, abs=1e-3)
    assert found["drop_db"] == pytest.approx(36.0, abs=1e-3)


@pytest.mark.parametrize("q1_share, qmax_share", [(0.03, 0.01), (0.01, 0.03)])
def test_thd_keeps_the_larger(folder, q1_share, qmax_share):
    for run, frequency, share in [("q1", Q1, q1_share), ("qmax", QMAX, qmax_share)]:
        time, source, output = closed_loop(frequency, 200e-9 / np.sqrt(2), 6.0, share)
        write(folder / f"thd_{run}.txt", {"time": time, "i(vin)": source, "i(vout)": output})
    found = thd.figures()
    assert found["thd_pct"] == pytest.approx(3.0, abs=0.003)
    assert found["thd_q1_pct"] == pytest.approx(100 * q1_share, abs=0.003)
    assert found["thd_qmax_pct"] == pytest.approx(100 * qmax_share, abs=0.003)


def test_thd_fails_on_the_wrong_frequency(folder):
    (folder / "cf.txt").write_text(f"cf_qmax_hz = {QMAX}\n")
    time, source, output = closed_loop(Q1, 1e-7, 6.0)
    write(folder / "thd_q1.txt", {"time": time, "i(vin)": source, "i(vout)": output})
    with pytest.raises(MeasureError, match="cf_q1_hz"):
        thd.figures()


@pytest.mark.parametrize("low, high, worst", [(12.0, 25.0, 12.0), (25.0, 12.0, 12.0), (45.0, 20.0, 45.0), (20.0, 45.0, 45.0)])
def test_channel_reports_the_gain_farther_from_the_middle(low, high, worst):
    found = channel.figures((low, 400e-9), (high, 410e-9), (low, 420e-9))
    assert found["gain_db"] == worst
    assert found["open_supply_ratio_pct"] == pytest.approx(105.0)


def test_channel_from_files(folder):
    for name, gain, supply in [("04", 22.0, 500e-9), ("08", 21.0, 505e-9), ("open", 22.5, 450e-9)]:
        time, source, output = closed_loop(QMAX, 3e-9, gain)
        write(folder / f"channel_{name}.txt", {"time": time, "i(vin)": source, "i(vout)": output,
                                                "i(vsupply)": -supply * (1 + 0.1 * np.sin(4 * np.pi * QMAX * time))})
    found = channel.figures(*(channel.run(name, QMAX) for name in ("04", "08", "open")))
    assert found["gain_db"] == pytest.approx(21.0, abs=1e-3)
    assert found["open_gain_db"] == pytest.approx(22.5, abs=1e-3)
    assert found["open_supply_ratio_pct"] == pytest.approx(90.0, abs=1e-3)


def test_power(folder):
    time, source, output = closed_loop(QMAX, 1e-9, 30.0)
    write(folder / "power.txt", {"time": time, "i(vin)": source, "i(vout)": output,
                                 "i(vsupply)": -600e-9 - 100e-9 * abs(np.sin(2 * np.pi * QMAX * time)),
                                 "v(vsupply)": np.full_like(time, 1.8), "i(vbias)": np.full_like(time, 1.5e-9),
                                 "v(ibias)": np.full_like(time, 0.25)})
    found = power.figures()
    assert found["total_uw"] == pytest.approx(1.8 * (0.6 + 0.2 / np.pi) + 0.25 * 1.5e-3, rel=1e-4)
    assert found["bias_uw"] == pytest.approx(0.25 * 1.5e-3, rel=1e-6)


def test_power_fails_when_unsettled(folder):
    time, source, output = closed_loop(QMAX, 1e-9, 30.0)
    output = output * (1 + 100 * (time - time[-1] + 8 / QMAX).clip(0))
    write(folder / "power.txt", {"time": time, "i(vin)": source, "i(vout)": output, "i(vsupply)": -6e-7 + 0 * time,
                                 "v(vsupply)": 1.8 + 0 * time, "i(vbias)": 1.5e-9 + 0 * time, "v(ibias)": 0.25 + 0 * time})
    with pytest.raises(MeasureError, match="not settled"):
        power.figures()


def step_run(folder, settles):
    """The two pair runs of agc_step, whose four measured levels settle exponentially with the given time constants."""
    time = times(150e-3, QMAX, per_cycle=24)
    for pair, quiet, loud in [("pair1", 50e-12, 5e-9), ("pair2", 1e-9, 100e-9)]:
        rms = np.select([time < 30e-3, time < 90e-3], [quiet, loud], quiet)
        gain = np.full_like(time, 40.0)
        for (name, step, end, _, louder), tau in zip(agc_step.STEPS, settles):
            if name == pair:
                inside = (time >= step) & (time < end)
                gain[inside] += (6.0 if louder else -6.0) * np.exp(-(time[inside] - step) / tau)
        source = rms * np.sqrt(2) * np.sin(2 * np.pi * QMAX * time)
        (folder / pair).mkdir(exist_ok=True)
        (folder / pair / "cf.txt").write_text(f"cf_qmax_hz = {QMAX}\n")
        write(folder / pair / "agc_step.txt", {"time": time, "i(vin)": source, "i(vout)": source * 10 ** (gain / 20)})


@pytest.mark.parametrize("settles", [(1e-3, 2e-3, 4e-3, 3e-3), (4e-3, 3e-3, 1e-3, 2e-3)])
def test_agc_step_keeps_the_slowest(folder, settles):
    step_run(folder, settles)
    found = agc_step.figures()
    # a cycle reads the gain at its middle, so the settling time is good to half a cycle
    assert found["settle_ms"] == pytest.approx(4 * np.log(6), abs=0.6e3 / QMAX)
    for number, tau in enumerate(settles, start=1):
        assert found[f"settle_{number}_ms"] == pytest.approx(1e3 * tau * np.log(6), abs=0.6e3 / QMAX)
    assert found["overshoot_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("pair, number", [("pair1", 1), ("pair2", 3)])
def test_agc_step_checks_the_schedule(folder, pair, number):
    step_run(folder, (1e-3,) * 4)
    path = folder / pair / "agc_step.txt"
    text = path.read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if 30e-3 <= float(row[0]) < 90e-3:
            row[1] = f"{float(row[1]) / 2:.12e}"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match=f"level {number}"):
        agc_step.figures()


def test_agc_step_needs_both_pairs(folder):
    step_run(folder, (1e-3,) * 4)
    (folder / "pair2" / "agc_step.txt").unlink()
    with pytest.raises(MeasureError, match="pair2/agc_step.txt is missing"):
        agc_step.figures()


def test_startup(folder):
    time = times(40e-3, QMAX)
    output = 3e-8 * (1 - np.exp(-time / 3e-3)) * np.sin(2 * np.pi * QMAX * time)
    write(folder / "startup.txt", {"time": time, "i(vin)": 0 * time, "i(vout)": output, "v(vdd)": 1.8 + 0 * time})
    expected = 3 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert startup.figures()["ready_ms"] == pytest.approx(expected, abs=0.6e3 / QMAX)


def test_psr(folder):
    frequency = np.logspace(3, np.log10(20e3), 261)
    one = np.ones_like(frequency) + 0j
    write(folder / "psr_input.txt", {"frequency": frequency, "i(vin)": one, "i(vout)": ozgf(frequency, 5.0)})
    write(folder / "psr_supply.txt", {"frequency": frequency, "i(vin)": 0 * one, "i(vout)": 2e-9 * one})
    found = psr.figures()
    assert found["input_pa"] == pytest.approx(2000 / 10 ** (56.07 / 20), rel=0.01)


def test_noise(folder):
    frequency = np.logspace(np.log10(2e3), np.log10(8e3), 603)
    write(folder / "noise_ac.txt", {"frequency": frequency, "i(vin)": np.ones_like(frequency) + 0j,
                                    "i(vout)": ozgf(frequency, 5.0)})
    density = 1e9 * 1e-12 * abs(ozgf(frequency, 5.0))
    write(folder / "noise_spectrum.txt", {"frequency": frequency, "onoise_spectrum": density})
    found = noise.figures()

    # a white 1 pA/rtHz input through the filter, over the band, against the peak gain
    low, high = noise.band(frequency, ozgf(frequency, 5.0), 3)
    fine = np.linspace(low, high, 20001)
    expected = np.sqrt(np.trapezoid(abs(ozgf(fine, 5.0)) ** 2, fine)) / abs(ozgf(frequency, 5.0)).max()
    assert found["input_pa"] == pytest.approx(expected, rel=2e-3)
    assert 0.8 * np.sqrt(high - low) < found["input_pa"] < np.sqrt(high - low)


def test_ringdown(folder):
    time = times(30e-3, QMAX)
    output = 1e-10 + 5e-8 * np.exp(-time / 0.43e-3) * np.sin(2 * np.pi * QMAX * time) + 0.3e-9 * np.sin(2 * np.pi * 50 * time)
    write(folder / "ringdown.txt", {"time": time, "i(vin)": 0 * time, "i(vout)": output})
    found = ringdown.figures()
    assert found["residual_na"] == pytest.approx(0.3, rel=0.01)


def test_quiet_reads_the_late_tone_about_its_offset(folder):
    time = times(42e-3, 3000.0)
    ring = 4e-9 * np.exp(-(time - 1e-3).clip(0) / 2e-3) * np.sin(2 * np.pi * 3000.0 * time) * (time > 1e-3)
    late = 0.1e-9 * np.sqrt(2) * np.sin(2 * np.pi * 2900.0 * time + 0.3)
    write(folder / "quiet.txt", {"time": time, "i(vout)": 2e-9 + ring + late})
    assert quiet.figures()["residual_na"] == pytest.approx(0.1, rel=0.01)


def test_quiet_ignores_what_died_before_the_window(folder):
    time = times(42e-3, 3000.0)
    ring = 4e-9 * np.exp(-(time - 1e-3).clip(0) / 1e-3) * np.sin(2 * np.pi * 3000.0 * time) * (time > 1e-3)
    write(folder / "quiet.txt", {"time": time, "i(vout)": -1e-9 + ring})
    assert quiet.figures()["residual_na"] < 1e-6


def test_quiet_run_too_short(folder):
    time = times(35e-3, 3000.0)
    write(folder / "quiet.txt", {"time": time, "i(vout)": 0 * time})
    with pytest.raises(MeasureError, match="outside the run"):
        quiet.figures()


def test_detector_reading():
    assert testmux.detector_error_pct(1.1e-9, 1e-9) == pytest.approx(10, abs=1e-9)
    assert testmux.detector_error_pct(-0.5e-9, 1e-9) == pytest.approx(-50, abs=1e-9)
    assert testmux.detector_error_pct(1e-9, -2e-9) == pytest.approx(-50, abs=1e-9)
    with pytest.raises(testmux.MeasureError):
        testmux.detector_error_pct(1e-9, 0)


def test_off_reading():
    time = np.linspace(0, 8 / QMAX, 8001)
    tone = 2e-12 * np.sin(2 * np.pi * QMAX * time)
    assert testmux.off_na(time, tone + 1e-12, QMAX, 0, 8 / QMAX) == pytest.approx(0.002, rel=1e-3)
    assert testmux.off_na(time, tone - 5e-12, QMAX, 0, 8 / QMAX) == pytest.approx(0.005, rel=1e-3)
    with pytest.raises(testmux.MeasureError):
        testmux.off_na(time, tone, QMAX, 0, 0.5 / QMAX)


def write_testmux(folder, glitch=0.0, ripple=0.2):
    frequency = np.logspace(3, np.log10(20e3), 261)
    one = np.ones_like(frequency) + 0j
    for hold, loss in (("04", 0.98), ("08", 0.9)):
        write(folder / f"mux_direct_{hold}.txt", {"frequency": frequency, "i(vin)": one, "i(vout)": ozgf(frequency, 5.0)})
        write(folder / f"mux_tp_{hold}.txt", {"frequency": frequency, "i(vin)": one, "i(vtp)": loss * ozgf(frequency, 5.0)})
    t10 = 25e-3 + 8 / QMAX
    t11 = t10 + 1e-3 + 8 / QMAX
    t01 = t11 + 1e-3 + 8 / QMAX
    (folder / "cf.txt").write_text(f"cf_qmax_hz = {QMAX}\nt10_s = {t10}\nt11_s = {t11}\nt01_s = {t01}\n")
    time, source, output = closed_loop(QMAX, 3e-9, 22.0, stop=t01 + 1e-3 + 8 / QMAX)
    steered = (time > t10) & (time < t11)
    # The ripple at twice the tone averages out over the whole cycles read.
    detector = -0.8e-9 * (1 + ripple * np.sin(4 * np.pi * QMAX * time))
    test_pin = np.where(steered, 0.95 * output, np.where(time < t10, 3e-12, np.where(time < t01, -5e-12, 0.88e-9)))
    # the switch to TPSEL=11 kicks TP just after t11, which no reading may see
    test_pin = test_pin + np.where((time > t11) & (time < t11 + 50e-6), glitch, 0.0)
    write(folder / "mux_tone.txt", {"time": time, "i(vin)": source, "i(vout)": np.where(time < t10, output, 2e-12),
                                    "i(vtp)": test_pin, "ipd": detector})


@pytest.mark.parametrize("glitch", [0.0, 1e-6])
def test_testmux(folder, glitch):
    write_testmux(folder, glitch)
    found = testmux.figures()
    assert found["error_db"] == pytest.approx(-20 * np.log10(0.9), abs=0.01)
    assert found["tp10_error_db"] == pytest.approx(20 * np.log10(0.95), abs=0.01)
    assert found["tp00_na"] == pytest.approx(0.003, rel=1e-3)
    assert found["tp11_na"] == pytest.approx(0.005, rel=1e-3)
    assert found["tp01_error_pct"] == pytest.approx(10, abs=1e-3)


def test_testmux_fails_on_a_constant_detector_current(folder):
    write_testmux(folder, ripple=0.0)
    with pytest.raises(testmux.MeasureError):
        testmux.figures()

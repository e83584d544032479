import math
import os

import numpy as np
import pytest

from flonda_meas import measure, post


def bandpass(freq, centre, quality, gain=1.0):
    x = freq / centre
    return gain * (x / quality) / np.sqrt((1 - x * x) ** 2 + (x / quality) ** 2)


FREQ = np.logspace(1, 6, 3001)


# FREQUENCY RESPONSE

def test_peak_and_quality_of_a_known_bandpass():
    mag = bandpass(FREQ, 8000.0, 2.0)
    centre, top = measure.peak(FREQ, mag)
    assert centre == pytest.approx(8000.0, rel=1e-3)
    assert top == pytest.approx(1.0, rel=1e-3)
    assert measure.quality(FREQ, mag) == pytest.approx(2.0, rel=2e-3)


def test_quality_tells_q_from_twice_q():
    assert measure.quality(FREQ, bandpass(FREQ, 1000.0, 4.0)) == pytest.approx(4.0, rel=2e-3)
    assert measure.quality(FREQ, bandpass(FREQ, 1000.0, 1.0)) == pytest.approx(1.0, rel=2e-3)


def test_band_edges_in_order():
    low, high = measure.band_edges(FREQ, bandpass(FREQ, 1000.0, 2.0))
    assert low < 1000.0 < high
    assert math.sqrt(low * high) == pytest.approx(1000.0, rel=1e-3)


def test_skirt_of_a_second_order_bandpass():
    # |H(f0/10)| = 0.05 / sqrt(0.99^2 + 0.05^2) at Q = 2
    expected = -20 * math.log10(0.05 / math.sqrt(0.99 ** 2 + 0.05 ** 2))
    assert measure.skirt_db(FREQ, bandpass(FREQ, 2000.0, 2.0)) == pytest.approx(expected, abs=0.02)


def test_skirt_falls_with_a_leak():
    clean = bandpass(FREQ, 2000.0, 2.0)
    leaky = clean + 0.05
    assert measure.skirt_db(FREQ, leaky) < measure.skirt_db(FREQ, clean) - 3


def test_far_skirt_of_a_second_order_bandpass():
    # |H(f0/100)| = 0.005 / sqrt(0.9999^2 + 0.005^2) at Q = 2
    expected = -20 * math.log10(0.005 / math.sqrt(0.9999 ** 2 + 0.005 ** 2))
    assert measure.skirt_db(FREQ, bandpass(FREQ, 2000.0, 2.0), 100) == pytest.approx(expected, abs=0.02)
    assert measure.skirt_db(FREQ, bandpass(FREQ, 2000.0, 2.0), 100) > measure.skirt_db(FREQ, bandpass(FREQ, 2000.0, 2.0)) + 19


def lossy_bandpass(freq, centre, quality, loss, gain=0.25):
    """Two-integrator bandpass whose lossless integrator has the given loss, by its transfer function."""
    s = 2j * np.pi * freq
    w = 2 * np.pi * centre
    return gain * w * (s + loss * w) / (s * s + s * w * (1 / quality + loss) + w * w * (1 + loss / quality))


SWEEP = np.logspace(0, 6, 361)


@pytest.mark.parametrize("centre", [250.0, 1000.0, 8000.0])
@pytest.mark.parametrize("loss", [0.02, -0.02])
@pytest.mark.parametrize("gain", [0.25, -0.25])
def test_loss_of_a_known_biquad_with_its_sign(centre, loss, gain):
    response = lossy_bandpass(SWEEP, centre, 2.0, loss, gain)
    assert measure.loss_pct(SWEEP, response) == pytest.approx(100 * loss, abs=0.05)


def test_loss_of_a_lossless_biquad_is_zero():
    assert measure.loss_pct(SWEEP, lossy_bandpass(SWEEP, 1000.0, 2.0, 0.0)) == pytest.approx(0.0, abs=0.01)


def test_loss_needs_the_sweep_to_reach_its_frequency():
    with pytest.raises(measure.MeasureError):
        measure.loss_pct(FREQ, lossy_bandpass(FREQ, 1000.0, 2.0, 0.02))


def test_complex_value_between_samples():
    freq = np.logspace(0, 4, 241)
    response = 1 / (1 + 1j * freq / 100.0)
    assert measure.complex_at(freq, response, 123.4) == pytest.approx(1 / (1 + 1.234j), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.complex_at(freq, response, 0.5)


def test_selectivity_is_centre_over_ten_times_centre():
    mag = bandpass(FREQ, 8000.0, 2.0)
    assert measure.selectivity_db(FREQ, mag, 8000.0) == pytest.approx(25.96, abs=0.05)


def test_nominal_f0_at_the_spec_bias():
    # 16.90 nA at 27 C is the 8 kHz setting
    assert measure.nominal_f0(16.90e-9, 27.0) == pytest.approx(8000.0, rel=0.005)
    assert measure.nominal_f0(2.113e-9, 27.0) == pytest.approx(1000.0, rel=0.005)


def test_error_sign():
    assert measure.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert measure.error_pct(90.0, 100.0) == pytest.approx(-10.0)


def test_peak_at_the_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.peak(FREQ, np.linspace(1.0, 2.0, FREQ.size))


def test_unsorted_or_negative_response_fails():
    mag = bandpass(FREQ, 1000.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.quality(FREQ[::-1], mag)
    with pytest.raises(measure.MeasureError):
        measure.quality(FREQ, -mag)


# TIME DOMAIN

def test_thd_of_a_known_harmonic():
    fundamental = 8000.0
    time = np.linspace(0, 20 / fundamental, 20001)
    signal = 20e-9 + 10e-9 * np.sin(2 * np.pi * fundamental * time) + 0.2e-9 * np.sin(2 * np.pi * 3 * fundamental * time)
    assert measure.thd_pct(time, signal, fundamental) == pytest.approx(2.0, rel=1e-3)


def test_thd_counts_second_and_tenth():
    fundamental = 1000.0
    time = np.linspace(0, 12 / fundamental, 30001)
    signal = np.sin(2 * np.pi * fundamental * time) + 0.03 * np.sin(2 * np.pi * 2 * fundamental * time) \
        + 0.04 * np.sin(2 * np.pi * 10 * fundamental * time)
    assert measure.thd_pct(time, signal, fundamental) == pytest.approx(5.0, rel=1e-3)


def test_tone_amplitudes_of_three_tones():
    time = np.linspace(0, 32 / 8000, 12801)
    signal = 20e-9 + 0.3e-9 * np.sin(2 * np.pi * 800 * time) + 5e-9 * np.sin(2 * np.pi * 8000 * time) \
        + 1e-9 * np.cos(2 * np.pi * 80000 * time)
    # 40 samples a period of the highest tone, as the whole-channel bench takes
    amplitudes = measure.tone_amplitudes(time, signal, (800, 8000, 80000), 20 / 8000)
    assert amplitudes == pytest.approx([0.3e-9, 5e-9, 1e-9], rel=3e-3)


def test_tone_amplitudes_need_whole_periods_in_the_span():
    time = np.linspace(0, 32 / 8000, 12801)
    signal = np.sin(2 * np.pi * 8000 * time)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, signal, (800, 8000), 15 / 8000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, signal, (8000, 8000), 20 / 8000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitudes(time, signal, (800, 8000), 40 / 8000)


def test_settle_time_of_a_step_response():
    time = np.linspace(0, 20e-3, 2001)
    signal = 20e-9 * (1 - np.exp(-time / 1e-3))
    assert measure.settle_time(time, signal, 20e-9, 0.1) == pytest.approx(1e-3 * math.log(10), rel=0.01)


def test_settle_in_a_wrong_state_can_read_the_record_end():
    time = np.linspace(0, 22e-3, 2201)
    signal = 60e-9 * (1 - np.exp(-time / 1e-3))
    assert measure.settle_time(time, signal, 20e-9, 0.1, or_end=True) == pytest.approx(22e-3)


def test_settle_in_a_wrong_state_fails():
    # The channel resting at three times I_DC is a wrong state, not a settled one.
    time = np.linspace(0, 20e-3, 2001)
    signal = 60e-9 * (1 - np.exp(-time / 1e-3))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, signal, 20e-9, 0.1)


def test_settle_after_an_overshoot():
    time = np.linspace(0, 10e-3, 1001)
    signal = np.where(time < 4e-3, 30e-9, 20.5e-9)
    assert measure.settle_time(time, signal, 20e-9, 0.1) == pytest.approx(4e-3, abs=2e-5)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 0.5e-3, 2e-3)


# LOOP GAIN

def probe_runs(loop, output_impedance, load_impedance):
    """Tian probe data of a unilateral loop with known gain, by circuit algebra."""
    v1 = load_impedance / (loop * load_impedance + load_impedance + output_impedance)
    i2 = load_impedance * (-loop - 1) / (loop * load_impedance + load_impedance + output_impedance)
    return v1, i2


def test_loop_gain_recovers_a_known_loop():
    freq = np.logspace(0, 8, 801)
    s = 2j * np.pi * freq
    loop = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    v1, i2 = probe_runs(loop, 1e3, 1e6)
    expected = loop * 1e6 / (1e6 + 1e3)
    assert np.allclose(measure.loop_gain(v1, i2), expected, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(0, 9, 2001)
    s = 2j * np.pi * freq
    loop = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    # unity near 0.786 MHz, phase -90 - atan(0.786) = -128.2 degrees
    assert measure.phase_margin(freq, loop) == pytest.approx(51.8, abs=0.3)


def test_phase_margin_sign_of_a_positive_feedback_loop():
    freq = np.logspace(0, 9, 2001)
    s = 2j * np.pi * freq
    loop = -1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop)


def test_loop_below_one_fails():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))


# FILES

def printed(capsys):
    """The figures a post step printed, by name."""
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_garbled_wrdata_fails(tmp_path):
    path = write(tmp_path, "response.txt", "1 2\n3 x\n5 6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_short_row_fails(tmp_path):
    path = write(tmp_path, "response.txt", "1 2\n3\n5 6\n7 8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def write_ac(folder, response, freq=SWEEP):
    """The ac bench's magnitude and complex files of one response."""
    write(folder, "response.txt", "".join(f"{f:.10e} {abs(h):.10e}\n" for f, h in zip(freq, response)))
    write(folder, "response_complex.txt", "".join(f"{f:.10e} {h.real:.10e} {h.imag:.10e}\n" for f, h in zip(freq, response)))


def test_ac_post_prints_figures(tmp_path, monkeypatch, capsys):
    dense = np.logspace(0, 6, 3601)
    write_ac(tmp_path, lossy_bandpass(dense, 7800.0, 2.1, 0.0), dense)
    write(tmp_path, "op.txt", "iout_rest_na 20.1\nibias 1.69e-08\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 0
    lines = printed(capsys)
    assert float(lines["q"]) == pytest.approx(2.1, rel=3e-3)
    assert float(lines["f0_err_pct"]) == pytest.approx(100 * (7800 / measure.nominal_f0(16.9e-9, 27) - 1), abs=0.05)


@pytest.mark.parametrize("loss", [0.04, -0.02])
def test_ac_post_prints_the_far_skirt_and_the_loss(tmp_path, monkeypatch, capsys, loss):
    response = lossy_bandpass(SWEEP, 1000.0, 2.0, loss, -0.25)
    write_ac(tmp_path, response)
    write(tmp_path, "op.txt", "iout_rest_na 20.1\nibias 2.113e-09\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 0
    lines = printed(capsys)
    centre, top = measure.peak(SWEEP, np.abs(response))
    floor = abs(lossy_bandpass(np.array([centre / 100]), 1000.0, 2.0, loss, -0.25)[0])
    assert float(lines["far_skirt_db"]) == pytest.approx(20 * math.log10(top / floor), abs=0.05)
    assert float(lines["loss_pct"]) == pytest.approx(100 * loss, abs=0.05)
    assert float(lines["skirt_db"]) < float(lines["far_skirt_db"])


def test_ac_post_without_the_complex_response_fails(tmp_path, monkeypatch):
    write_ac(tmp_path, lossy_bandpass(SWEEP, 1000.0, 2.0, 0.04))
    os.remove(os.path.join(tmp_path, "response_complex.txt"))
    write(tmp_path, "op.txt", "iout_rest_na 20.1\nibias 2.113e-09\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1


def test_ac_post_with_a_garbled_complex_response_fails(tmp_path, monkeypatch):
    write_ac(tmp_path, lossy_bandpass(SWEEP, 1000.0, 2.0, 0.04))
    with open(os.path.join(tmp_path, "response_complex.txt"), "a") as handle:
        handle.write("1.1e+06 2.0e-03\n")
    write(tmp_path, "op.txt", "iout_rest_na 20.1\nibias 2.113e-09\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1


def test_ac_post_with_a_sweep_from_20_hz_fails(tmp_path, monkeypatch):
    freq = SWEEP[SWEEP >= 20]
    write_ac(tmp_path, lossy_bandpass(freq, 1000.0, 2.0, 0.04), freq)
    write(tmp_path, "op.txt", "iout_rest_na 20.1\nibias 2.113e-09\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1


def test_ac_post_with_two_sweeps_fails(tmp_path, monkeypatch):
    write_ac(tmp_path, lossy_bandpass(SWEEP, 1000.0, 2.0, 0.04))
    response = lossy_bandpass(SWEEP * 1.01, 1000.0, 2.0, 0.04)
    write(tmp_path, "response_complex.txt",
          "".join(f"{f:.10e} {h.real:.10e} {h.imag:.10e}\n" for f, h in zip(SWEEP * 1.01, response)))
    write(tmp_path, "op.txt", "iout_rest_na 20.1\nibias 2.113e-09\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1


def test_ac_post_without_its_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1


def test_ac_post_with_a_missing_scalar_fails(tmp_path, monkeypatch):
    write_ac(tmp_path, lossy_bandpass(SWEEP, 7800.0, 2.1, 0.04))
    write(tmp_path, "op.txt", "iout_rest_na 20.1\nibias 1.69e-08\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1


def well_columns(time, well=1.0, rise=2e-3):
    """The well bias rising to `well` in `rise`, and five pockets, z1 the highest at 0.46 V."""
    pockets = [0.44, 0.46, 0.42, 0.40, 0.38]
    level = well * np.minimum(1.0, time / rise) if rise else np.full_like(time, well)
    return np.column_stack([level] + [np.full_like(time, p) for p in pockets])


def write_power(folder, name, time, current, well=1.0):
    rows = np.column_stack([time, current, well_columns(time, well)])
    write(folder, name, "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


@pytest.mark.parametrize("wrong_setting", ["1k", "8k"])
def test_startup_post_in_a_wrong_state_reads_the_record_end(tmp_path, monkeypatch, capsys, wrong_setting):
    time = np.linspace(0, 22e-3, 221)
    good = 20e-9 * (1 - np.exp(-time / 2e-3))
    wrong = 60e-9 * (1 - np.exp(-time / 2e-3))
    for setting in ("1k", "8k"):
        write_power(tmp_path, f"power_{setting}.txt", time, wrong if setting == wrong_setting else good)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 0
    lines = printed(capsys)
    assert float(lines["settle_ms"]) == pytest.approx(22.0)
    assert float(lines[f"settle_{wrong_setting}_ms"]) == pytest.approx(22.0)


def test_unknown_bench_is_refused():
    assert post.main(["post", "nokit"]) == 2


def write_step(folder, name, settle, final, well=1.0):
    time = np.linspace(0, 30e-3, 3001)
    current = final * (1 - np.exp(-time / (settle / math.log(10))))
    write_power(folder, name, time, current, well)


@pytest.mark.parametrize("slow", ["1k", "8k"])
def test_startup_post_reports_the_slower_setting(tmp_path, monkeypatch, capsys, slow):
    for setting in ("1k", "8k"):
        write_step(tmp_path, f"power_{setting}.txt", 9e-3 if setting == slow else 3e-3, 20e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 0
    lines = printed(capsys)
    assert float(lines["settle_ms"]) == pytest.approx(9.0, abs=0.05)
    assert float(lines[f"well_margin_{slow}_v"]) == pytest.approx(0.54, abs=1e-6)
    assert float(lines[f"well_above_{slow}_ms"]) == pytest.approx(0.92, abs=0.011)


def test_startup_post_fails_with_the_well_below_a_pocket(tmp_path, monkeypatch):
    write_step(tmp_path, "power_1k.txt", 3e-3, 20e-9)
    write_step(tmp_path, "power_8k.txt", 3e-3, 20e-9, well=0.45)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1


def write_tones(folder, name, low, high, centre=8000.0):
    time = np.linspace(0, 20 / centre, 40001)
    current = 20e-9 + low * np.sin(2 * np.pi * centre * time) + high * np.sin(2 * np.pi * 10 * centre * time)
    write(folder, name, "".join(f"{t:.10e} {i:.10e}\n" for t, i in zip(time, current)))


def write_func(folder, normal=(0.5e-9, 5e-9, 0.25e-9), test=(10e-9, 500e-9, 25e-9), f0_normal=8000.0, f0_test=8400.0,
               peaks=None, rests="iout_rest_na 20.1\niout_rest_normal_na 19.9\n", inputs=(5e-9, 5e-9, 5e-9)):
    """Files of the whole-channel bench.

    Each mode's record has the output's tones at f0/10, f0 and 10 f0 and the
    input's; each sweep is a bandpass with its peak at the given frequency.
    """
    for mode, tones, centre in (("normal", normal, f0_normal), ("test", test, f0_test)):
        time = np.linspace(0, 32 / centre, 12801)
        waves = [np.sin(2 * np.pi * frequency * time) for frequency in (centre / 10, centre, 10 * centre)]
        output = 20e-9 + sum(amplitude * wave for amplitude, wave in zip(tones, waves))
        source = 20e-9 + sum(amplitude * wave for amplitude, wave in zip(inputs, waves))
        write(folder, f"{mode}.txt", "".join(f"{a:.10e} {b:.10e} {c:.10e}\n" for a, b, c in zip(time, output, source)))
    sweeps = {"test_pin": 8000.0, "test_pad": f0_test, "normal_pin": f0_normal, **(peaks or {})}
    for name, centre in sweeps.items():
        write(folder, f"{name}.txt", "".join(f"{f:.8e} {m:.8e}\n" for f, m in zip(FREQ, bandpass(FREQ, centre, 2.0))))
    write(folder, "op.txt", rests + f"f0_normal {f0_normal:.6g}\nf0_test {f0_test:.6g}\n")


def test_func_post_of_known_tones(tmp_path, monkeypatch, capsys):
    write_func(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "func"]) == 0
    lines = printed(capsys)
    assert float(lines["select_low_normal_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(lines["select_high_normal_db"]) == pytest.approx(26.02, abs=0.05)
    assert float(lines["select_normal_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(lines["select_low_test_db"]) == pytest.approx(33.98, abs=0.05)
    assert float(lines["select_high_test_db"]) == pytest.approx(26.02, abs=0.05)
    assert float(lines["select_test_db"]) == pytest.approx(26.02, abs=0.05)
    assert float(lines["select_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(lines["f0_pad_pin_pct"]) == pytest.approx(5.0, abs=0.1)
    assert float(lines["f0_test_hz"]) == pytest.approx(8400.0)


@pytest.mark.parametrize("mode", ["normal", "test"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_func_post_picks_the_smallest_side_and_mode_in_either_order(tmp_path, monkeypatch, capsys, mode, side):
    tones = {name: [0.05e-9, 5e-9, 0.05e-9] for name in ("normal", "test")}
    tones[mode][0 if side == "low" else 2] = 0.5e-9
    write_func(tmp_path, normal=tones["normal"], test=tones["test"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "func"]) == 0
    lines = printed(capsys)
    other = "high" if side == "low" else "low"
    assert float(lines[f"select_{side}_{mode}_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(lines[f"select_{other}_{mode}_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(lines[f"select_{mode}_db"]) == pytest.approx(20.0, abs=0.05)
    assert float(lines["select_db"]) == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("sweep", ["normal_pin", "test_pad"])
def test_func_post_fails_with_tones_off_the_peak(tmp_path, monkeypatch, sweep):
    write_func(tmp_path, peaks={sweep: 8800.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "func"]) == 1


@pytest.mark.parametrize("inputs", [(5e-9, 5e-9, 0.0), (2.5e-9, 5e-9, 5e-9), (5e-9, 5e-9, 10e-9)])
def test_func_post_fails_with_unequal_input_tones(tmp_path, monkeypatch, inputs):
    write_func(tmp_path, inputs=inputs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "func"]) == 1


@pytest.mark.parametrize("rests, code", [
    ("iout_rest_na 20.5\niout_rest_normal_na 19.0\n", 0), ("iout_rest_na 60\niout_rest_normal_na 20\n", 1),
    ("iout_rest_na 20\niout_rest_normal_na 60\n", 1), ("iout_rest_na 20\niout_rest_normal_na 0.4\n", 1),
    ("iout_rest_normal_na 20\n", 1), ("iout_rest_na 20\n", 1)])
def test_func_post_checks_the_rest_current_of_both_modes(tmp_path, monkeypatch, rests, code):
    write_func(tmp_path, rests=rests)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "func"]) == code


@pytest.mark.parametrize("missing", ["normal_pin.txt", "test.txt"])
def test_func_post_without_a_file_fails(tmp_path, monkeypatch, missing):
    write_func(tmp_path)
    os.remove(os.path.join(tmp_path, missing))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "func"]) == 1


def test_func_post_without_a_tone_frequency_fails(tmp_path, monkeypatch):
    write_func(tmp_path)
    lines = open(os.path.join(tmp_path, "op.txt")).read().splitlines()
    write(tmp_path, "op.txt", "\n".join(line for line in lines if not line.startswith("f0_test")) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "func"]) == 1


def test_func_post_with_a_record_of_two_columns_fails(tmp_path, monkeypatch):
    write_func(tmp_path)
    rows = [line.split() for line in open(os.path.join(tmp_path, "normal.txt"))]
    write(tmp_path, "normal.txt", "".join(" ".join(row[:2]) + "\n" for row in rows))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "func"]) == 1


# TRACKING

def write_tracking(folder, f0_1k=1100.0, f0_8k=7700.0, rests="iout_rest_na 20.1\niout_rest_8k_na 20.3\n",
                   biases=(2.113e-9, 16.90e-9)):
    for setting, centre in (("1k", f0_1k), ("8k", f0_8k)):
        write(folder, f"response_{setting}.txt",
              "".join(f"{f:.8e} {m:.8e}\n" for f, m in zip(FREQ, bandpass(FREQ, centre, 2.0))))
    write(folder, "op.txt", rests + f"ibias_1k {biases[0]:.6g}\ntemp_1k 27\nibias_8k {biases[1]:.6g}\ntemp_8k 27\n")


def test_tracking_post_of_known_responses(tmp_path, monkeypatch, capsys):
    write_tracking(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tracking"]) == 0
    lines = printed(capsys)
    assert float(lines["f0_1k_hz"]) == pytest.approx(1100.0, rel=1e-3)
    assert float(lines["f0_8k_hz"]) == pytest.approx(7700.0, rel=1e-3)
    assert float(lines["ratio"]) == pytest.approx(7.0, rel=1e-3)
    assert float(lines["nominal_ratio"]) == pytest.approx(16.90 / 2.113, rel=1e-4)
    assert float(lines["ratio_err_pct"]) == pytest.approx(100 * (7.0 / (16.90 / 2.113) - 1), abs=0.1)


def test_tracking_post_takes_the_nominal_ratio_from_the_bias_currents(tmp_path, monkeypatch, capsys):
    write_tracking(tmp_path, f0_1k=1000.0, f0_8k=4000.0, biases=(2e-9, 8e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tracking"]) == 0
    lines = printed(capsys)
    assert float(lines["ratio_err_pct"]) == pytest.approx(0.0, abs=0.1)


def test_tracking_post_sign_of_a_ratio_above_nominal(tmp_path, monkeypatch, capsys):
    write_tracking(tmp_path, f0_1k=1000.0, f0_8k=8800.0, biases=(2e-9, 16e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tracking"]) == 0
    assert float(printed(capsys)["ratio_err_pct"]) == pytest.approx(10.0, abs=0.1)


@pytest.mark.parametrize("rests, code", [
    ("iout_rest_na 20.1\niout_rest_8k_na 17\n", 0), ("iout_rest_na 20.1\niout_rest_8k_na 60\n", 1),
    ("iout_rest_na 0.4\niout_rest_8k_na 20\n", 1), ("iout_rest_na 20.1\n", 1)])
def test_tracking_post_checks_the_rest_current_of_both_settings(tmp_path, monkeypatch, rests, code):
    write_tracking(tmp_path, rests=rests)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tracking"]) == code


def test_tracking_post_fails_when_the_settings_carry_one_bias(tmp_path, monkeypatch):
    write_tracking(tmp_path, biases=(2.113e-9, 2.113e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tracking"]) == 1


def test_tracking_post_with_a_garbled_or_missing_response_fails(tmp_path, monkeypatch):
    write_tracking(tmp_path)
    with open(os.path.join(tmp_path, "response_8k.txt"), "a") as handle:
        handle.write("1.1e+06 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tracking"]) == 1
    os.remove(os.path.join(tmp_path, "response_8k.txt"))
    assert post.main(["post", "tracking"]) == 1


def write_loop(folder, name, second_pole):
    freq = np.logspace(0, 9, 901)
    s = 2j * np.pi * freq
    loop = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second_pole)))
    v1, i2 = probe_runs(loop, 1e3, 1e9)
    write(folder, f"{name}-v.txt", "".join(f"{f:.10e} {v.real:.12e} {v.imag:.12e}\n" for f, v in zip(freq, v1)))
    write(folder, f"{name}-i.txt", "".join(f"{f:.10e} {i.real:.12e} {i.imag:.12e}\n" for f, i in zip(freq, i2)))


@pytest.mark.parametrize("worse", ["e1c-1k", "g7-8k"])
def test_stab_post_reports_the_smallest_margin_in_either_order(tmp_path, monkeypatch, capsys, worse):
    for name in ("e1c-1k", "g7-8k"):
        write_loop(tmp_path, name, 1e6 if name == worse else 1e8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "stab"]) == 0
    lines = printed(capsys)
    assert float(lines["pm_deg"]) == pytest.approx(51.8, abs=0.5)


# OPERATING POINT

def write_response(folder):
    write_ac(folder, lossy_bandpass(SWEEP, 2000.0, 2.0, 0.04))


@pytest.mark.parametrize("rest, code", [(20.2, 0), (16.5, 0), (23.5, 0), (0.4, 1), (15.5, 1), (24.5, 1), (60.0, 1)])
def test_ac_post_checks_the_rest_current(tmp_path, monkeypatch, capsys, rest, code):
    write_response(tmp_path)
    write(tmp_path, "op.txt", f"iout_rest_na {rest}\nibias 4.2e-09\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == code
    if code == 0:
        assert float(printed(capsys)["iout_rest_na"]) == pytest.approx(rest)


def test_ac_post_without_the_rest_current_fails(tmp_path, monkeypatch):
    write_response(tmp_path)
    write(tmp_path, "op.txt", "ibias 4.2e-09\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1


def test_garbled_rest_current_fails(tmp_path, monkeypatch):
    write_response(tmp_path)
    write(tmp_path, "op.txt", "iout_rest_na nan\nibias 4.2e-09\ntemp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1


@pytest.mark.parametrize("rest, code", [("iout_rest_na 19.8\n", 0), ("iout_rest_na 0.4\n", 1), ("iout_rest_na 60\n", 1), ("", 1)])
def test_tgain_post_checks_the_test_mode_rest_current(tmp_path, monkeypatch, rest, code):
    write(tmp_path, "op.txt", rest + "ipad 2.0e-06\niout 2.0e-08\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "tgain"]) == code


@pytest.mark.parametrize("rest, code", [("iout_rest_na 20.3\n", 0), ("iout_rest_na 0.4\n", 1), ("", 1)])
def test_idd_post_checks_the_rest_current(tmp_path, monkeypatch, rest, code):
    time = np.linspace(0, 1e-3, 201)
    write(tmp_path, "supply.txt", "".join(f"{t:.8e} 3.7e-07\n" for t in time))
    write(tmp_path, "op.txt", rest)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "idd"]) == code


@pytest.mark.parametrize("rest, code", [("iout_rest_na 20.1\n", 0), ("iout_rest_na 60\n", 1), ("", 1)])
def test_quiescent_post_checks_the_rest_current(tmp_path, monkeypatch, rest, code):
    time = np.linspace(0, 4e-3, 401)
    for setting in ("1k", "8k"):
        write(tmp_path, f"rest_{setting}.txt", "".join(f"{t:.8e} 2.01e-08\n" for t in time))
    write(tmp_path, "op.txt", rest)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "quiescent"]) == code


@pytest.mark.parametrize("rest, code", [("iout_rest_na 21\n", 0), ("iout_rest_na 0.4\n", 1), ("", 1)])
def test_thd_post_checks_the_rest_current(tmp_path, monkeypatch, rest, code):
    write_tones(tmp_path, "tone.txt", 10e-9, 0.0)
    write(tmp_path, "op.txt", rest + "tone 8000\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "thd"]) == code


# ABSENT INPUTS

def write_absent(folder, ibias=(4e-3, 3.6e-6), idc=(6e-3, 0.2e-6), final=20e-9):
    """Record of the absent bench: ibias gone from 5 to 15 ms, idc from 40 to 50 ms.

    Each pair is the recovery time to within 10% of I_DC and the supply while absent.
    """
    time = np.arange(7501) * 10e-6
    bias = np.where((time >= 5e-3) & (time < 15e-3), 0.0, 2.113e-9)
    reference = np.where((time >= 40e-3) & (time < 50e-3), 0.0, 20e-9)
    supply = np.full_like(time, 0.37e-6)
    supply[bias == 0] = ibias[1]
    supply[reference == 0] = idc[1]
    pin = np.full_like(time, 20e-9)
    pin[bias == 0] = 2e-9
    pin[reference == 0] = 0.0
    after = (time >= 15e-3) & (time < 40e-3)
    pin[after] = 20e-9 + 20e-9 * np.exp(-(time[after] - 15e-3) * math.log(10) / ibias[0])
    after = time >= 50e-3
    pin[after] = final - final * np.exp(-(time[after] - 50e-3) * math.log(10) / idc[0])
    rows = np.column_stack([time, pin, supply, bias, reference, well_columns(time, 0.9, 0)])
    write(folder, "absent.txt", "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    write(folder, "op.txt", "iout_rest_na 20.2\n")


def test_absent_post_of_a_known_record(tmp_path, monkeypatch, capsys):
    write_absent(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "absent"]) == 0
    lines = printed(capsys)
    assert float(lines["idd_ibias_absent_ua"]) == pytest.approx(3.6, rel=2e-3)
    assert float(lines["idd_idc_absent_ua"]) == pytest.approx(0.2, rel=2e-3)
    assert float(lines["idd_ua"]) == pytest.approx(3.6, rel=2e-3)
    assert float(lines["recovery_ibias_ms"]) == pytest.approx(4.0, abs=0.02)
    assert float(lines["recovery_idc_ms"]) == pytest.approx(6.0, abs=0.02)
    assert float(lines["recovery_ms"]) == pytest.approx(6.0, abs=0.02)
    assert float(lines["well_margin_v"]) == pytest.approx(0.44, abs=1e-6)


@pytest.mark.parametrize("worse", ["ibias", "idc"])
def test_absent_post_picks_the_worse_input_in_either_order(tmp_path, monkeypatch, capsys, worse):
    slow, fast = (9e-3, 1.5e-6), (2e-3, 0.4e-6)
    write_absent(tmp_path, ibias=slow if worse == "ibias" else fast, idc=slow if worse == "idc" else fast)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "absent"]) == 0
    lines = printed(capsys)
    assert float(lines["idd_ua"]) == pytest.approx(1.5, rel=2e-3)
    assert float(lines["recovery_ms"]) == pytest.approx(9.0, abs=0.02)


def test_absent_post_fails_without_recovery(tmp_path, monkeypatch):
    write_absent(tmp_path, final=30e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "absent"]) == 1


def test_absent_post_fails_when_an_input_never_goes(tmp_path, monkeypatch):
    write_absent(tmp_path)
    rows = [line.split() for line in open(os.path.join(tmp_path, "absent.txt"))]
    write(tmp_path, "absent.txt", "".join(" ".join(row[:4] + ["2.0e-08"] + row[5:]) + "\n" for row in rows))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "absent"]) == 1


def test_absent_post_without_its_record_fails(tmp_path, monkeypatch):
    write(tmp_path, "op.txt", "iout_rest_na 20.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "absent"]) == 1


def test_absent_post_with_a_garbled_record_fails(tmp_path, monkeypatch):
    write_absent(tmp_path)
    with open(os.path.join(tmp_path, "absent.txt"), "a") as handle:
        handle.write("7.5e-02 2.0e-08 x 2.1e-09 2.0e-08 0.9 0.44 0.46 0.42 0.40 0.38\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "absent"]) == 1


def test_absent_post_from_a_false_operating_point_fails(tmp_path, monkeypatch):
    write_absent(tmp_path)
    write(tmp_path, "op.txt", "iout_rest_na 0.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "absent"]) == 1


# OVERLOAD

def write_overload(folder, recoveries=(4e-3, 2e-3), final=20e-9):
    """Records of the overload bench: 10 I_DC from 5 to 6 ms, then a return to I_DC.

    Each recovery is the time to within 10% of I_DC after the step ends, at
    the 1 kHz and 8 kHz settings.
    """
    time = np.arange(3101) * 10e-6
    sensor = np.where((time >= 5e-3) & (time < 6e-3), 200e-9, 20e-9)
    for setting, recovery in zip(("1k", "8k"), recoveries):
        pin = np.full_like(time, 20e-9)
        pin[sensor > 20e-9] = 60e-9
        after = time >= 6e-3
        pin[after] = final + 20e-9 * np.exp(-(time[after] - 6e-3) * math.log(10) / recovery)
        rows = zip(time, pin, -sensor)
        write(folder, f"overload_{setting}.txt", "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    write(folder, "op.txt", "iout_rest_na 20.2\niout_rest_8k_na 19.9\n")


def test_overload_post_of_a_known_record(tmp_path, monkeypatch, capsys):
    write_overload(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "overload"]) == 0
    lines = printed(capsys)
    assert float(lines["recovery_1k_ms"]) == pytest.approx(4.0, abs=0.02)
    assert float(lines["recovery_8k_ms"]) == pytest.approx(2.0, abs=0.02)
    assert float(lines["recovery_ms"]) == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("order", [(9e-3, 1e-3), (1e-3, 9e-3)])
def test_overload_post_picks_the_slower_setting_in_either_order(tmp_path, monkeypatch, capsys, order):
    write_overload(tmp_path, recoveries=order)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "overload"]) == 0
    assert float(printed(capsys)["recovery_ms"]) == pytest.approx(9.0, abs=0.02)


def test_overload_post_fails_without_recovery(tmp_path, monkeypatch):
    write_overload(tmp_path, final=0.3e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "overload"]) == 1


def test_overload_post_fails_without_a_step(tmp_path, monkeypatch):
    write_overload(tmp_path)
    rows = [line.split() for line in open(os.path.join(tmp_path, "overload_8k.txt"))]
    write(tmp_path, "overload_8k.txt", "".join(" ".join(row[:2] + ["-2.0e-08"]) + "\n" for row in rows))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "overload"]) == 1


def test_overload_post_with_a_garbled_record_fails(tmp_path, monkeypatch):
    write_overload(tmp_path)
    with open(os.path.join(tmp_path, "overload_1k.txt"), "a") as handle:
        handle.write("3.2e-02 2.0e-08\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "overload"]) == 1


def test_overload_post_from_a_false_operating_point_fails(tmp_path, monkeypatch):
    write_overload(tmp_path)
    write(tmp_path, "op.txt", "iout_rest_na 20.2\niout_rest_8k_na 0.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "overload"]) == 1


INSW_OP = ("vdd 1.98\ntb_normal 1.98\ntb_test 1.8e-08\nexcess_normal -6.29e-13\n"
           "sensor_share 0.999611\ntester_share 0.999611\npark_offset 0.1289\n")


def test_insw_post_takes_the_magnitude_of_the_excess(tmp_path, monkeypatch, capsys):
    write(tmp_path, "op.txt", INSW_OP)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "insw"]) == 0
    lines = printed(capsys)
    assert float(lines["tester_leak_pa"]) == pytest.approx(0.629)
    assert float(lines["excess_pa"]) == pytest.approx(-0.629)
    assert float(lines["park_offset_mv"]) == pytest.approx(128.9)


@pytest.mark.parametrize("name", ["excess_normal", "tester_share", "tb_test"])
def test_insw_post_without_a_value_fails(tmp_path, monkeypatch, name):
    write(tmp_path, "op.txt", "".join(line + "\n" for line in INSW_OP.splitlines() if not line.startswith(name)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "insw"]) == 1


def test_insw_post_fails_when_the_decode_is_not_at_a_rail(tmp_path, monkeypatch):
    write(tmp_path, "op.txt", INSW_OP.replace("tb_test 1.8e-08", "tb_test 0.9"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "insw"]) == 1


# SUPPLY REJECTION

PSRR_SWEEP = np.logspace(1, 5, 161)


def write_psrr(folder, supplies=(4e-9, 2e-9), skip=None):
    """Records of the psrr bench: flat responses of known size, the sensor's a Q = 2 bandpass.

    supplies is the pin current per volt with both supplies rippled, at the
    1 kHz and 8 kHz settings; vdd alone gives 80% of it and the next stage's
    supply alone 30%.
    """
    lines = []
    for setting, centre, level in (("1k", 1000.0, supplies[0]), ("8k", 8000.0, supplies[1])):
        lines += [f"iout_rest_{setting}_na 20.1"]
        flat = np.ones_like(PSRR_SWEEP)
        records = {"supplies": level * flat, "vdd": 0.8 * level * flat, "load": -0.3j * level * flat,
                   "isen": lossy_bandpass(PSRR_SWEEP, centre, 2.0, 0.0, 0.25),
                   "iripple_bias": 3.0 * flat, "iripple_dc": -1.5j * flat}
        for name, response in records.items():
            if name == skip:
                continue
            write(folder, f"{name}-{setting}.txt", "".join(
                f"{f:.10e} {r.real:.10e} {r.imag:.10e}\n" for f, r in zip(PSRR_SWEEP, response * (1 + 0j))))
    write(folder, "op.txt", "\n".join(lines) + "\n")


@pytest.mark.parametrize("supplies, worst", [((4e-9, 2e-9), 4.0), ((2e-9, 6e-9), 6.0)])
def test_psrr_post_of_known_records(tmp_path, monkeypatch, capsys, supplies, worst):
    write_psrr(tmp_path, supplies)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "psrr"]) == 0
    lines = printed(capsys)
    assert float(lines["na_per_v"]) == pytest.approx(worst, rel=1e-3)
    assert float(lines["vdd_na_per_v_1k"]) == pytest.approx(0.8e9 * supplies[0], rel=1e-3)
    assert float(lines["load_na_per_v_8k"]) == pytest.approx(0.3e9 * supplies[1], rel=1e-3)
    assert float(lines["f0_8k_hz"]) == pytest.approx(8000.0, rel=0.02)
    assert float(lines["iin_gain_1k"]) == pytest.approx(0.5, rel=1e-3)
    assert float(lines["ibias_gain_8k"]) == pytest.approx(3.0, rel=1e-3)
    assert float(lines["idc_gain_8k"]) == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("skip", ["vdd", "load"])
def test_psrr_post_without_a_record_fails(tmp_path, monkeypatch, skip):
    write_psrr(tmp_path, skip=skip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "psrr"]) == 1


def test_psrr_post_from_a_false_operating_point_fails(tmp_path, monkeypatch):
    write_psrr(tmp_path)
    write(tmp_path, "op.txt", "iout_rest_1k_na 0.4\niout_rest_8k_na 20.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "psrr"]) == 1


# NOISE

def test_band_power_of_a_flat_density():
    freq = np.logspace(1, 5, 401)
    assert measure.band_power(freq, np.full_like(freq, 4.0), 1000.0, 2000.0) == pytest.approx(4000.0, rel=1e-9)


def test_band_power_outside_the_sweep_fails():
    freq = np.logspace(1, 3, 101)
    with pytest.raises(measure.MeasureError):
        measure.band_power(freq, np.ones_like(freq), 500.0, 2000.0)


def write_noise(folder, density=(2e-12, 1e-12)):
    """Records of the noise bench: the input-referred density flat, the output that through a Q = 2 bandpass."""
    lines = []
    for setting, centre, level in (("1k", 1000.0, density[0]), ("8k", 8000.0, density[1])):
        lines.append(f"iout_rest_{setting}_na 20.1")
        gain = np.abs(lossy_bandpass(PSRR_SWEEP, centre, 2.0, 0.0, 0.25))
        write(folder, f"noise-{setting}.txt", "".join(
            f"{f:.10e} {level * g:.10e} {level:.10e}\n" for f, g in zip(PSRR_SWEEP, gain)))
    write(folder, "op.txt", "\n".join(lines) + "\n")


def test_noise_post_of_known_records(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "noise"]) == 0
    lines = printed(capsys)
    assert float(lines["input_pa_rthz_1k"]) == pytest.approx(2.0, rel=1e-3)
    assert float(lines["input_pa_rthz_8k"]) == pytest.approx(1.0, rel=1e-3)
    # the octave at 8 kHz: the bandpass power over f0/sqrt(2) to sqrt(2) f0
    freq = np.logspace(math.log10(8000 / math.sqrt(2)), math.log10(8000 * math.sqrt(2)), 2001)
    power = measure.band_power(freq, (1e-12 * np.abs(lossy_bandpass(freq, 8000.0, 2.0, 0.0, 0.25))) ** 2, freq[0], freq[-1])
    assert float(lines["octave_pa_8k"]) == pytest.approx(1e12 * math.sqrt(power), rel=0.01)
    tone = 0.5 * 10e-9 / math.sqrt(2)
    assert float(lines["dr_db_8k"]) == pytest.approx(20 * math.log10(tone / math.sqrt(power)), abs=0.1)


def test_noise_post_with_a_garbled_record_fails(tmp_path, monkeypatch):
    write_noise(tmp_path)
    with open(os.path.join(tmp_path, "noise-8k.txt"), "a") as handle:
        handle.write("1.0e+05 x 1.0e-12\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "noise"]) == 1

import math

import pytest

from flonda_meas import measure, trim

LOW, HIGH = trim.SETTINGS["1k"], trim.SETTINGS["8k"]


def linear_channel(gain, threshold):
    return lambda bias: gain * (bias - threshold)


def measured(channel, temp_c=27.0):
    biases = (LOW, HIGH)
    return [(bias, channel(bias)) for bias in biases], [trim.target_f0(bias, temp_c) for bias in biases]


# SOLVER

def test_linear_channel_gives_its_scale_and_offset():
    gain, threshold = 3.9e11, 0.15e-9
    points, targets = measured(linear_channel(gain, threshold))
    scale, offset = trim.solve(points, targets)
    assert scale == pytest.approx(targets[0] / LOW / gain, rel=1e-9)
    assert offset == pytest.approx(threshold, rel=1e-9)


def test_trimmed_channel_lands_on_target():
    channel = linear_channel(5.6e11, -0.2e-9)
    points, targets = measured(channel, temp_c=70.0)
    scale, offset = trim.solve(points, targets)
    for (bias, _), target in zip(points, targets):
        assert channel(scale * bias + offset) == pytest.approx(target, rel=1e-9)


def test_order_of_the_settings_does_not_matter():
    points = [(LOW, 1043.7), (HIGH, 7712.4)]
    targets = [1001.2, 8011.9]
    assert trim.solve(points, targets) == trim.solve(points[::-1], targets[::-1])


def test_target_is_the_same_at_every_temperature():
    assert trim.target_f0(HIGH, 70.0) == pytest.approx(measure.nominal_f0(HIGH, 27.0), rel=1e-12)
    assert trim.target_f0(HIGH, 0.0) == pytest.approx(8000.0, rel=0.005)


@pytest.mark.parametrize("points, targets", [
    ([(LOW, 1000.0), (HIGH, math.nan)], [1000.0, 8000.0]),
    ([(LOW, 1000.0), (HIGH, math.inf)], [1000.0, 8000.0]),
    ([(LOW, 1000.0), (HIGH, 0.0)], [1000.0, 8000.0]),
    ([(LOW, -1000.0), (HIGH, 8000.0)], [1000.0, 8000.0]),
    ([(-LOW, 1000.0), (HIGH, 8000.0)], [1000.0, 8000.0]),
    ([(LOW, 1000.0), (HIGH, 8000.0)], [1000.0, math.nan]),
    ([(LOW, 1000.0), (HIGH, None)], [1000.0, 8000.0]),
    ([(LOW, "1000"), (HIGH, 8000.0)], [1000.0, 8000.0]),
    ([(LOW, 1000.0), (HIGH,)], [1000.0, 8000.0]),
    ([(LOW, 1000.0)], [1000.0]),
    ([(LOW, 1000.0), (HIGH, 8000.0)], [1000.0]),
    ([(LOW, 1000.0), (LOW, 1100.0)], [1000.0, 1000.0]),
    ([(LOW, 1000.0), (HIGH, 1000.0)], [1000.0, 8000.0]),
    ([(LOW, 8000.0), (HIGH, 1000.0)], [1000.0, 8000.0]),
    (None, [1000.0, 8000.0]),
])
def test_bad_input_fails(points, targets):
    with pytest.raises(measure.MeasureError):
        trim.solve(points, targets)


# READING

def write_point(folder, pad_rest=2.0e-6, bias=LOW, pad_text=None):
    (folder / "run_op.txt").write_text(f"i(vmpad) = {pad_rest:e}\ni(vmbias) = {bias:e}\nv(tempc) = 2.700000e+01\n")
    if pad_text is None:
        rows = []
        for k in range(200):
            freq = 100 * 10 ** (k / 100)
            x = freq / 1000.0
            rows.append(f"{freq:.8e} {50 * (x / 2) / math.sqrt((1 - x * x) ** 2 + (x / 2) ** 2):.8e}")
        pad_text = "\n".join(rows) + "\n"
    (folder / "run_pad.txt").write_text(pad_text)


def test_point_reads_f0_and_temperature(tmp_path):
    write_point(tmp_path)
    f0, temp = trim.read_point(tmp_path, "run", LOW)
    assert f0 == pytest.approx(1000.0, rel=1e-4)
    assert temp == 27.0


@pytest.mark.parametrize("change", [
    {"pad_text": "1.0e2 0.5\n1.1e2 garbled\n1.2e2 0.6\n"},
    {"pad_text": ""},
    {"pad_rest": 5.17e-6},
    {"bias": 2 * LOW},
])
def test_bad_point_fails(tmp_path, change):
    write_point(tmp_path, **change)
    with pytest.raises(measure.MeasureError):
        trim.read_point(tmp_path, "run", LOW)


def test_missing_point_fails(tmp_path):
    write_point(tmp_path)
    (tmp_path / "run_pad.txt").unlink()
    with pytest.raises(measure.MeasureError):
        trim.read_point(tmp_path, "run", LOW)

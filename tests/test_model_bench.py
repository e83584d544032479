import math

import numpy as np
import pytest

from flonda_meas import measure, model_bench
from flonda_meas.model_bench import BenchError

CHANNEL = """* test channel
.subckt flonda_open vdd vss iin itst ibias idc e1a e1c
xbias vdd vss ibias idc b1 z1 z1 z2 vp flonda_bias
xdamped vdd vss vp iin z1 b1 e1a e1c flonda_damped
cwz1 z1 vss 10f
.ends
.subckt flonda vdd vss iin itst ibias idc
xchannel vdd vss iin itst ibias idc e1 e1 flonda_open
.ends
"""
CELLS = """.subckt flonda_bias vdd vss ibias idc ib_l1 ia_1 iq_1
+ ia_2 spare
.ends
.subckt flonda_damped vdd vss vp in z1 b1 e2a e2c
.ends
"""


# PROBE

def test_probe_meters_the_bias_feeds_and_the_section_supply():
    lines = model_bench.probe_lines(CHANNEL, CELLS)
    assert "vm_ib_l1 bias_ib_l1 b1 0" in lines
    assert "vm_ia_1 bias_ia_1 z1 0" in lines
    assert "vm_iq_1 bias_iq_1 z1 0" in lines
    assert "vm_flonda_damped vdd vdd_flonda_damped 0" in lines
    assert "xbias vdd 0 ibias idc bias_ib_l1 bias_ia_1 bias_iq_1 bias_ia_2 vp flonda_bias" in lines
    assert "xdamped vdd_flonda_damped 0 vp iin z1 b1 e1 e1 flonda_damped" in lines
    assert "cwz1 z1 0 10f" in lines


def test_probe_fails_on_a_port_count_that_differs():
    with pytest.raises(BenchError):
        model_bench.probe_lines(CHANNEL.replace("e1a e1c flonda_damped", "e1a flonda_damped"), CELLS)


def test_probe_fails_on_a_missing_cell():
    with pytest.raises(BenchError):
        model_bench.probe_lines(CHANNEL, CELLS.replace("flonda_damped", "flonda_other"))


# SLOPE FACTOR

def level_shift_points(slope, rise, middle=6e-9, thermal=0.02585):
    points = []
    for current in (2e-9, middle, 17e-9):
        step = math.log(current / middle)
        points.append((current, 0.5 + thermal * (slope * step + 0.5 * rise * step * step), thermal))
    return points


def test_slope_factor_known_answer():
    n, rise = model_bench.slope_factor(level_shift_points(1.46, 0.022))
    assert n == pytest.approx(1.46, rel=1e-9)
    assert rise == pytest.approx(0.022, rel=1e-6)


def test_slope_factor_in_any_order():
    points = level_shift_points(1.30, 0.05)
    assert model_bench.slope_factor(points[::-1]) == pytest.approx(model_bench.slope_factor(points))


def test_slope_factor_needs_three_distinct_currents():
    points = level_shift_points(1.3, 0.0)
    with pytest.raises(BenchError):
        model_bench.slope_factor(points[:2])
    with pytest.raises(BenchError):
        model_bench.slope_factor([points[0], points[0], points[2]])


# CAPACITANCES

def balanced_response(caps, fit, slope, freq):
    """Node voltages that meet every balance of capacitances() exactly."""
    s = 2j * math.pi * freq
    lag1 = s * caps["c_b1"] * slope / fit["l1"]
    lag2 = s * caps["c_b2"] * slope / fit["l2"]
    v1 = np.exp(1j * freq / 3000.0)
    vb1 = v1 / (1 + lag1)
    v2 = (fit["mi2"] * vb1 / slope) / (caps["c2"] * s + fit["mi2"] / slope
                                       + (caps["c_b2"] * s - fit["sub2"] / slope) / (1 + lag2))
    vb2 = v2 / (1 + lag2)
    vin = v1 + slope * (caps["c1"] * s * v1 + caps["c_b1"] * s * vb1 + fit["sub1"] * (vb2 - vb1) / slope) / fit["mi1"]
    chip = fit["core_in"] * vin / slope + caps["c_in"] * s * vin
    zero = np.zeros_like(v1)
    return {"v(z1)": v1, "v(b1)": vb1, "v(z2)": v2, "v(b2)": vb2, "v(vp)": zero, "v(in)": vin,
            "v(iin)": vin, "i(vmsen)": chip + vin * (s * model_bench.SENSOR_C + 1 / model_bench.SENSOR_R)}


FIT = {"l1": 27e-9, "l2": 13.5e-9, "mi1": 19e-9, "mi2": 16.7e-9, "sub1": 11.6e-9, "sub2": 16.2e-9,
       "core_in": 110e-9}
CAPS = {"c1": 16e-12, "c2": 20e-12, "c_b1": 3.7e-12, "c_b2": 0.22e-12, "c_in": 0.58e-12}


def test_capacitances_known_answer():
    freq = np.geomspace(1.4e3, 5.6e3, 13)
    slope = 1.46 * 0.02585
    found = model_bench.capacitances(freq, balanced_response(CAPS, FIT, slope, freq), FIT, slope)
    for name, value in CAPS.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name


def test_capacitances_follow_the_slope():
    freq = np.geomspace(1.4e3, 5.6e3, 13)
    response = balanced_response(CAPS, FIT, 1.46 * 0.02585, freq)
    found = model_bench.capacitances(freq, response, FIT, 2 * 1.46 * 0.02585)
    assert found["c1"] == pytest.approx(CAPS["c1"] / 2, rel=0.05)


# READING

def test_read_op_rejects_a_garbled_line(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(b1) = 7.75e-01\nv(b2) 7.4e-01\n")
    with pytest.raises(BenchError):
        model_bench.read_op(path)
    path.write_text("v(b1) = 7.75e-01\ni(vmout) = nan5\n")
    with pytest.raises(BenchError):
        model_bench.read_op(path)


def test_read_parameters_needs_every_parameter(tmp_path):
    path = tmp_path / "command.log"
    lines = [f"{name} = 1.5" for name in model_bench.PARAMETERS]
    path.write_text("\n".join(lines) + "\n")
    assert model_bench.read_parameters(path)["c1"] == 1.5
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(BenchError):
        model_bench.read_parameters(path)


def test_rest_outside_its_window_fails():
    assert model_bench.checked_rest({"i(vmout)": 21e-9}, "tt") == 21e-9
    with pytest.raises(BenchError):
        model_bench.checked_rest({"i(vmout)": 8e-12}, "tt")


# COMPARISON

def test_larger_difference_keeps_its_sign_in_both_orders():
    assert model_bench.larger_difference([-3.5, 2.0]) == -3.5
    assert model_bench.larger_difference([2.0, -3.5]) == -3.5
    assert model_bench.larger_difference([1.0, 4.0]) == 4.0
    with pytest.raises(BenchError):
        model_bench.larger_difference([1.0, math.nan])


# OPERATING POINTS

def test_shares_of_every_setting_must_agree():
    ops = {"1k": {"i(vm_ib_l2)": 4.3e-9, "i(vmbias)": -1.92e-9}, "fit": {"i(vm_ib_l2)": 12.2e-9, "i(vmbias)": -5.44e-9},
           "8k": {"i(vm_ib_l2)": 34.2e-9, "i(vmbias)": -15.38e-9}}
    model_bench.checked_shares(ops)
    stalled = dict(ops, **{"8k": {"i(vm_ib_l2)": 1.78e-9, "i(vmbias)": -15.38e-9}})
    with pytest.raises(BenchError):
        model_bench.checked_shares(stalled)
    stalled = dict(ops, **{"1k": {"i(vm_ib_l2)": 1.78e-9, "i(vmbias)": -1.92e-9}})
    with pytest.raises(BenchError):
        model_bench.checked_shares(stalled)


def test_stalled_settings_names_only_the_outlier():
    ops = {"1k": {"i(vm_ib_l2)": 4.3e-9, "i(vmbias)": -1.92e-9}, "fit": {"i(vm_ib_l2)": 12.2e-9, "i(vmbias)": -5.44e-9},
           "8k": {"i(vm_ib_l2)": 1.78e-9, "i(vmbias)": -15.38e-9}}
    assert model_bench.stalled_settings(ops) == ["8k"]


def test_clamp_current_moves_from_the_lossless_subtraction_to_the_damped_one():
    feeds = {"ib_l1": 4e-9, "ib_a2": 1e-9, "ia_1": 5e-9, "iq_1": 1.2e-9, "idc_off": 90e-9,
             "ib_l2": 2e-9, "ib_a3": 0.5e-9, "ia_2": 2.5e-9}
    op = {f"i(vm_{port})": -value for port, value in feeds.items()}
    op.update({"i(vmout)": 20e-9, "i(vmbias)": 2e-9, "i(vdd)": -0.4e-6,
               "i(vm_flonda_damped)": 6e-9, "i(vm_flonda_lossless)": 5e-9})
    still = model_bench.currents(dict(op, **{"i(vm_clamp)": 0.0}), "tt")
    clamped = model_bench.currents(dict(op, **{"i(vm_clamp)": -0.03e-9}), "tt")
    assert clamped["clamp"] == pytest.approx(0.03e-9)
    assert clamped["sub1"] - still["sub1"] == pytest.approx(0.03e-9)
    assert clamped["sub2"] - still["sub2"] == pytest.approx(-0.03e-9)


# SMALL-SIGNAL LOSS

def test_small_signal_loss_known_answer_in_both_orders():
    bias = {"1k": 2e-9, "8k": 16e-9}
    middle = math.sqrt(bias["1k"] * bias["8k"])
    transistors, bare = {"1k": 0.005, "8k": 0.009}, {"1k": -0.002, "8k": -0.001}
    found = model_bench.small_signal_loss(transistors, bare, bias, middle)
    assert found[0] == pytest.approx(0.0085, rel=1e-9)
    assert found[1] == pytest.approx(0.003 / math.log(8), rel=1e-9)
    swapped = model_bench.small_signal_loss(dict(reversed(transistors.items())), dict(reversed(bare.items())),
                                            dict(reversed(bias.items())), middle)
    assert swapped == pytest.approx(found, rel=1e-12)
    at_low = model_bench.small_signal_loss(transistors, bare, bias, bias["1k"])
    assert at_low[0] == pytest.approx(0.007, rel=1e-9)


def test_small_signal_loss_needs_two_apart_settings():
    with pytest.raises(BenchError):
        model_bench.small_signal_loss({"1k": 0.005, "8k": 0.009}, {"1k": 0.0, "8k": 0.0},
                                      {"1k": 2e-9, "8k": 2.1e-9}, 2e-9)


def test_effective_loss_of_a_missing_or_garbled_response_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.effective_loss(str(tmp_path), "response_complex_1k.txt")
    (tmp_path / "response_complex_1k.txt").write_text("1 0.1 0.0\n2 0.2\n")
    with pytest.raises(measure.MeasureError):
        model_bench.effective_loss(str(tmp_path), "response_complex_1k.txt")

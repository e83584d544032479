import os
import subprocess
import sys

import pytest

from flonda_meas import loss_bench, model_bench
from flonda_meas.model_bench import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def block_op(bias, loss, share=2.3):
    """An operating point of the probe whose lossless section has a known I_b and loss.

    With idc_off at three I_DC the core input equals the core output, so I_b
    of the damped section is its supply current. With no net current in the
    damped section, I_b of the lossless section is its supply current too.
    """
    i_b2 = 2.34 * bias
    feeds = {"ib_l1": 1.9 * bias, "ib_a2": 0.8 * bias, "ia_1": 1.9 * bias, "iq_1": 0.8 * bias,
             "idc_off": 60e-9, "ib_l2": share * bias, "ib_a3": 0.56 * bias}
    feeds["ia_2"] = feeds["ib_l2"] + feeds["ib_a3"] + loss * i_b2
    op = {f"i(vm_{port})": -value for port, value in feeds.items()}
    op.update({"i(vmout)": 20e-9, "i(vmbias)": bias, "i(vdd)": -0.4e-6,
               "i(vm_flonda_damped)": 2.33 * bias, "i(vm_flonda_lossless)": i_b2, "i(vm_clamp)": 0.0})
    return op


def block_ops(loss, stalled=None):
    ops = {tag: block_op(bias, loss) for tag, bias in (("1k", 2.113e-9), ("fit", 5.976e-9), ("8k", 16.90e-9))}
    if stalled:
        ops[stalled] = block_op(dict(model_bench.BIAS, fit=model_bench.BIAS_FIT)[stalled], loss, share=0.12)
    return ops


# FIGURES

@pytest.mark.parametrize("loss", [0.04, -0.02])
def test_figures_of_a_known_loss_with_its_sign(loss):
    found = loss_bench.figures(block_ops(loss))
    bias = 5.976e-9
    assert found["a2_pct"] == pytest.approx(100 * loss, rel=1e-9)
    assert found["i_b2_na"] == pytest.approx(1e9 * 2.34 * bias, rel=1e-9)
    assert found["i_l2_na"] == pytest.approx(1e9 * 2.3 * bias, rel=1e-9)
    assert found["i_amp_na"] == pytest.approx(1e9 * 0.56 * bias, rel=1e-9)
    assert found["i_a2_na"] == pytest.approx(1e9 * (2.86 + 2.34 * loss) * bias, rel=1e-9)


def test_figures_match_the_model_bench_leak():
    ops = block_ops(0.035)
    flow = model_bench.currents(ops["fit"], "fit")
    assert loss_bench.figures(ops)["a2_pct"] == pytest.approx(100 * flow["net2"] / flow["ib2"], rel=1e-12)


@pytest.mark.parametrize("stalled", ["1k", "fit", "8k"])
def test_figures_fail_when_a_setting_stops_short(stalled):
    with pytest.raises(BenchError):
        loss_bench.figures(block_ops(0.04, stalled))


def test_figures_fail_on_a_false_rest():
    ops = block_ops(0.04)
    ops["fit"]["i(vmout)"] = 60e-9
    with pytest.raises(BenchError):
        loss_bench.figures(ops)


def test_figures_fail_on_a_missing_ammeter():
    ops = block_ops(0.04)
    del ops["fit"]["i(vm_ib_a3)"]
    with pytest.raises(KeyError):
        loss_bench.figures(ops)


# RUNS

def fake_runs(monkeypatch, stalled):
    """Replace ngspice by writing each deck's operating point, the stalled setting short on its first run."""
    decks = {}

    def simulate(folder, name, text):
        decks[name] = text
        tag = name.split("_")[1]
        bias = dict(model_bench.BIAS, fit=model_bench.BIAS_FIT)[tag]
        op = block_op(bias, 0.04, share=0.12 if tag == stalled and not name.endswith("_again") else 2.3)
        with open(os.path.join(folder, f"op_{tag}.txt"), "w") as handle:
            handle.write("".join(f"{vector} = {value:.9e}\n" for vector, value in op.items()))

    monkeypatch.setattr(model_bench, "simulate", simulate)
    return decks


def test_block_runs_retry_a_stalled_setting_with_ramped_sources(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, "8k")
    ops = model_bench.block_runs(str(tmp_path), ROOT, "header.spice", "cells.spice", [], sweep=False)
    assert sorted(decks) == ["blocks_1k", "blocks_8k", "blocks_8k_again", "blocks_fit"]
    assert "optran 1 1 1 10u 30m 5m" in decks["blocks_8k_again"].splitlines()
    assert "optran 1 1 1 10u 30m 0m" in decks["blocks_8k"].splitlines()
    assert not any(line.startswith("ac ") for text in decks.values() for line in text.splitlines())
    assert model_bench.stalled_settings(ops) == []
    assert loss_bench.figures(ops)["a2_pct"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("stalled", [None, "fit"])
def test_loss_bench_runs_the_fit_setting_alone(tmp_path, monkeypatch, stalled):
    decks = fake_runs(monkeypatch, stalled)
    ops = model_bench.block_runs(str(tmp_path), ROOT, "header.spice", "cells.spice", [], sweep=False,
                                 settings=("fit",), **loss_bench.STALL)
    assert sorted(decks) == ["blocks_fit"] + (["blocks_fit_again"] if stalled else [])
    assert loss_bench.figures(ops)["a2_pct"] == pytest.approx(4.0, rel=1e-6)


def test_fit_setting_alone_is_held_to_the_design_share():
    ops = {"fit": block_op(5.976e-9, 0.04, share=2.5)}
    assert model_bench.stalled_settings(ops, **loss_bench.STALL) == []
    for share in (2.2, 2.8, 0.25):
        ops = {"fit": block_op(5.976e-9, 0.04, share=share)}
        assert model_bench.stalled_settings(ops, **loss_bench.STALL) == ["fit"]


def test_block_runs_without_a_stall_run_each_setting_once(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, None)
    model_bench.block_runs(str(tmp_path), ROOT, "header.spice", "cells.spice", [])
    assert sorted(decks) == ["blocks_1k", "blocks_8k", "blocks_fit"]
    assert any(line.startswith("ac ") for line in decks["blocks_fit"].splitlines())


def test_loss_bench_without_signoff_variables_exits_non_zero(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "flonda_meas.loss_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr

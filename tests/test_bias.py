import pytest

from flonda_meas import bias

IBIAS = {"8k": 16.9e-9, "1k": 2.113e-9}
IDC = 20e-9


def write_run(folder, errors=None, leave_out=None):
    """currents_SETTING.txt with every output at its design value, scaled by errors {(name, setting): pct}."""
    errors = errors or {}
    for setting, current in IBIAS.items():
        lines = [f"ibias {current}", f"idc {IDC}", "vwell 1.0", "ngate_sink 0.4"]
        for multiples, reference in ((bias.IB_MULTIPLES, bias.KB * current), (bias.IDC_MULTIPLES, IDC)):
            for name, multiple in multiples.items():
                if name == leave_out:
                    continue
                scale = 1 + errors.get((name, setting), 0) / 100
                lines.append(f"{name} {multiple * reference * scale}")
        (folder / f"currents_{setting}.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_design_currents_give_no_error(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["ib_err_pct"] == pytest.approx(0, abs=1e-4)
    assert values["idc_err_pct"] == pytest.approx(0, abs=1e-4)
    assert values["iq_1_1k"] == pytest.approx(1.0, abs=1e-6)


def test_worst_error_keeps_its_sign(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {("ia_2", "1k"): -1.5, ("ib_l1", "8k"): 1.0, ("idc_off", "8k"): 3.0})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["ib_err_pct"] == pytest.approx(-1.5, rel=1e-4)
    assert values["idc_err_pct"] == pytest.approx(3.0, rel=1e-4)


def test_missing_output_fails(tmp_path, monkeypatch):
    write_run(tmp_path, leave_out="iq_1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main() == 1

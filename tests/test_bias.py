import pytest

from flonda_meas import bias

IBIAS = {"8k": 16.9e-9, "1k": 2.113e-9}
IDC = 20e-9
RIPPLE = 0.02


def write_run(folder, errors=None, leave_out=None, ripples=None, frequency=None):
    """currents_SETTING.txt with every output at its design value, scaled by errors {(name, setting): pct}.

    ripple_SETTING.txt gives every output RIPPLE of its current per volt, or
    the complex ratio in ripples {(name, setting): ratio}.
    """
    errors = errors or {}
    ripples = ripples or {}
    for setting, current in IBIAS.items():
        lines = [f"ibias {current}", f"idc {IDC}", "vwell 1.0", "ngate_sink 0.4"]
        ac = [f"frequency {frequency or bias.F0_HZ[setting]}"]
        for multiples, reference in ((bias.IB_MULTIPLES, bias.KB * current), (bias.IDC_MULTIPLES, IDC)):
            for name, multiple in multiples.items():
                if name == leave_out:
                    continue
                level = multiple * reference * (1 + errors.get((name, setting), 0) / 100)
                lines.append(f"{name} {level}")
                ripple = level * ripples.get((name, setting), RIPPLE)
                ac.append(f"{name} {ripple.real} {ripple.imag}")
        (folder / f"currents_{setting}.txt").write_text("\n".join(lines) + "\n")
        (folder / f"ripple_{setting}.txt").write_text("\n".join(ac) + "\n")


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


def test_ripple_is_relative_and_worst_of_the_ib_outputs(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, ripples={("ib_l2", "1k"): 0.03 + 0.04j, ("idc_off", "1k"): 0.2, ("ia_2", "8k"): -0.06j})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["ripple_ib_l2_1k"] == pytest.approx(0.05, rel=1e-4)
    assert values["ripple_idc_off_1k"] == pytest.approx(0.2, rel=1e-4)
    assert values["ripple_worst_1k"] == pytest.approx(0.05, rel=1e-4)
    assert values["ripple_worst_8k"] == pytest.approx(0.06, rel=1e-4)
    assert values["ripple_ib_a3_8k"] == pytest.approx(RIPPLE, rel=1e-4)


def test_missing_ripple_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "ripple_8k.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main() == 1


def test_ripple_away_from_f0_fails(tmp_path, monkeypatch):
    write_run(tmp_path, frequency=10.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main() == 1

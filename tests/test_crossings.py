import os

from flonda_meas import crossings

MET = """ac1k ss_hot_lowv: iout_rest_na=20.4, f0_hz=1105, f0_err_pct=-8.2, q=1.9
row f0_1k, met on the schematic: -8.2 % (at least -20, at most 20) at ss_hot_lowv
row q_1k, met on the schematic: 1.9 (at least 1.6, at most 2.4) at ss_hot_lowv
Not a sign-off. Schematic of flonda_insw; runs in build/crossings/runs/ss_hot_lowv/spec
exit 0
wall 61
"""

MISSED = """row f0_1k, missed on the schematic: 24.5 % (at least -20, at most 20) at ff_hot_lowv
row q_1k, not measured: 1 of 1 runs gave no value: at ff_hot_lowv, the post of bench ac1k exited with 1
Not a sign-off. Schematic of flonda_insw; runs in build/crossings/runs/ff_hot_lowv/spec
exit 1
wall 75
"""


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def test_all_met_passes(tmp_path):
    write(tmp_path, "ss_hot_lowv.log", MET)
    assert crossings.main(["crossings", str(tmp_path), "ss_hot_lowv"]) == 0
    text = (tmp_path / "summary.txt").read_text()
    assert "-8.2 met" in text
    assert "2 of 2 verdicts met" in text


def test_missed_and_unmeasured_rows_fail(tmp_path):
    write(tmp_path, "ss_hot_lowv.log", MET)
    write(tmp_path, "ff_hot_lowv.log", MISSED)
    assert crossings.main(["crossings", str(tmp_path), "ss_hot_lowv", "ff_hot_lowv"]) == 1
    text = (tmp_path / "summary.txt").read_text()
    assert "24.5 missed" in text
    assert "not measured" in text
    assert "2 of 4 verdicts met, 2 not met" in text


def test_a_case_without_its_closing_line_fails(tmp_path):
    write(tmp_path, "ss_hot_lowv.log", MET.replace("Not a sign-off.", "Traceback"))
    assert crossings.main(["crossings", str(tmp_path), "ss_hot_lowv"]) == 1
    assert "1 of 1 cases unfinished" in (tmp_path / "summary.txt").read_text()


def test_a_missing_log_fails(tmp_path):
    write(tmp_path, "ss_hot_lowv.log", MET)
    assert crossings.main(["crossings", str(tmp_path), "ss_hot_lowv", "stab250"]) == 1


def test_title_heads_the_summary(tmp_path):
    write(tmp_path, "ss_hot_lowv.log", MET)
    assert crossings.main(["crossings", "--title", "Start-up stress", str(tmp_path), "ss_hot_lowv"]) == 0
    assert (tmp_path / "summary.txt").read_text().startswith("Start-up stress\n")
